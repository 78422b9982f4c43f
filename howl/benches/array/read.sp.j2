read split of {{ array }}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18
{%- set last = cols - 1 %}

* SUPPLY, WORDLINES AND PRECHARGE
{%- if floating %}
* Row 0, the farthest from the bitline ports, is read. The bitlines float at their hold point with
* the precharge devices off (two NMOS {{ pch_w }}/{{ pch_l }} um in series on each bitline) until {{ hold_ns }} ns,
* are precharged to VSS for {{ precharge_ns }} ns and released {{ release_ns }} ns before WL0 falls at the
* array's left edge with a {{ wl_edge_ps }} ps edge.
Vvdd vdd 0 {vdd}
Vwl0 wl0 0 PWL(0 {vdd} {{ wl_start }}n {vdd} {{ wl_end }}n 0)
Vpch pch 0 PWL(0 0 {{ pch_on }}n 0 {{ pch_on_end }}n {vdd} {{ pch_start }}n {vdd} {{ pch_end }}n 0)
{%- else %}
* Row 0, the farthest from the bitline ports, is read. Its WL0 is driven at the array's left edge
* with a {{ wl_edge_ps }} ps fall; the precharge devices (NMOS {{ pch_w }}/{{ pch_l }} um) hold every bitline at
* VSS and are turned off {{ release_ns }} ns before the WL edge.
Vvdd vdd 0 {vdd}
Vwl0 wl0 0 PWL(0 {vdd} {{ wl_start }}n {vdd} {{ wl_end }}n 0)
Vpch pch 0 PWL(0 {vdd} {{ pch_start }}n {vdd} {{ pch_end }}n 0)
{%- endif %}
{%- for column in range(cols) %}
{%- for side in ("bl", "blb") %}
{%- if stack == 2 %}
XP{{ side }}{{ column }}a {{ side }}{{ column }} pch {{ side }}{{ column }}_pch 0 {{ nmos }} W={{ pch_w }}{{ unit }} L={{ pch_l }}{{ unit }}
XP{{ side }}{{ column }}b {{ side }}{{ column }}_pch pch 0 0 {{ nmos }} W={{ pch_w }}{{ unit }} L={{ pch_l }}{{ unit }}
{%- else %}
XP{{ side }}{{ column }} {{ side }}{{ column }} pch 0 0 {{ nmos }} W={{ pch_w }}{{ unit }} L={{ pch_l }}{{ unit }}
{%- endif %}
{%- endfor %}
{%- endfor %}

* ARRAY
* The extracted array is cut down to row 0 and the two columns read (howl/benches/array/trim.py).
* Column 0 of row 0 stores 1 and column {{ last }} stores 0; every other cell of those two columns stores
* the opposite of its read cell, so that their access leakage works against the split. In row 0,
* column 1 stores 1 and column {{ last - 1 }} stores 0, so that BL1 rises beside BLB0 and BLB{{ last - 1 }} beside BL{{ last }},
* each coupling onto the low line of a pair read.
Xarr {% for column in range(cols) %}bl{{ column }} {% endfor %}{% for column in range(cols) %}blb{{ column }} {% endfor %}wl0 {% for row in range(1, rows) %}vdd {% endfor %}vdd 0 {{ array }}
{%- for row in range(rows) %}
{%- for column in range(cols) %}
{%- if kept is none or (row, column) in kept %}
{%- set one = stored(row, column) %}
.ic v(xarr.xr{{ row }}c{{ column }}{{ separator }}a)={{ "{vdd}" if one else 0 }} v(xarr.xr{{ row }}c{{ column }}{{ separator }}d)={{ "{vdd}" if one else 0 }} v(xarr.xr{{ row }}c{{ column }}{{ separator }}b)={{ 0 if one else "{vdd}" }} v(xarr.xr{{ row }}c{{ column }}{{ separator }}c)={{ 0 if one else "{vdd}" }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- if floating %}
* BLB0, the low side of column 0's read, starts from a write of VDD just before; the low side of
* column {{ last }}, BL{{ last }}, starts from its floating hold point (review E3).
.ic v(blb0)={vdd}
{%- endif %}

.control
{%- for run in runs %}
{{- conditions(run) }}
tran {{ step_ps }}p {{ stop_ns }}n 0 {{ max_step_ps }}p

* BITLINES READ
* howl/benches/array/read.py takes each split from these vectors in the direction of the stored value.
{%- for column in (0, last) %}
wrdata read{{ run.tag }}_column{{ column }}.dat v(bl{{ column }}) v(blb{{ column }})
{%- endfor %}
destroy all
{%- endfor %}
.endc

.end
