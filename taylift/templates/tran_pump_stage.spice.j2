tran_pump_stage
.lib {{ model_library }} {{ corner }}
.include {{ netlist }}
.temp {{ temperature | number }}

* Tighten reltol from the default 1e-3, which lets v(out) wander by about 2 mV and hides a drift of 0.1 mV per cycle
.options reltol=1e-5

* Supply and plate clocks
vin in 0 dc {{ vdd | spice }}
vphi1 phi1 0 pulse(0 {{ vdd | spice }} 0 {{ edge | spice }} {{ edge | spice }} {{ width | spice }} {{ period | spice }})
vphi2 phi2 0 pulse({{ vdd | spice }} 0 0 {{ edge | spice }} {{ edge | spice }} {{ width | spice }} {{ period | spice }})
vvss vss 0 dc 0

* Load
iload out 0 dc {{ load_amps | spice }}
cload out 0 {{ load_farads | spice }}

* Stage
xdut in out phi1 phi2 vss {{ cell }}

* Precharge the plates and the output
.ic v(out)={{ precharge_out | number }} v(xdut.a)={{ precharge_a | number }} v(xdut.b)={{ precharge_b | number }}

{% include "settle_cycles.control.j2" %}
.end
