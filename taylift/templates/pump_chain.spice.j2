{% for stages, nodes in chains %}
.subckt pump_chain_n{{ stages }} vin vout phi1 phi2 vss
{% for k in range(1, stages + 1) %}
xs{{ k }} {{ nodes[k - 1] }} {{ nodes[k] }} phi1 phi2 vss pump_stage
{% endfor %}
.ends pump_chain_n{{ stages }}
{% if not loop.last %}

{% endif %}
{% endfor %}
