.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units -%}
x{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ body }} sg13_lv_{{ "nmos" if kind == "n" else "pmos" }} w={{ w }}u l={{ l }}u ng=1
{% endfor -%}
.ends {{ name }}
