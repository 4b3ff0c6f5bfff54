tran_pump_chain_n{{ stages }}
{% for line in setup %}
{{ line }}
{% endfor %}
.include {{ stage_netlist }}
.include {{ chain_netlist }}

* Tighten reltol from the default 1e-3, which lets v(vout) wander by millivolts and hides a drift of 0.1 mV per cycle
.options reltol={{ reltol | spice }}

{% include "chain_sources.spice.j2" %}

* Precharge every node at the model's settled value
{% for node, volts in precharge %}
.ic v({{ node }})={{ volts | number }}
{% endfor %}

{% include "settle_cycles.control.j2" %}
.end
