hold power of {{ cell }}
{%- from "_runs.j2" import conditions with context %}
{%- set levels = {"0": "0", "vdd": "{vdd}"} %}
{%- set states = [("one", ("a", "d"), ("b", "c")), ("zero", ("b", "c"), ("a", "d"))] %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}

* gmin is lowered because ngspice puts it across every junction, and at the
* default of 1e-12 S it alone is about ten times the cell's leakage at 27 C.
.options num_threads=1 gmin=1e-18
{%- for state, high, low in states %}

* STORED {{ state|upper }}
V{{ state }}_vdd {{ state }}_vdd 0 {vdd}
V{{ state }}_wl {{ state }}_wl 0 {{ levels[wordline] }}
V{{ state }}_bl {{ state }}_bl 0 {{ levels[bitline] }}
V{{ state }}_blb {{ state }}_blb 0 {{ levels[bitline] }}
X{{ state }} {{ state }}_bl {{ state }}_blb {{ state }}_wl {{ state }}_vdd 0 {{ state }}_vdd 0 {{ cell }}
.nodeset{% for node in high %} v(x{{ state }}.{{ node }})={{ nodeset }}{% endfor %}{% for node in low %} v(x{{ state }}.{{ node }})=0{% endfor %}
{%- endfor %}

.control
{%- for run in runs %}
{{- conditions(run) }}
op

* SUPPLY POWER
{%- for state, high, low in states %}
let {{ state }}_nw = -1e9*(v({{ state }}_vdd)*i(v{{ state }}_vdd) + v({{ state }}_wl)*i(v{{ state }}_wl) + v({{ state }}_bl)*i(v{{ state }}_bl) + v({{ state }}_blb)*i(v{{ state }}_blb))
{%- endfor %}

* STATE CHECK
* A state that flipped or never settled stops the run with exit code 1
* before any figure is printed, so no run can report the other state alone.
{%- for state, high, low in states %}
let {{ state }}_held = {% for node in high %}(v(x{{ state }}.{{ node }}) gt 0.95*v({{ state }}_vdd)) and {% endfor %}{% for node in low %}(v(x{{ state }}.{{ node }}) lt 0.05*v({{ state }}_vdd)){{ " and " if not loop.last }}{% endfor %}
if {{ state }}_held eq 0
  echo "hold bench: stored {{ state }} was lost ({% for node in high + low %}{{ node }} $&v(x{{ state }}.{{ node }}){{ ", " if not loop.last }}{% endfor %})"
  quit 1
end
{%- endfor %}

* FIGURES
{%- for state, high, low in states %}
let hold_nw = {{ state }}_nw
let leak_na = hold_nw/v({{ state }}_vdd)
print hold_nw leak_na
{%- endfor %}
{%- endfor %}
.endc

.end
