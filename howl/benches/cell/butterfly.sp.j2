pair-tied butterfly of {{ cell }}
{%- from "_split.j2" import instances_of with context %}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18 reltol=1e-4

* HALF DRIVE
* Each half has the gates fed by one equal-valued pair on this source, so no loop is left in it.
Vsweep sweep 0 0
{{- instances_of(instances, cell) }}

.control
{%- for run in runs %}
{{- conditions(run) }}
dc Vsweep 0 {{ run.vdd }} {{ step }}
{%- for instance in instances %}
wrdata butterfly{{ run.tag }}_{{ instance.name }}_up.dat v({{ instance.net(instance.probe) }})
{%- endfor %}
dc Vsweep {{ run.vdd }} 0 -{{ step }}
{%- for instance in instances %}
wrdata butterfly{{ run.tag }}_{{ instance.name }}_down.dat v({{ instance.net(instance.probe) }})
{%- endfor %}
{%- endfor %}
.endc

.end
