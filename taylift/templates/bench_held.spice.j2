{{ title }}

* Keep reltol at ngspice's default for the operating point
.options reltol={{ reltol | spice }}

* Supply, count 11 and dis high, clock stopped low
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 dc 0
vdis dis 0 dc {vdd}
vn1 n1 0 dc {{ n1 }}
vn0 n0 0 dc {{ n0 }}

* Pump with its load, and every tap tied to vdd through force_ohms: far above any path of the pump while the pump
* holds itself, and low enough to hold each tap at VDD when the bench forces them
xdut vdd vss clk n1 n0 dis vout charge_pump
iload vout vss dc {load_amps}
vforce force 0 dc {vdd}
{% for tap in taps %}
rforce{{ loop.index }} {{ tap }} force {force_ohms}
{% endfor %}

{% include "bench_save.spice.j2" %}
.save i(vforce) v(force){% for node in read %} v({{ node }}){% endfor %}


* Case of the first operating point, changed for the others by alterparam
.param {% for name, value in cases[0].parameters %}{{ name }}={{ value }}{{ " " if not loop.last }}{% endfor %}


* Start the operating point from the held pump: the hold latch set, the count latch open at the count, every tap at
* VDD
{% for node, value in nodeset %}
.nodeset v({{ node }})={{ value }}
{% endfor %}

.control
set num_threads=1
let stuck = 0
let held_errors = 0
{% for case in cases %}
{% if not loop.first %}

* {{ case.about }}
{% for name, value in case.parameters %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
{% else %}

* {{ case.about }}
{% endif %}
* Operating point by Newton, gmin and source stepping, never by the transient fallback, which leaves floating nodes at
* values that are no DC state. Without gmin stepping, 6 of 40 mismatch samples at ss_cold found no operating point in a
* trial of the detector's sizes.
optran 1 1 1 0 1u 0
op
if length(v(vdd)) eq 1
  write stress_{{ case.name }}.raw
  let rail = v(vdd)
{% for node, level in held %}
  let stray = rail
  let stray = abs(v({{ node }}) - {{ level }} * rail)
  if stray > {{ rail_share }} * rail
    let held_errors = held_errors + 1
    echo held check: {{ node }} strays by $&stray V from {{ "VDD" if level else "0 V" }} ({{ case.name }}): the pump is not held
  end
{% endfor %}
{% for tap in taps %}
{% if loop.first %}
  let over = v({{ tap }}) - rail
{% else %}
  let next = v({{ tap }}) - rail
  if next > over
    let over = next
  end
{% endif %}
{% endfor %}
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0) + i(vforce)))
  if imbalance_na > {{ balance_share }} * abs(supply_na) + {{ balance_floor_na }}
    let held_errors = held_errors + 1
    echo held check: the supply currents miss balance by $&imbalance_na nA ({{ case.name }}): the operating point is false
  end
  let supply_ua = -1e6 * i(vvdd)
  echo ivdd_{{ case.name }}_ua = $&supply_ua
  let over_mv = 1000 * over
  echo tap_{{ case.name }}_mv = $&over_mv
  let level = 0
  let level = v({{ done }})
  echo done_{{ case.name }}_v = $&level
  if level < {{ 1 - rail_share }} * rail
    let stuck = stuck + 1
    echo {{ case.name }}: done at $&level V and the hold would never clear
  end
else
  let held_errors = held_errors + 1
  echo held check: the operating point of the {{ case.name }} case did not converge
end
{% endfor %}
if held_errors eq 0
  echo stuck = $&stuck
else
  echo stuck not printed: $&held_errors held checks failed
end
.endc
.end
