write trip of {{ cell }}
{%- from "_runs.j2" import conditions with context %}
{%- set writes = [("one", ("a", "d"), ("b", "c"), "0", "{vdd}"), ("zero", ("b", "c"), ("a", "d"), "{vdd}", "0")] %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
* A WL level within a fraction of a millivolt of the trip leaves the cell near its metastable point,
* where the trapezoidal rule stalled with "Timestep too small" on the extracted SG13G2 cell at tt,
* 1.0 V. Gear integration runs through it.
.options num_threads=1 gmin=1e-18 method=gear
{%- for state, high, low, bl, blb in writes %}

* STORED {{ state|upper }}, WRITTEN TO THE OTHER STATE
V{{ state }}_vdd {{ state }}_vdd 0 {vdd}
V{{ state }}_wl {{ state }}_wl 0 PULSE({vdd} {vdd} 1n 100p 100p {{ hold_ns }}n 1)
V{{ state }}_bl {{ state }}_bl 0 {{ bl }}
V{{ state }}_blb {{ state }}_blb 0 {{ blb }}
X{{ state }} {{ state }}_bl {{ state }}_blb {{ state }}_wl {{ state }}_vdd 0 {{ state }}_vdd 0 {{ cell }}
.ic{% for node in high %} v(x{{ state }}.{{ node }})={vdd}{% endfor %}{% for node in low %} v(x{{ state }}.{{ node }})=0{% endfor %}
{%- endfor %}

.control
* The search state lives in shell variables, because every tran starts a new plot and vectors
* of the old plot are out of reach.
{%- for run in runs %}
{{- conditions(run) }}
let supply = @vone_vdd[dc]
set supply = "$&supply"

* TRIALS
* Trial 0 holds WL at 0 V and trial 1 holds it at VDD. Later trials bisect between the highest
* level that wrote and the lowest that did not. A write counts only when all four nodes hold the
* new state once WL is back at VDD and the cell has settled.
{%- for state, high, low, bl, blb in writes %}
set {{ state }}_low = 0
set {{ state }}_high = $supply
set {{ state }}_level = 0
set {{ state }}_writes = 0
{%- endfor %}
set trial = 0
while $trial le {{ steps + 1 }}
{%- for state, high, low, bl, blb in writes %}
  alter @v{{ state }}_wl[pulse] = [ $supply ${{ state }}_level 1n 100p 100p {{ hold_ns }}n 1 ]
{%- endfor %}
  tran 1n {{ hold_ns + settle_ns + 2 }}n 0 {{ write_max_step_ns }}n
  let last = length(time) - 1
* A transient that stopped early would be judged on its last point, so it ends the run.
  if time[last] lt {{ (hold_ns + settle_ns + 2) * 0.999 }}e-9
    let stopped = time[last]
    echo "wtrip: the transient of trial $trial stopped at $&stopped s"
    quit 1
  end
{%- for state, high, low, bl, blb in writes %}
  let written = {% for node in low %}(v(x{{ state }}.{{ node }})[last] gt 0.9*$supply) and {% endfor %}{% for node in high %}(v(x{{ state }}.{{ node }})[last] lt 0.1*$supply){{ " and " if not loop.last }}{% endfor %}
  set written = "$&written"
  echo "wtrip trial {{ state }}{{ run.tag }} $trial level ${{ state }}_level written $written"
  if $trial eq 0
    set {{ state }}_writes = $written
  end
  if $trial eq 1
    if $written eq 1
      echo "wtrip: stored {{ state }} is written with WL inactive"
      quit 1
    end
  end
  if $trial gt 1
    if $written eq 1
      set {{ state }}_low = ${{ state }}_level
    else
      set {{ state }}_high = ${{ state }}_level
    end
  end
  let next = (${{ state }}_low + ${{ state }}_high)/2
  if $trial eq 0
    let next = $supply
  end
  if ${{ state }}_writes eq 0
    let next = 0
  end
  set {{ state }}_level = "$&next"
{%- endfor %}
  if $trial eq 0
    if {% for state, high, low, bl, blb in writes %}${{ state }}_writes eq 0{{ " and " if not loop.last }}{% endfor %}
      break
    end
  end
  let following = $trial + 1
  set trial = "$&following"
  destroy all
end

* FIGURES
* A cell that is not written with WL at 0 V prints 0.
{%- for state, high, low, bl, blb in writes %}
let wtrip_mv = 1000*${{ state }}_low
if ${{ state }}_writes eq 0
  echo "wtrip: stored {{ state }} is not written with WL at 0 V"
  let wtrip_mv = 0
end
print wtrip_mv
{%- endfor %}
{%- endfor %}
.endc

.end
