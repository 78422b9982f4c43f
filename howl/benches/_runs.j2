{%- macro conditions(run) %}
{%- if run.alter %}
* SUPPLY {{ run.vdd }} V, {{ run.temp }} C
alterparam vdd={{ run.vdd }}
reset
option temp={{ run.temp }}
{%- endif %}
{%- endmacro %}
