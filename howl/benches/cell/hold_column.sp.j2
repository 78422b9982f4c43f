hold power of a column of {{ cells }} {{ cell }} with floating bitlines, every data split
{%- from "_runs.j2" import conditions with context %}
{%- set states = {"one": (("a", "d"), ("b", "c")), "zero": (("b", "c"), ("a", "d"))} %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}

* gmin is lowered because ngspice puts it across every junction, and at the
* default of 1e-12 S it alone is about ten times the cell's leakage at 27 C.
.options num_threads=1 gmin=1e-18

* COLUMNS
* Column k holds k cells storing 1 on BL and {{ cells }}-k storing 0. Its bitlines have no source, and
* each leaks to VSS through its precharge device, two off NMOS ({{ pch_w }}/{{ pch_l }} um) in series
* with their gates at VSS.
{%- for split in splits %}

* SPLIT {{ split }}
Vk{{ split }}_vdd k{{ split }}_vdd 0 {vdd}
Vk{{ split }}_wl k{{ split }}_wl 0 {vdd}
{%- for line in ("bl", "blb") %}
XPk{{ split }}{{ line }}1 k{{ split }}_{{ line }} 0 k{{ split }}_{{ line }}m 0 {{ nmos }} W={{ pch_w }}{{ unit }} L={{ pch_l }}{{ unit }}
XPk{{ split }}{{ line }}2 k{{ split }}_{{ line }}m 0 0 0 {{ nmos }} W={{ pch_w }}{{ unit }} L={{ pch_l }}{{ unit }}
{%- endfor %}
{%- for position in range(cells) %}
{%- set high, low = states["one" if position < split else "zero"] %}
Xk{{ split }}c{{ position }} k{{ split }}_bl k{{ split }}_blb k{{ split }}_wl k{{ split }}_vdd 0 k{{ split }}_vdd 0 {{ cell }}
.nodeset{% for node in high %} v(xk{{ split }}c{{ position }}.{{ node }})={{ nodeset }}{% endfor %}{% for node in low %} v(xk{{ split }}c{{ position }}.{{ node }})=0{% endfor %}
{%- endfor %}
{%- endfor %}

.control
{%- for run in runs %}
{%- if not loop.first %}
{{- conditions(run) }}
{%- else %}
* The preamble already sets the first supply and temperature, and a reset would parse all the
* columns again (about 3 s), so the first run goes without one.
{%- endif %}

* KEPT VECTORS
* Only what the checks and figures read is kept. ngspice finds a vector by searching the whole
* plot, and with every net of the 17 columns kept the state check alone took 9 s.
{%- for split in splits %}
save k{{ split }}_vdd k{{ split }}_wl k{{ split }}_bl k{{ split }}_blb vk{{ split }}_vdd#branch vk{{ split }}_wl#branch
{%- for position in range(cells) %} xk{{ split }}c{{ position }}.a xk{{ split }}c{{ position }}.b xk{{ split }}c{{ position }}.c xk{{ split }}c{{ position }}.d{% endfor %}
{%- endfor %}
op

* STATE CHECK
* A cell that flipped or never settled stops the run with exit code 1
* before any figure is printed, so no split can be reported without it.
{%- for split in splits %}
{%- for position in range(cells) %}
{%- set state = "one" if position < split else "zero" %}
{%- set high, low = states[state] %}
{%- set name = "xk" ~ split ~ "c" ~ position %}
let held = {% for node in high %}(v({{ name }}.{{ node }}) gt 0.95*v(k{{ split }}_vdd)) and {% endfor %}{% for node in low %}(v({{ name }}.{{ node }}) lt 0.05*v(k{{ split }}_vdd)){{ " and " if not loop.last }}{% endfor %}
if held eq 0
  echo "hold column: split {{ split }}, cell {{ position }} lost its stored {{ state }} ({% for node in high + low %}{{ node }} $&v({{ name }}.{{ node }}){{ ", " if not loop.last }}{% endfor %})"
  quit 1
end
{%- endfor %}
{%- endfor %}

* FIGURES
* The column's own sources deliver every watt that its cells and precharge devices take, so the
* figure of a cell is that power over {{ cells }}.
{%- for split in splits %}
let hold_nw = -1e9*(v(k{{ split }}_vdd)*i(vk{{ split }}_vdd) + v(k{{ split }}_wl)*i(vk{{ split }}_wl))/{{ cells }}
let leak_na = hold_nw/v(k{{ split }}_vdd)
let vbl_mv = 1000*v(k{{ split }}_bl)
let vblb_mv = 1000*v(k{{ split }}_blb)
print hold_nw leak_na vbl_mv vblb_mv
{%- endfor %}
{%- endfor %}
.endc

.end
