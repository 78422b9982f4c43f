critical charge of {{ cell }}
{%- from "_runs.j2" import conditions with context %}
{%- from "_strike.j2" import instances, indices, back with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18
{{ instances(cases, cell, t, strike) }}

.control
* Every case bisects its own charge in the same transients. The search state lives in shell
* variables, because every tran starts a new plot.
* The source's delay and time constants come from its card; only its amplitude changes.
let shape = @i{{ cases[0].name }}[exp]
let delay = shape[2]
let rise = shape[3]
let fall = shape[5]
set delay = "$&delay"
set rise = "$&rise"
set fall = "$&fall"
{%- for run in runs %}
{{- conditions(run) }}

* TRIALS
* Trial 0 strikes with 0 fC and trial 1 with {{ qcrit_max|int }} fC. A case upset with no charge is
* done at 0 and one that {{ qcrit_max|int }} fC does not upset is done at {{ qcrit_max|int }}. Later trials bisect between
* the largest charge that did not upset the cell and the least that did. Upset: any of the four
* nodes is not within {{ (t.band * 100)|int }}% of VDD of its stored value {{ "%g"|format(t.upset_hold - t.strike) }} ns after the strike (in read,
* {{ "%g"|format(t.upset_read - t.wl_rise_end) }} ns after WL is back at VDD; the stored value is then the one before the WL edge).
{%- for case in cases %}
set {{ case.name }}_low = 0
set {{ case.name }}_high = {{ qcrit_max }}
set {{ case.name }}_level = 0
set {{ case.name }}_done = 0
set {{ case.name }}_qcrit = 0
{%- endfor %}
set trial = 0
while $trial le {{ qcrit_steps + 1 }}
{%- for case in cases %}
  let amplitude = ${{ case.name }}_level*1e-15/($fall - $rise)
  set amplitude = "$&amplitude"
  alter @i{{ case.name }}[exp] = [ 0 $amplitude $delay $rise $delay $fall ]
{%- endfor %}
  tran {{ t.step_ps }}p {{ "%g"|format(t.stop) }}n 0 {{ t.max_step_ps }}p
{{- indices(t) }}
{%- for case in cases %}
  if ${{ case.name }}_done eq 0
    let upset = not ({{ back(case, "k_upset_" ~ case.bias, "k_strike" if case.bias == "hold" else "k_before_wl") }})
    set upset = "$&upset"
    echo "qcrit trial {{ case.name }}{{ run.tag }} $trial charge ${{ case.name }}_level upset $upset"
    if $trial eq 0
      if $upset eq 1
        echo "qcrit: {{ case.name }}{{ run.tag }} is upset with no charge, so its critical charge is 0"
        set {{ case.name }}_done = 1
      end
    end
    if $trial eq 1
      if $upset eq 0
        echo "qcrit: {{ case.name }}{{ run.tag }} is not upset by {{ qcrit_max|int }} fC, so it prints {{ qcrit_max|int }}"
        set {{ case.name }}_done = 1
        set {{ case.name }}_qcrit = {{ qcrit_max }}
      end
    end
    if $trial gt 0
      if $upset eq 1
        set {{ case.name }}_high = ${{ case.name }}_level
        set {{ case.name }}_qcrit = ${{ case.name }}_level
      else
        set {{ case.name }}_low = ${{ case.name }}_level
      end
    end
    let next = (${{ case.name }}_low + ${{ case.name }}_high)/2
    if $trial eq 0
      let next = {{ qcrit_max }}
    end
    set {{ case.name }}_level = "$&next"
  end
  if ${{ case.name }}_done eq 1
    set {{ case.name }}_level = 0
  end
{%- endfor %}
  if $trial le 1
    if {% for case in cases %}${{ case.name }}_done eq 1{{ " and " if not loop.last }}{% endfor %}
      break
    end
  end
  let following = $trial + 1
  set trial = "$&following"
  destroy all
end

* FIGURES
* The least charge seen to upset each case, within {{ "%.2f"|format(qcrit_max / 2 ** qcrit_steps) }} fC above the critical charge.
{%- for case in cases %}
let {{ case.qcrit }} = ${{ case.name }}_qcrit
print {{ case.qcrit }}
{%- endfor %}
{%- endfor %}
.endc

.end
