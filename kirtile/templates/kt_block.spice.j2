.subckt {{ name }} {{ ports | join(" ") }}
{% for instance in instances -%}
{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{% endfor -%}
.ends {{ name }}
