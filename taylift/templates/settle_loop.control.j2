let period = {{ period }}
let window = {{ window }}
let limit = {{ limit }}
let drift_limit = {{ drift_limit }}
let margin = {{ margin }}

* Run until the first check, one cycle past the window
let cycles = window + 1
let mark = cycles * period + margin
stop when time > $&mark
tran {{ step | spice }} {{ stop | spice }}{% if max_step %} 0 {{ max_step | spice }}{% endif %}


* Compare cycle means a window apart, and stop once settled or at the cycle limit
while cycles le limit
  let now_start = (cycles - 1) * period
  let now_end = cycles * period
  let past_start = (cycles - 1 - window) * period
  let past_end = (cycles - window) * period
  meas tran mean_now avg v({{ output }}) from=$&now_start to=$&now_end
  meas tran mean_past avg v({{ output }}) from=$&past_start to=$&past_end
  let drift = (mean_now - mean_past) / window
  let drift_uv = drift * 1e6
  echo progress: cycle $&cycles mean $&mean_now V drift $&drift_uv uV per cycle
  if abs(drift) le drift_limit
    break
  end
  if cycles ge limit
    break
  end
  let cycles = cycles + 1
  let mark = cycles * period + margin
  delete all
  stop when time > $&mark
  resume
end
rusage tranpoints traniter trantime

