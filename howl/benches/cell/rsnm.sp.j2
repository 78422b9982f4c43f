read static noise margin of {{ cell }}
{%- from "_split.j2" import instances_of with context %}
{%- from "_runs.j2" import conditions with context %}
{%- for line in preamble %}
{{ line }}
{%- endfor %}
.param vdd={{ vdd }}
.options num_threads=1 gmin=1e-18 reltol=1e-4

* NOISE MAGNITUDES
* Every core gate sees its node through a source of its state's magnitude, polarised toward the
* other state. Each state has a magnitude of its own, swept while the other's stays at 0: with one
* magnitude for both, the solver's gmin stepping where one state was lost knocked the other off a
* branch that still held (a mismatch sample at tt, 1.4 V lost its stored one at 413 mV beside the
* stored zero, and at 435 mV alone).
{%- for instance in instances %}
Vnoise_{{ instance.name }} {{ instance.name }}_noise 0 0
{%- endfor %}
{{- instances_of(instances, cell) }}

.control
{%- for run in runs %}
{{- conditions(run) }}
{%- for sweep in sweeps[run.tag] %}
{%- for instance in instances if instance.name == sweep.state %}
dc Vnoise_{{ instance.name }} {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
wrdata {{ sweep.prefix }}{{ run.tag }}_{{ instance.name }}.dat{% for node in core.storage %} v({{ instance.net(node) }}){% endfor %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc

.end
