{#- The cells of the strike and qcrit benches: one instance for each case, its storage nodes set to
    the stored state, with the strike source on the struck node. The bitlines sit at VSS in hold and
    in read. #}
{%- macro instances(cases, cell, t, strike) %}
.param strike_fc={{ strike.strike_fc }} strike_rise_ps={{ strike.strike_rise_ps }} strike_fall_ps={{ strike.strike_fall_ps }}
Vstrike_vdd strike_vdd 0 {vdd}
* WL of the read cases: its 50% point comes 1 ns before the strike, and it starts back to VDD
* {{ "%g"|format(t.wl_rise_start - t.strike) }} ns after the strike.
Vstrike_wl strike_wl 0 PWL(0 {vdd} {{ "%g"|format(t.wl_fall_start) }}n {vdd} {{ "%g"|format(t.wl_fall_end) }}n 0 {{ "%g"|format(t.wl_rise_start) }}n 0 {{ "%g"|format(t.wl_rise_end) }}n {vdd})
{%- for case in cases %}

* {{ case.bias|upper }}, {{ case.edge }} ON {{ case.node|upper }}, STORED {{ case.state|upper }}
X{{ case.name }} 0 0 {{ "strike_wl" if case.bias == "read" else "strike_vdd" }} strike_vdd 0 strike_vdd 0 {{ cell }}
.ic{% for node in case.high %} v(x{{ case.name }}.{{ node }})={vdd}{% endfor %}{% for node in case.low %} v(x{{ case.name }}.{{ node }})=0{% endfor %}
{%- if case.into %}
I{{ case.name }} 0 x{{ case.name }}.{{ case.node }} EXP(0 {strike_fc*1e-15/((strike_fall_ps-strike_rise_ps)*1e-12)} {{ "%g"|format(t.strike) }}n {strike_rise_ps*1e-12} {{ "%g"|format(t.strike) }}n {strike_fall_ps*1e-12})
{%- else %}
I{{ case.name }} x{{ case.name }}.{{ case.node }} 0 EXP(0 {strike_fc*1e-15/((strike_fall_ps-strike_rise_ps)*1e-12)} {{ "%g"|format(t.strike) }}n {strike_rise_ps*1e-12} {{ "%g"|format(t.strike) }}n {strike_fall_ps*1e-12})
{%- endif %}
{%- endfor %}
{%- endmacro %}

{#- Indices of the last time points at or before the bench's times, after a transient. #}
{%- macro indices(t) %}
let supply = @vstrike_vdd[dc]
let band = {{ t.band }}*supply
let steps = vector(length(time))
let k_end = length(time) - 1
let k_before_wl = vecmax((time le {{ "%g"|format(t.before_wl) }}e-9)*steps)
let k_strike = vecmax((time le {{ "%g"|format(t.strike) }}e-9)*steps)
let k_check = vecmax((time le {{ "%g"|format(t.check) }}e-9)*steps)
let k_upset_hold = vecmax((time le {{ "%g"|format(t.upset_hold) }}e-9)*steps)
let k_upset_read = vecmax((time le {{ "%g"|format(t.upset_read) }}e-9)*steps)
{%- endmacro %}

{#- 1 when all four nodes of a case are within the band of their values at the reference index. #}
{%- macro back(case, at, reference) -%}
{%- for node in ("a", "b", "c", "d") %}(abs(v(x{{ case.name }}.{{ node }})[{{ at }}] - v(x{{ case.name }}.{{ node }})[{{ reference }}]) lt band){{ " and " if not loop.last }}{% endfor %}
{%- endmacro %}
