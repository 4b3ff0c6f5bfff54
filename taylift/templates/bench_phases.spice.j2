{{ title }}

* Tighten reltol from the default 1e-3, which moves the gap by up to 0.5 ns
.options reltol={{ reltol | spice }}

* Raise the operating point's Newton iteration limit from 100 to 1000, which the precharged pump needed at a
* tighter reltol
.options itl1=1000

{% include "bench_sources.spice.j2" %}
{% if saved is not none %}

{% include "bench_save.spice.j2" %}
{% endif %}

* Every pump node is precharged, so that each plate drives the load it has while pumping
{% include "bench_precharge.spice.j2" %}

.control
set num_threads=1
{% include "bench_state.control.j2" %}

* Turn off the transient fallback of the operating point, which loses the .ic values, and exit on a failed analysis,
* so that no figure comes from a run that did not happen
optran 1 1 1 0 1u 0
set strict_errorhandling

* Run through the clock's first fall and second rise, the edges after the first, and let the step grow between them
tran {{ step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
rusage tranpoints traniter trantime
write stress.raw

{% include "bench_count.spice.j2" %}

* Find each plate's crossing of {{ (share * 100) | round | int }} % of VDD within its edge's window. A measure that
* finds no crossing leaves its vector at -1, since ngspice keeps the old value of a failed measure. Note that ngspice
* keeps a measure to 7 digits, which is 1 ps at 1.5 us.
let level = {{ share }} * vecmin(v(vdd))
let missing = 0
{% for edge in edges %}
{% for k in stages %}
let fall_{{ edge.name }}_{{ k }} = -1
meas tran fall_{{ edge.name }}_{{ k }} when v({{ plate(edge.falling, k) }})=$&level fall=1 from={{ edge.start | spice }} to={{ edge.stop | spice }}
if fall_{{ edge.name }}_{{ k }} < 0
  let missing = missing + 1
  echo phase check: {{ plate(edge.falling, k) }} does not fall through {{ (share * 100) | round | int }} % of VDD from {{ edge.start | spice }}s to {{ edge.stop | spice }}s
end
let rise_{{ edge.name }}_{{ k }} = -1
meas tran rise_{{ edge.name }}_{{ k }} when v({{ plate(edge.rising, k) }})=$&level rise=1 from={{ edge.start | spice }} to={{ edge.stop | spice }}
if rise_{{ edge.name }}_{{ k }} < 0
  let missing = missing + 1
  echo phase check: {{ plate(edge.rising, k) }} does not rise through {{ (share * 100) | round | int }} % of VDD from {{ edge.start | spice }}s to {{ edge.stop | spice }}s
end
{% endfor %}
{% endfor %}

* Take the least gap of each edge over the stages, the lowest stage on a tie, and the least of both edges
if missing eq 0
{% for edge in edges %}
  let gap_{{ edge.name }}_ns = 1e9 * (rise_{{ edge.name }}_1 - fall_{{ edge.name }}_1)
  let gap_{{ edge.name }}_stage = 1
{% for k in stages %}
  let gap = 1e9 * (rise_{{ edge.name }}_{{ k }} - fall_{{ edge.name }}_{{ k }})
  echo progress: stage {{ k }} gap from {{ edge.falling }} falling to {{ edge.rising }} rising $&gap ns
{% if not loop.first %}
  if gap < gap_{{ edge.name }}_ns
    let gap_{{ edge.name }}_ns = gap
    let gap_{{ edge.name }}_stage = {{ k }}
  end
{% endif %}
{% endfor %}
{% endfor %}
  let gap_ns = gap_{{ edges[0].name }}_ns
  if gap_{{ edges[1].name }}_ns < gap_ns
    let gap_ns = gap_{{ edges[1].name }}_ns
  end
end

* Print the gaps only with every edge found and the count held
if missing eq 0
  if count_errors eq 0
{% for edge in edges %}
    echo gap_{{ edge.name }}_ns = $&gap_{{ edge.name }}_ns
    echo gap_{{ edge.name }}_stage = $&gap_{{ edge.name }}_stage
{% endfor %}
    echo gap_ns = $&gap_ns
  else
    echo gap_ns not printed: the latch or decoder left N={{ count.stages }}
  end
else
  echo gap_ns not printed: $&missing of {{ 4 * (stages | length) }} plate crossings not found
end
.endc
.end
