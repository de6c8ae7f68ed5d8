.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units -%}
x{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ body }} {{ model }} w={{ w }}u l={{ l }}u ng=1
{% endfor -%}
.ends {{ name }}
