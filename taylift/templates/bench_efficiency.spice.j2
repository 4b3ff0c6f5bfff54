* Efficiency over the last whole periods: the load current's energy and the change of energy on the load capacitor,
* over the energy drawn from vvdd, which feeds the clock generator and drivers too. The figure takes the counted
* supply charge; efficiency_integral is the trapezoid over the saved supply power, printed beside it.
let efficiency_start = (cycles - {{ efficiency_window }}) * period
let efficiency_stop = cycles * period
meas tran load_integral integ v({{ output }}) from=$&efficiency_start to=$&efficiency_stop
meas tran output_start find v({{ output }}) at=$&efficiency_start
meas tran output_stop find v({{ output }}) at=$&efficiency_stop
let supply_power = -v(vdd) * i(vvdd)
meas tran supply_energy integ supply_power from=$&efficiency_start to=$&efficiency_stop
let delivered = {{ load_amps | number }} * load_integral + {{ load_farads | number }} * (output_stop * output_stop - output_start * output_start) / 2
let efficiency_integral = 100 * delivered / supply_energy
meas tran charge_start find v(qcount) at=$&efficiency_start
meas tran charge_stop find v(qcount) at=$&efficiency_stop
let supply_counted = vecmin(v(vdd)) * {{ counter_farads | number }} * (charge_stop - charge_start)
let efficiency_percent = 100 * delivered / supply_counted
