read static noise margin of {{ cell }}
{%- from "_split.j2" import instances_of with context %}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18 reltol=1e-4

* NOISE MAGNITUDE
* Every core gate sees its node through a source of this magnitude, polarised toward the other state.
Vnoise noise 0 0
{{- instances_of(instances, cell) }}

.control
{%- for run in runs %}
{{- conditions(run) }}
dc Vnoise 0 {{ run.vdd }} {{ step }}
{%- for instance in instances %}
wrdata rsnm{{ run.tag }}_{{ instance.name }}.dat{% for node in core.storage %} v({{ instance.net(node) }}){% endfor %}
{%- endfor %}
{%- endfor %}
.endc

.end
