* Generated from {{ source }} by taylift netlist; do not edit, change the JSON and run it again.
.subckt {{ cell }} in out phi1 phi2 vss
{% for name, drain, gate, source, device in transistors %}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ source }} {{ device.model }} w={{ device.width_um | number }} l={{ device.length_um | number }}{% if device.fingers > 1 %} nf={{ device.fingers }}{% endif %}

{% endfor %}
XC1 a phi1 {{ mim.model }} w={{ mim.unit_um | number }} l={{ mim.unit_um | number }} m={{ mim.count }}
XC2 b phi2 {{ mim.model }} w={{ mim.unit_um | number }} l={{ mim.unit_um | number }} m={{ mim.count }}
.ends {{ cell }}
