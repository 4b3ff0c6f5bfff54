{{ title }}

* Tighten reltol for the settling run from the default 1e-3, which hides a drift of 0.1 mV per cycle
.options reltol={{ reltol | spice }}

* Raise the operating point's Newton iteration limit from 100 to 1000, which the precharged pump needed at a
* tighter reltol
.options itl1=1000

{% include "bench_sources.spice.j2" %}

{% include "bench_save.spice.j2" %}

* The count is held by .ic on the latch in both runs. The pump nodes are precharged for the settling run, and the
* start-up run sets precharge to 0 with alterparam and reset, so that it starts from every pump node at 0 V.
.param precharge=1
{% include "bench_precharge.spice.j2" %}

.control
set num_threads=1
{% include "bench_state.control.j2" %}

* Turn off the transient fallback of the operating point, which loses the .ic values, and exit on a failed analysis,
* so that no figure comes from a run that did not happen
optran 1 1 1 0 1u 0
set strict_errorhandling

* Settle from the precharge for the settled output
{% include "settle_loop.control.j2" %}
* Take the crossing target from the settled output
let target = {{ rise_share }} * mean_now
set settling_plot = $curplot
set target_volts = $&target
echo progress: settled at $&mean_now V after $&cycles cycles in $settling_plot with a drift of $&drift_uv uV per cycle and a target of $&target V

* Start again from 0 V and stop at the crossing, which needs only a few mV of accuracy
delete all
alterparam precharge=0
reset
optran 1 1 1 0 1u 0
option reltol={{ startup_reltol | spice }}
stop when v({{ output }}) > $target_volts
tran {{ step | spice }} {{ startup_stop | spice }} 0 {{ max_step | spice }}
rusage tranpoints traniter trantime
set startup_plot = $curplot
echo progress: start-up run in $startup_plot

* Check the count over both runs, and write each run's saved nodes for the overstress check, which prints vmax_v
* after the deck
set errors_text = 0
foreach run_plot $settling_plot $startup_plot
setplot $run_plot
{% include "bench_count.spice.j2" %}
let count_errors = count_errors + $errors_text
set errors_text = $&count_errors
end
setplot $settling_plot
write stress_settling.raw
setplot $startup_plot
write stress_startup.raw

* Print the rise time from the first clock edge, for a crossing within the cycle limit and with the count held
let target = $target_volts
let reached = vecmax(v({{ output }}))
let count_errors = $errors_text
if reached < target
  echo rise_us not printed: {{ output }} reached only $&reached V of the $&target V target in {{ startup_limit }} cycles
else
  if count_errors eq 0
    meas tran crossing when v({{ output }})=$&target rise=1
    let rise_us = 1e6 * (crossing - {{ clock_delay | number }})
    echo rise_us = $&rise_us
  else
    echo rise_us not printed: the latch or decoder left N={{ count.stages }}
  end
end
.endc
.end
