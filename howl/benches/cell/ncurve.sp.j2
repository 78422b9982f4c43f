N-curve of {{ cell }}
{%- from "_split.j2" import instances_of with context %}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18 reltol=1e-4
{{- instances_of(instances, cell) }}

* NODE DRIVE
Vrise rise_{{ core.forced|lower }} 0 0
Vfall fall_{{ core.forced|lower }} 0 {vdd}

.control
* The current is what the source delivers into the node.
{%- for run in runs %}
{{- conditions(run) }}
dc Vrise 0 {{ run.vdd }} {{ step }}
wrdata ncurve{{ run.tag }}_rise.dat -i(Vrise)
dc Vfall {{ run.vdd }} 0 -{{ step }}
wrdata ncurve{{ run.tag }}_fall.dat -i(Vfall)
{%- endfor %}
.endc

.end
