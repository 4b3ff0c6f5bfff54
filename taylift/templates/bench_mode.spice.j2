{{ title }}

* Tighten reltol from the default 1e-3, at which the largest MOS voltage and the outputs after a change are off by
* volts and tens of millivolts
.options reltol={{ reltol | spice }}

* Raise the operating point's Newton iteration limit from 100 to 1000, which the precharged pump needs
.options itl1=1000

* Supply and clock. Each run's count and dis waveforms are set by the parameters below: a count change k sets n to
* bits hi_k lo_k at tn_k, and dis is high from tr_k to tf_k. A run with one change puts the second past its stop.
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {vdd} {{ clock_delay | spice }} {{ edge | spice }} {{ edge | spice }} {{ clock_width | spice }} {{ period | spice }})
vdis dis 0 pwl(0 0 {tr_1} 0 {tr_1 + {{ edge | number }}} {vdd} {tf_1} {vdd} {tf_1 + {{ edge | number }}} 0 {tr_2} 0 {tr_2 + {{ edge | number }}} {vdd} {tf_2} {vdd} {tf_2 + {{ edge | number }}} 0)
vn1 n1 0 pwl(0 {vdd} {tn_1} {vdd} {tn_1 + {{ edge | number }}} {hi_1 * vdd} {tn_2} {hi_1 * vdd} {tn_2 + {{ edge | number }}} {hi_2 * vdd})
vn0 n0 0 pwl(0 {vdd} {tn_1} {vdd} {tn_1 + {{ edge | number }}} {lo_1 * vdd} {tn_2} {lo_1 * vdd} {tn_2 + {{ edge | number }}} {lo_2 * vdd})

* Load
iload vout 0 dc {{ load_amps | spice }}
cload vout 0 {load_farads}

* Pump
xdut vdd vss clk n1 n0 dis vout charge_pump

* Parameters of the first run, changed for each later one by alterparam
.param {% for name, value in runs[0].parameters %}{{ name }}={{ value }}{{ " " if not loop.last }}{% endfor %}


{% include "bench_save.spice.j2" %}

* Every run starts at N={{ count.stages }}, held in the latch by .ic, with every pump node precharged
{% include "bench_precharge.spice.j2" %}

.control
set num_threads=1
set strict_errorhandling
{% include "bench_state.control.j2" %}

* Totals across runs are kept as control variables, because each run's vectors go with its plot
set errors_text = 0
set discharge_text = 0
set discharge_big_text = 0
{% for run in runs %}

* Run {{ run.name }}: {{ run.description }}
{% if not loop.first %}
{% for name, value in run.parameters %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
{% endif %}

* Turn off the transient fallback of the operating point, which loses the .ic values
optran 1 1 1 0 1u 0
tran {{ step | spice }} {{ run.stop | spice }} 0 {{ max_step | spice }}
rusage tranpoints traniter trantime
write stress_{{ run.name }}.raw
let errors = $errors_text
let vlimit = vecmax(v(vdd)) + {{ discharged_margin }}
let vhalf = vecmax(v(vdd)) / 2
let vrail = {{ rail_share }} * vecmax(v(vdd))

* The highest of vout and the taps at each moment
let highest = v({{ output }})
{% for node in taps %}
let highest = (highest + v({{ node }}) + abs(highest - v({{ node }}))) / 2
{% endfor %}
{% for change in run.changes %}
{% set tag = run.name ~ "_c" ~ loop.index %}

* Change {{ loop.index }}: {{ change.description }}
{% if not change.late %}
* n changes while dis is low: the latch, the bypass enables and the hold latch must keep N={{ change.old }}
{% for node, level in change.before.levels() %}
let stray = abs(v({{ node }}) - {{ level }} * v(vdd))
meas tran stray_max max stray from={{ change.n_time | spice }} to={{ change.rise | spice }}
if stray_max > vrail
  let errors = errors + 1
  echo mode check: {{ node }} moved by $&stray_max V while dis was low in {{ tag }}: n acted without dis
end
{% endfor %}
meas tran mean_before avg v({{ output }}) from={{ (change.n_time - period) | spice }} to={{ change.n_time | spice }}
meas tran mean_after avg v({{ output }}) from={{ (change.rise - period) | spice }} to={{ change.rise | spice }}
let shift_mv = 1e3 * (mean_after - mean_before)
echo {{ tag }}_dis_low_shift_mv = $&shift_mv
{% endif %}

* Discharge: from the rising edge of dis until vout and every tap are within {{ discharged_margin }} V of VDD. Each
* crossing starts out below zero, so that a measure that finds none leaves no value from an earlier change.
let discharged = -1
meas tran discharged when highest=$&vlimit fall=1 from={{ change.rise | spice }}
if discharged < 0
  let errors = errors + 1
  echo mode check: vout and the taps did not all come within {{ discharged_margin }} V of VDD in {{ tag }}
else
  let discharge_us = 1e6 * (discharged - {{ change.rise | number }})
  echo {{ tag }}_discharge_us = $&discharge_us
{% if change.counted %}
{% set total = "discharge_text" if run.load_farads == load_farads else "discharge_big_text" %}
  let discharge_worst = ${{ total }}
  if discharge_us > discharge_worst
    set {{ total }} = $&discharge_us
  end
{% endif %}
end
{% for node in change.charged %}
let node_discharged = -1
meas tran node_discharged when v({{ node }})=$&vlimit fall=1 from={{ change.rise | spice }}
if node_discharged > 0
  let node_us = 1e6 * (node_discharged - {{ change.rise | number }})
  echo {{ tag }}_{{ node.split(".")[-1] }}_discharge_us = $&node_us
end
{% endfor %}

* Release: the hold latch clears once dis is low and the detector reports the pump discharged. From {{ (hold_delay * 1e9) | round(1) }} ns after
* dis rises until then the bypass enables stay low, and at the release vout and every tap must be within
* {{ discharged_margin }} V of VDD
let released = -1
meas tran released when v(xdut.hold)=$&vhalf fall=1 from={{ change.rise | spice }}
if released < 0
  let errors = errors + 1
  echo mode check: the hold did not release in {{ tag }}
else
  let release_us = 1e6 * (released - {{ change.fall | number }})
  echo {{ tag }}_release_us = $&release_us
{% for node in bypass %}
  meas tran held_max max v({{ node }}) from={{ (change.rise + hold_delay) | spice }} to=$&released
  if held_max > vrail
    let errors = errors + 1
    echo mode check: {{ node }} reached $&held_max V while the pump was held in {{ tag }}
  end
{% endfor %}
  meas tran highest_at_release find highest at=$&released
  if highest_at_release > vlimit
    let errors = errors + 1
    echo mode check: the hold released with vout or a tap at $&highest_at_release V in {{ tag }}: above VDD + {{ discharged_margin }} V
  end
end

* The new count in the last cycle of the change's window, and the output there
{% for node, level in change.after.levels() %}
let stray = abs(v({{ node }}) - {{ level }} * v(vdd))
meas tran stray_max max stray from={{ (change.end - period) | spice }} to={{ change.end | spice }}
if stray_max > vrail
  let errors = errors + 1
  echo mode check: {{ node }} strays by $&stray_max V at the end of {{ tag }}: the pump is not at N={{ change.new }}
end
{% endfor %}
meas tran mean_last avg v({{ output }}) from={{ (change.end - period) | spice }} to={{ change.end | spice }}
meas tran mean_prior avg v({{ output }}) from={{ (change.end - 2 * period) | spice }} to={{ (change.end - period) | spice }}
let drift_uv = 1e6 * (mean_last - mean_prior)
echo {{ tag }}_vout = $&mean_last
echo {{ tag }}_drift_uv = $&drift_uv
{% endfor %}
set errors_text = $&errors
destroy all
{% endfor %}

* Summary: the longest discharge from N=4 into 100 pF, which is the shortest dis pulse that needs no help from the
* detector, the same into 200 pF, and the failed checks
echo discharge_us = $discharge_text
echo discharge_200p_us = $discharge_big_text
echo errors = $errors_text
.endc
.end
