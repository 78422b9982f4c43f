write and read back of the corner words of {{ array }}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1
{%- set last = rows - 1 %}
{%- set e = edge_ps / 1000 %}

* SUPPLY, WORDLINES AND PRECHARGE
* Each cycle precharges every bitline to VSS ({{ pch_w }}/{{ pch_l }} um NMOS{{ ", two in series" if stack == 2 }}), releases it, and then drives
* the row's WL low with a {{ edge_ps }} ps edge at the array's left edge. Rows 1 to {{ rows - 2 }} stay in hold.
{%- if floating %}
* The run starts from the floating hold point with the precharge devices off until {{ first_precharge }} ns.
{%- endif %}
Vvdd vdd 0 {vdd}
{%- for row in (0, last) %}
Vwl{{ row }} wl{{ row }} 0 PWL(0 {vdd}{% for cycle in cycles if cycle.row == row %} {{ "%g"|format(cycle.start) }}n {vdd} {{ "%g"|format(cycle.start + e) }}n 0 {{ "%g"|format(cycle.end) }}n 0 {{ "%g"|format(cycle.end + e) }}n {vdd}{% endfor %})
{%- endfor %}
Vpch pch 0 PWL(0 {{ "0 %gn 0 %gn {vdd}"|format(first_precharge, first_precharge + e) if floating else "{vdd}" }}{% for cycle in cycles %} {{ "%g"|format(cycle.start - gap) }}n {vdd} {{ "%g"|format(cycle.start - gap + e) }}n 0 {{ "%g"|format(cycle.end + gap / 2) }}n 0 {{ "%g"|format(cycle.end + gap / 2 + e) }}n {vdd}{% endfor %})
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

* WRITE DRIVERS
* Bench switches of 100 ohm connect the data to every bitline while a write cycle's WL is low.
.model writer sw vt=0.5 vh=0 ron=100 roff=1e12
Vwen wen 0 PWL(0 0{% for cycle in cycles if cycle.kind == "write" %} {{ "%g"|format(cycle.start - gap / 2) }}n 0 {{ "%g"|format(cycle.start - gap / 2 + e) }}n 1 {{ "%g"|format(cycle.end) }}n 1 {{ "%g"|format(cycle.end + e) }}n 0{% endfor %})
{%- for column in range(cols) %}
{%- for side, flip in (("bl", 0), ("blb", 1)) %}
V{{ side }}{{ column }}_data {{ side }}{{ column }}_data 0 PWL(0 0{% for cycle in cycles if cycle.kind == "write" %}{% set bit = cycle.word[column] if not flip else 1 - cycle.word[column] %} {{ "%g"|format(cycle.start - gap) }}n 0 {{ "%g"|format(cycle.start - gap + e) }}n {{ "{vdd}" if bit else 0 }} {{ "%g"|format(cycle.end + e) }}n {{ "{vdd}" if bit else 0 }} {{ "%g"|format(cycle.end + 2 * e) }}n 0{% endfor %})
S{{ side }}{{ column }} {{ side }}{{ column }} {{ side }}{{ column }}_data wen 0 writer
{%- endfor %}
{%- endfor %}

* ARRAY
Xarr {% for column in range(cols) %}bl{{ column }} {% endfor %}{% for column in range(cols) %}blb{{ column }} {% endfor %}{% for row in range(rows) %}{{ ("wl%d" % row) if row in (0, last) else "vdd" }} {% endfor %}vdd 0 {{ array }}
{%- for row in range(rows) %}
{%- for column in range(cols) %}
{%- if kept is none or (row, column) in kept %}
{%- set one = initial(row, column) %}
.ic v(xarr.xr{{ row }}c{{ column }}{{ separator }}a)={{ "{vdd}" if one else 0 }} v(xarr.xr{{ row }}c{{ column }}{{ separator }}d)={{ "{vdd}" if one else 0 }} v(xarr.xr{{ row }}c{{ column }}{{ separator }}b)={{ 0 if one else "{vdd}" }} v(xarr.xr{{ row }}c{{ column }}{{ separator }}c)={{ 0 if one else "{vdd}" }}
{%- endif %}
{%- endfor %}
{%- endfor %}

.control
{%- for run in runs %}
{{- conditions(run) }}
tran {{ step_ps }}p {{ "%g"|format(stop) }}n 0 {{ max_step_ps }}p
let steps = vector(length(time))

* READS
* A bit is read by the sign of BL minus BLB at the end of its read window; a split under
* {{ split_mv }} mV, or of the wrong sign, is a failed bit.
let failed_bits = 0
{%- for cycle in cycles %}
{%- set index = loop.index0 %}
{%- if cycle.kind == "read" %}
let k = vecmax((time le {{ "%g"|format(cycle.end) }}e-9)*steps)
{%- for column in (0, cols - 1) %}
let split_mv = 1000*(v(bl{{ column }})[k] - v(blb{{ column }})[k])
echo "pattern read {{ index }} row {{ cycle.row }} column {{ column }} expected {{ cycle.word[column] }} split_mv $&split_mv"
let failed_bits = failed_bits + ({{ "split_mv" if cycle.word[column] else "-split_mv" }} lt {{ split_mv }})
{%- endfor %}
{%- endif %}
{%- endfor %}
print failed_bits
destroy all
{%- endfor %}
.endc

.end
