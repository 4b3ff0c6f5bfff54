{% for name, ports, lines in cells %}

.subckt {{ name }} {{ ports | join(" ") }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ends {{ name }}
{% endfor %}
