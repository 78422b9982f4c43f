input offset of {{ cell }}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} {{ t.reset_ns }}n {{ t.edge_ps }}p {{ t.edge_ps }}p 1 2)
Xdut inp inn clk outp outn vdd 0 {{ cell }}
Cloadp outp 0 {{ load_ff }}f
Cloadn outn 0 {{ load_ff }}f

* BITLINES
* Each input is a bitline of the array's capacitance, held at its level through 1 ohm until
* {{ t.release_ps }} ps before the CLK edge and floating after it, so that the latch's kickback lands on it.
Vinp inp_level 0 0
Vinn inn_level 0 0
Vrelease release 0 PWL(0 1 {{ t.release_ns }}n 1 {{ t.released_ns }}n 0)
Bhold_p inp 0 I = v(release)*(v(inp) - v(inp_level))
Bhold_n inn 0 I = v(release)*(v(inn) - v(inn_level))
Cbitline_p inp 0 {{ bitline_p_ff }}f
Cbitline_n inn 0 {{ bitline_n_ff }}f
{%- if pair_ff != "0" %}
Cbitline_pair inp inn {{ pair_ff }}f
{%- endif %}

* PREVIOUS DECISION
* X and Y are held at the previous decision through 1 ohm during the operating point, and let go
* within 1 ps. This does what .ic does, but its level can be changed by alter between trials, and
* a .ic is read only when the circuit is parsed.
Vprevious previous 0 0
Vpreset preset 0 PULSE(1 0 0 1p 1p 1 2)
Bpreset_x xdut.x 0 I = v(preset)*(v(xdut.x) - v(vdd)*(1 - v(previous)))
Bpreset_y xdut.y 0 I = v(preset)*(v(xdut.y) - v(vdd)*v(previous))

* DECISION
* A trial decides 1 when OUTP ends the evaluation phase above {{ resolved_high }} VDD and OUTN below {{ resolved_low }} VDD,
* and 0 the other way round. Any other ending is not resolved and counts as the previous decision,
* so that each side's flip point moves out to where the latch resolves. X and Y are not compared,
* because near the flip point both can stay at mid-rail through the whole phase.
{%- macro trial(tag, searched=True) %}
    let inp = $vcm + ($vdiff)/2
    let inn = $vcm - ($vdiff)/2
    set inp = "$&inp"
    set inn = "$&inn"
    alter vinp dc = $inp
    alter vinn dc = $inn
    alter vprevious dc = $previous
    destroy all
    tran {{ t.step_ps }}p {{ t.stop_ns }}n
    let last = length(time) - 1
    let supply = v(vdd)[last]
    let ones = v(outp)[last] gt {{ resolved_high }}*supply and v(outn)[last] lt {{ resolved_low }}*supply
    let zeros = v(outn)[last] gt {{ resolved_high }}*supply and v(outp)[last] lt {{ resolved_low }}*supply
    let resolved = ones or zeros
    let decided = ones + (1 - resolved)*$previous
    set decision = "$&decided"
    set resolved = "$&resolved"
    echo "offset trial {{ tag }} $trials vcm $vcm previous $previous vdiff $vdiff decision $decision resolved $resolved"
    let following = $trials + 1
    set trials = "$&following"
{%- if searched %}
    let following = $side_trials + 1
    set side_trials = "$&following"
    let following = $side_unresolved + 1 - $resolved
    set side_unresolved = "$&following"
{%- endif %}
{%- endmacro %}

.control
{%- for run in runs %}
{{- conditions(run) }}
set trials = 0
let larger_mv = 0
foreach vcm {{ common_modes|join(" ") }}
  set failed = 0

* SIDES
* The low side starts every trial from decision 0, the high side from decision 1. The low side
* bisects the whole range. The high side bisects {{ bracket_mv }} mV about the flip point of the low side when
* its ends decide 0 and 1, and the whole range otherwise. Each side echoes how many of its trials
* were not resolved, which is what moves its flip point when the latch is slow.
  foreach previous 0 1
    set side_trials = 0
    set side_unresolved = 0
    if $failed eq 0
      set full = 1
      if $previous eq 1
        set full = 0
        let low = $flip_low - {{ seeded }}
        let high = $flip_low + {{ seeded }}
        set low = "$&low"
        set high = "$&high"
        if $low lt -{{ range }}
          set low = -{{ range }}
        end
        if $high gt {{ range }}
          set high = {{ range }}
        end
        set vdiff = $low
{{ trial("seed_low" ~ run.tag) }}
        if $decision eq 1
          set full = 1
        end
        if $full eq 0
          set vdiff = $high
{{ trial("seed_high" ~ run.tag) }}
          if $decision eq 0
            set full = 1
          end
        end
        if $full eq 1
          echo "offset{{ run.tag }}: vcm $vcm V, previous decision 1: the bracket about the flip point of the low side does not hold the flip, so the whole range is searched"
        end
      end
      set steps = {{ seeded_steps }}
      if $full eq 1
        set steps = {{ full_steps }}
        set low = -{{ range }}
        set high = {{ range }}

* RANGE ENDS
        set vdiff = $low
{{ trial("end_low" ~ run.tag) }}
        if $resolved eq 0
          echo "offset{{ run.tag }}: vcm $vcm V, previous decision $previous: the outputs are not resolved at -{{ range_mv }} mV"
          set failed = 1
        end
        if $resolved eq 1 and $decision eq 1
          echo "offset{{ run.tag }}: vcm $vcm V, previous decision $previous: -{{ range_mv }} mV decides 1, so the latch does not flip in the range"
          set failed = 1
        end
        if $failed eq 0
          set vdiff = $high
{{ trial("end_high" ~ run.tag) }}
          if $resolved eq 0
            echo "offset{{ run.tag }}: vcm $vcm V, previous decision $previous: the outputs are not resolved at +{{ range_mv }} mV"
            set failed = 1
          end
          if $resolved eq 1 and $decision eq 0
            echo "offset{{ run.tag }}: vcm $vcm V, previous decision $previous: +{{ range_mv }} mV decides 0, so the latch does not flip in the range"
            set failed = 1
          end
        end
      end

* BISECTION
      if $failed eq 0
        set step = 0
        while $step lt $steps
          let middle = ($low + $high)/2
          set vdiff = "$&middle"
{{ trial("bisect" ~ run.tag) }}
          if $decision eq 1
            set high = $vdiff
          else
            set low = $vdiff
          end
          let following = $step + 1
          set step = "$&following"
        end
        let flip = ($low + $high)/2
        if $previous eq 0
          set flip_low = "$&flip"
        else
          set flip_high = "$&flip"
        end
      end
    end
    echo "offset unresolved{{ run.tag }} vcm $vcm previous $previous $side_unresolved of $side_trials"
  end

* RESOLVE TIME
* One trial {{ resolve_mv }} mV above the offset from decision 0, so that OUTP must win, and one as far
* below it from decision 1, so that OUTN must. Both must be resolved. Each time runs from the CLK
* edge's 50% point to the winning output crossing VDD/2, and the slower of the two is the figure.
  set slowest = 0
{%- for output, previous, sign in (("outp", 0, "+"), ("outn", 1, "-")) %}
  if $failed eq 0
    set previous = {{ previous }}
    let target = ($flip_low + $flip_high)/2 {{ sign }} {{ resolve }}
    set vdiff = "$&target"
{{ trial("resolve_" ~ output ~ run.tag, searched=False) }}
    if $resolved eq 1 and $decision eq {{ previous }}
      echo "offset{{ run.tag }}: vcm $vcm V, the resolve trial {{ resolve_mv }} mV {{ "above" if sign == "+" else "below" }} the offset decides {{ previous }}"
      set failed = 1
    end
  end
  if $failed eq 0
    let index = vector(length(time))
    let after = (time gt {{ t.edge_mid_ns }}e-9) and (v({{ output }}) gt supply/2)
    let first = vecmin(index + (1 - after)*1e9)
    set first = "$&first"
    if $first ge 1e9
      echo "offset{{ run.tag }}: vcm $vcm V, {{ output|upper }} does not cross VDD/2 within the evaluation phase in the resolve trial"
      set failed = 1
    end
  end
  if $failed eq 0 and $resolved eq 0
    echo "offset{{ run.tag }}: vcm $vcm V, the outputs are not resolved at the end of the resolve trial {{ resolve_mv }} mV {{ "above" if sign == "+" else "below" }} the offset"
    set failed = 1
  end
  if $failed eq 0
    let before = $first - 1
    set before = "$&before"
    let rise = v({{ output }})[$first] - v({{ output }})[$before]
    let crossing = time[$before] + (supply/2 - v({{ output }})[$before])*(time[$first] - time[$before])/rise
    let resolve = crossing*1e9 - {{ t.edge_mid_ns }}
    set resolve = "$&resolve"
    if $resolve gt $slowest
      set slowest = $resolve
    end
  end
{%- endfor %}
  if $failed eq 0
    let offset_cm_mv = 1000*($flip_low + $flip_high)/2
    let hysteresis_mv = 1000*($flip_high - $flip_low)
    let resolve_ns = $slowest
    let flip_mv = 1000*$flip_low
    if abs(1000*$flip_high) gt abs(flip_mv)
      let flip_mv = 1000*$flip_high
    end
  else
    let offset_cm_mv = {{ failed }}
    let hysteresis_mv = {{ failed }}
    let resolve_ns = {{ failed }}
    let flip_mv = {{ failed }}
  end

* FIGURES
  print offset_cm_mv
  print hysteresis_mv
  print resolve_ns
  if abs(flip_mv) gt abs(larger_mv)
    let larger_mv = flip_mv
  end
end

* ROW FIGURE
* The flip point of the larger magnitude, over both sides and both common modes, so that a latch
* that misreads an input after one of the two decisions fails the row. signoff's statistic takes
* one value a sample.
let offset_mv = larger_mv
print offset_mv
echo "offset trials{{ run.tag }} $trials"
{%- endfor %}
.endc

.end
