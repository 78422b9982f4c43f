{%- macro instances_of(instances, cell) %}
{%- for instance in instances %}

* {{ instance.name|upper }}
V{{ instance.name }}_vdd {{ instance.name }}_vdd 0 {vdd}
{%- for port in ("wl", "bl", "blb") %}
V{{ instance.name }}_{{ port }} {{ instance.name }}_{{ port }} 0 {{ instance.levels[port] }}
{%- endfor %}
X{{ instance.name }} {{ instance.nets|join(" ") }} {{ cell }}
{%- for element, positive, negative, gain in instance.sources %}
{{ element }} {{ positive }} {{ negative }} {{ instance.name }}_noise 0 {{ gain }}
{%- endfor %}
{%- if instance.nodeset %}
.nodeset{% for net, level in instance.nodeset %} v({{ net }})={{ nodeset[level] }}{% endfor %}
{%- endif %}
{%- endfor %}
{%- endmacro %}
