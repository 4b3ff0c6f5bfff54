{{ title }}

* Set gmin below ngspice's default of 1e-12 S, which alone adds about 1 pA per junction at 1 V and would hide the
* leakage being measured
.options gmin={{ gmin | number }}

* Keep reltol at ngspice's default for the operating point
.options reltol={{ reltol | spice }}

* Supply and count inputs, clock stopped low
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 dc 0
vdis dis 0 dc 0
vn1 n1 0 dc {count_n1 * vdd}
vn0 n0 0 dc {count_n0 * vdd}

* Pump, with no load
xdut vdd vss clk n1 n0 dis vout charge_pump

{% include "bench_save.spice.j2" %}

* Count of the first operating point, changed for the second by alterparam
.param {% for name, value in points[0].parameters %}{{ name }}={{ value }}{{ " " if not loop.last }}{% endfor %}


* Start the operating point from the count in the latch and the discharged pump, because the latch has no DC state
* with dis low and the pump nodes have no DC path
{% for node, value in latch %}
.nodeset v({{ node }})={{ value }}
{% endfor %}
{% for node, value in pump %}
.nodeset v({{ node }})={{ value }}
{% endfor %}

.control
set num_threads=1
{% for point in points %}
{% set count = point.count %}
{% if not loop.first %}

* Set N={{ count.stages }}
{% for name, value in point.parameters %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
{% endif %}

* Operating point at N={{ count.stages }} by Newton and source stepping alone. Gmin stepping starts the latch from
* the symmetric state and leaves it at mid-supply, and the transient fallback gives floating nodes a value that is no
* DC state. Source stepping scales the nodeset values with the supply, so the count holds.
optran 1 0 1 0 1u 0
op
if length(v(vdd)) eq 1
  write stress_n{{ count.stages }}.raw
{% include "bench_count.spice.j2" %}
{% for node, level in count.levels() %}
  let level = v({{ node }})
  echo {{ node.split(".")[-1] }}_n{{ count.stages }}_v = $&level
{% endfor %}
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0)))
  if imbalance_na > {{ balance_share }} * abs(supply_na) + {{ balance_floor_na }}
    echo {{ point.figure }} not printed: the supply currents miss balance by $&imbalance_na nA: the operating point is false
  else
  if count_errors eq 0
    echo {{ point.figure }} = $&supply_na
  else
    echo {{ point.figure }} not printed: the latch or decoder left N={{ count.stages }}
  end
  end
else
  echo {{ point.figure }} not printed: the operating point at N={{ count.stages }} did not converge
end
{% endfor %}
.endc
.end
