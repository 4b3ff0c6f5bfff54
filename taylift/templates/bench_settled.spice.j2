{{ title }}

* Tighten reltol from the default 1e-3, which lets v(vout) wander by millivolts and hides a drift of 0.1 mV per cycle
.options reltol={{ reltol | spice }}

* Raise the operating point's Newton iteration limit from 100 to 1000, which the precharged pump needed at a
* tighter reltol
.options itl1=1000

{% include "bench_sources.spice.j2" %}

{% include "bench_save.spice.j2" %}

* The count is set with .ic on the latch, because a dis pulse would discharge the precharged taps and keep the clocks
* stopped until the detector reports them discharged. Only the active stages are precharged, and the operating point
* holds the bypassed taps at VDD. The settling loop removes what a stale state leaves.
{% include "bench_precharge.spice.j2" %}
{% if efficiency %}

* Count the charge drawn from vdd with a copy of its current into an ideal capacitor, which the simulator integrates
* by the circuit's own method. A trapezoid over the saved supply power read 9 points high at reltol 1e-4 and tt with
* the 100 ns step.
fcount qcount 0 vvdd 1
ccount qcount 0 {{ counter_farads | spice }}
rcount qcount 0 1e18
.ic v(qcount)=0
.save v(qcount)
{% endif %}

.control
set num_threads=1
{% include "bench_state.control.j2" %}

* Turn off the transient fallback of the operating point, which loses the .ic values, and exit on a failed analysis,
* so that no figure comes from a run that did not happen
optran 1 1 1 0 1u 0
set strict_errorhandling
{% include "settle_loop.control.j2" %}
* Figures of the last whole cycle
let last_start = (cycles - 1) * period
let last_stop = cycles * period
meas tran ripple_pp pp v({{ output }}) from=$&last_start to=$&last_stop
let ripple_mv = 1e3 * ripple_pp
{% if efficiency %}

{% include "bench_efficiency.spice.j2" %}
{% endif %}

{% include "bench_count.spice.j2" %}

* Write the whole run's saved nodes for the overstress check, which prints vmax_v after the run
write stress.raw

* Print the figures, settled or not, for the count that the bench stands for
if count_errors eq 0
  echo vout = $&mean_now
  echo ripple_mv = $&ripple_mv
  echo drift_uv = $&drift_uv
  echo cycles = $&cycles
{% if efficiency %}
  echo efficiency = $&efficiency_percent
  echo efficiency_integral = $&efficiency_integral
{% endif %}
{% include "bench_state_print.control.j2" %}
else
  echo figures not printed: the latch or decoder left N={{ count.stages }}
end
.endc
.end
