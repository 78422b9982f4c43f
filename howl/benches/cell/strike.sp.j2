single-event strikes on {{ cell }}
{%- from "_runs.j2" import conditions with context %}
{%- from "_strike.j2" import instances, indices, back with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18
{{ instances(cases, cell, t, strike) }}

.control
{%- for run in runs %}
{{- conditions(run) }}
{%- if waves %}
save all{% for case in cases %} @i{{ case.name }}[current]{% endfor %}
{%- endif %}
tran {{ t.step_ps }}p {{ "%g"|format(t.stop) }}n 0 {{ t.max_step_ps }}p
{{- indices(t) }}

* FIGURES
* recovered: 2 ns after the strike every node is within {{ (t.band * 100)|int }}% of VDD of its value just
* before the strike (in read, of its read-bias value, while WL is still active).
* settle_ns (hold): from the strike to the last time that any node was outside that band; a cell
* that is still outside at the end of the run prints the whole window and says so.
{%- for case in cases %}
let {{ case.recovered }} = {{ back(case, "k_check", "k_strike") }}
{%- for node in ("a", "b", "c", "d") %}
let {{ node }}_before = v(x{{ case.name }}.{{ node }})[k_strike]
let {{ node }}_after = v(x{{ case.name }}.{{ node }})[k_check]
{%- endfor %}
echo "strike {{ case.name }}{{ run.tag }}: before{% for node in ("a", "b", "c", "d") %} $&{{ node }}_before{% endfor %} after{% for node in ("a", "b", "c", "d") %} $&{{ node }}_after{% endfor %}"
print {{ case.recovered }}
{%- if case.settle %}
let away = ({% for node in ("a", "b", "c", "d") %}(abs(v(x{{ case.name }}.{{ node }}) - v(x{{ case.name }}.{{ node }})[k_strike]) ge band){{ " or " if not loop.last }}{% endfor %}) and (time ge {{ "%g"|format(t.strike) }}e-9)
let last_away = vecmax(away*time)
let settle_ns = (last_away - {{ "%g"|format(t.strike) }}e-9)*1e9
let away_at_end = away[k_end]
if away_at_end eq 1
  echo "strike {{ case.name }}{{ run.tag }}: not back within the run"
end
print settle_ns
{%- endif %}
{%- endfor %}
{%- if waves %}
wrdata {{ waves }}{{ run.tag }}.dat{% for case in cases %}{% for node in ("a", "b", "c", "d") %} v(x{{ case.name }}.{{ node }}){% endfor %} @i{{ case.name }}[current]{% endfor %}
{%- endif %}
destroy all
{%- endfor %}
.endc

.end
