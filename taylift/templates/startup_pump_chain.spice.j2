startup_pump_chain_n{{ stages }}
{% for line in setup %}
{{ line }}
{% endfor %}
.include {{ stage_netlist }}
.include {{ chain_netlist }}

.options reltol={{ reltol | spice }}

{% include "chain_sources.spice.j2" %}

* Start every node at 0 V
{% for node, volts in precharge %}
.ic v({{ node }})={{ volts | number }}
{% endfor %}

.control
let target = {{ target }}

* Run from the clock start to the crossing, or to the cycle limit
stop when v(vout) > $&target
tran {{ step | spice }} {{ stop | spice }}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} v(vout)
let stopped = time[length(time) - 1]
echo progress: stopped at $&stopped s
.endc
.end
