{{ title }}
{% for line in setup %}
{{ line }}
{% endfor %}
.include {{ stage_netlist }}
.include {{ pump_netlist }}
{% if bench == "idle" %}

* Set gmin below ngspice's default of 1e-12 S, which alone adds about 1 pA per device at 1 V
.options gmin={{ gmin | number }}

* Supply and count inputs, clock stopped low, no load
vvdd vdd 0 dc {{ vdd | number }}
vvss vss 0 dc 0
vclk clk 0 dc 0
vdis dis 0 dc 0
vn1 n1 0 dc {{ n1 | number }}
vn0 n0 0 dc {{ n0 | number }}
xdut vdd vss clk n1 n0 dis vout charge_pump

* Start from the count in the latch and the pump at VDD, since the latch has no DC state with dis low and the pump
* nodes have no DC path
{% for node, volts in nodes %}
.nodeset v({{ node }})={{ volts | number }}
{% endfor %}

.control
* Turn off gmin stepping, which leaves the latch at mid-supply, and the transient fallback, which gives the floating
* nodes a value that is no DC state
optran 1 0 1 0 1u 0
op

* Print the latch, the hold latch and every source's current, or that the operating point failed
if length(v(vdd)) eq 1
  echo idle_converged 1
{% for node, volts in checked %}
  let level = v({{ node }})
  echo idle_v {{ node }} $&level
{% endfor %}
{% for source in sources %}
  let supply = i({{ source }})
  echo idle_i {{ source }} $&supply
{% endfor %}
else
  echo idle_converged 0
end
.endc
{% else %}

* Tighten reltol from the default 1e-3, which hides a drift of 0.1 mV per cycle and blurs the plate edges
.options reltol={{ reltol | spice }}

* Raise the operating point's Newton iteration limit from 100 to 1000, which the precharged pump needs
.options itl1=1000

* Supply, clock from low and count inputs
vvdd vdd 0 dc {{ vdd | number }}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {{ vdd | number }} {{ clock_delay | spice }} {{ clock_edge | spice }} {{ clock_edge | spice }} {{ clock_width | spice }} {{ period | spice }})
vdis dis 0 dc 0
vn1 n1 0 dc {{ vdd | number }}
vn0 n0 0 dc {{ vdd | number }}

* Load and pump
iload vout 0 dc {{ load_amps | spice }}
cload vout 0 {{ load_farads | spice }}
xdut vdd vss clk n1 n0 dis vout charge_pump

* Set N=4 in the latch and release the hold latch, since a dis pulse would discharge the precharged taps. Precharge
* every pump node at the model's settled value at tt, with plate a low and plate b high as clk low leaves them.
{% for node, volts in nodes %}
.ic v({{ node }})={{ volts | number }}
{% endfor %}

.control
* Turn off the transient fallback of the operating point, which loses the .ic values
optran 1 1 1 0 1u 0
{% if bench == "edges" %}

* Run a fixed number of cycles and keep those after the first
tran {{ step | spice }} {{ stop | spice }} {{ start | spice }}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} {{ vectors | join(" ") }}
{% else %}
{% include "settle_loop.control.j2" %}
* Write the waveforms and the count
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} {{ vectors | join(" ") }}
echo cycles_run $&cycles
{% endif %}
.endc
{% endif %}
.end
