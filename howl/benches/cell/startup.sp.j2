start-up of {{ cell }}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18

* RELEASE FROM A=B=VDD, C=D=0
* The 1 fF on A breaks the symmetry that rounding alone breaks only after up to 170 ns.
Vrelease_vdd release_vdd 0 {vdd}
Vrelease_bl release_bl 0 0
Vrelease_blb release_blb 0 0
Xrelease release_bl release_blb release_vdd release_vdd 0 release_vdd 0 {{ cell }}
Crelease xrelease.a 0 1f
.ic v(xrelease.a)={{ nodeset }} v(xrelease.b)={{ nodeset }} v(xrelease.c)=0 v(xrelease.d)=0

* SUPPLY RAMP FROM 0 V
* At ss and fs, -45 C, 1.4 V the cell lingers at mid-levels for up to 32 us after the ramp.
Vramp_vdd ramp_vdd 0 PWL(0 0 1u {vdd})
Vramp_bl ramp_bl 0 0
Vramp_blb ramp_blb 0 0
Xramp ramp_bl ramp_blb ramp_vdd ramp_vdd 0 ramp_vdd 0 {{ cell }}
Cramp xramp.a 0 1f
.ic v(xramp.a)=0 v(xramp.b)=0 v(xramp.c)=0 v(xramp.d)=0

.control
{%- for run in runs %}
{{- conditions(run) }}
tran 2n {{ settle_us }}u 0 {{ startup_max_step_ns }}n uic

* FINAL STATES
{%- for start in ("release", "ramp") %}
let last = length(time) - 1
let supply = v({{ start }}_vdd)[last]
let a = v(x{{ start }}.a)[last]
let b = v(x{{ start }}.b)[last]
let c = v(x{{ start }}.c)[last]
let d = v(x{{ start }}.d)[last]
let high = 0.9 * supply
let low = 0.1 * supply
let valid = ((a gt high) and (d gt high) and (b lt low) and (c lt low)) or ((b gt high) and (c gt high) and (a lt low) and (d lt low))
echo "{{ start }}: a $&a b $&b c $&c d $&d"
print valid
{%- endfor %}
{%- endfor %}
.endc

.end
