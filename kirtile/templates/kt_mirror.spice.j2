.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units -%}
x{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} {{ unit.source }} sg13_lv_{{ "nmos" if kind == "n" else "pmos" }} w={{ w }}u l={{ l }}u ng={{ fingers }}
{% endfor -%}
.ends {{ name }}
