.subckt {{ cell }} in out phi1 phi2 vss
{% for name, drain, gate, source, device, areas in transistors %}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ source }} {{ device.model }} w={{ device.width_um | number }}{{ unit }} l={{ device.length_um | number }}{{ unit }}{% if device.fingers > 1 %} {{ fingers }}={{ device.fingers }}{% endif %}{% for key, value in areas.items() %} {{ key }}={{ value | number }}{% endfor +%}
{% endfor %}
XC1 a phi1 {{ mim.model }} w={{ mim.unit_um | number }}{{ unit }} l={{ mim.unit_um | number }}{{ unit }}{% for count in counts %} {{ count }}={{ mim.count }}{% endfor +%}
XC2 b phi2 {{ mim.model }} w={{ mim.unit_um | number }}{{ unit }} l={{ mim.unit_um | number }}{{ unit }}{% for count in counts %} {{ count }}={{ mim.count }}{% endfor +%}
.ends {{ cell }}
