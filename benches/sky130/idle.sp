* idle: supply current with clk low, dis low and no load, N=4 and N=1; generated from design/sky130/charge_pump.json and design/sky130/charge_pump.spice by taylift benches, do not edit

* Set gmin below ngspice's default of 1e-12 S, which alone adds about 1 pA per junction at 1 V and would hide the
* leakage being measured
.options gmin=1e-14

* Supply and count inputs, clock stopped low
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 dc 0
vdis dis 0 dc 0
vn1 n1 0 dc {count_n1 * vdd}
vn0 n0 0 dc {count_n0 * vdd}

* Pump, with no load
xdut vdd vss clk n1 n0 dis vout charge_pump

* Count of the first operating point, changed for the second by alterparam
.param count_n1=1 count_n0=1 bypass_1=0 bypass_2=0 bypass_3=0

* Start the operating point from the count in the latch and the discharged pump, because the latch has no DC state
* with dis low and the pump nodes have no DC path
.nodeset v(xdut.lat_1)={count_n1 * vdd}
.nodeset v(xdut.lat_0)={count_n0 * vdd}
.nodeset v(xdut.hold)=0
.nodeset v(xdut.hold_b)={vdd}
.nodeset v(xdut.out_1)={vdd}
.nodeset v(xdut.out_2)={vdd}
.nodeset v(xdut.out_3)={vdd}
.nodeset v(vout)={vdd}
.nodeset v(xdut.xs1.a)={vdd}
.nodeset v(xdut.xs1.b)={vdd}
.nodeset v(xdut.xs2.a)={vdd}
.nodeset v(xdut.xs2.b)={vdd}
.nodeset v(xdut.xs3.a)={vdd}
.nodeset v(xdut.xs3.b)={vdd}
.nodeset v(xdut.xs4.a)={vdd}
.nodeset v(xdut.xs4.b)={vdd}
.nodeset v(xdut.g_1)={(1 - bypass_1) * vdd}
.nodeset v(xdut.g_2)={(1 - bypass_2) * vdd}
.nodeset v(xdut.g_3)={(1 - bypass_3) * vdd}
.nodeset v(xdut.h_1)={vdd}
.nodeset v(xdut.c_1)={vdd}
.nodeset v(xdut.h_2)={vdd}
.nodeset v(xdut.c_2)={vdd}
.nodeset v(xdut.h_3)={vdd}
.nodeset v(xdut.c_3)={vdd}
.nodeset v(xdut.h_4)={vdd}
.nodeset v(xdut.c_4)={vdd}

.control
set num_threads=1

* Operating point at N=4 by Newton and source stepping alone. Gmin stepping starts the latch from
* the symmetric state and leaves it at mid-supply, and the transient fallback gives floating nodes a value that is no
* DC state. Source stepping scales the nodeset values with the supply, so the count holds.
optran 1 0 1 0 1u 0
op
if length(v(vdd)) eq 1
* Check that the latch and decoder nodes held their rails for N=4
let count_errors = 0
let rail = vecmin(v(vdd))
let stray = vecmax(abs(v(xdut.lat_1) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_1 strays by $&stray V from VDD, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.lat_0) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_0 strays by $&stray V from VDD, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.cnt_1) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_1 strays by $&stray V from VDD, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.cnt_0) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_0 strays by $&stray V from VDD, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.byp_1) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_1 strays by $&stray V from 0 V, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.byp_2) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_2 strays by $&stray V from 0 V, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.byp_3) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_3 strays by $&stray V from 0 V, so the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.hold) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.hold strays by $&stray V from 0 V, so the pump is not at N=4
end
  let level = v(xdut.lat_1)
  echo lat_1_n4_v = $&level
  let level = v(xdut.lat_0)
  echo lat_0_n4_v = $&level
  let level = v(xdut.cnt_1)
  echo cnt_1_n4_v = $&level
  let level = v(xdut.cnt_0)
  echo cnt_0_n4_v = $&level
  let level = v(xdut.byp_1)
  echo byp_1_n4_v = $&level
  let level = v(xdut.byp_2)
  echo byp_2_n4_v = $&level
  let level = v(xdut.byp_3)
  echo byp_3_n4_v = $&level
  let level = v(xdut.hold)
  echo hold_n4_v = $&level
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0)))
  if imbalance_na > 0.01 * abs(supply_na) + 0.1
    echo ivdd_n4_na not printed: the supply currents miss balance by $&imbalance_na nA, so the operating point is false
  else
  if count_errors eq 0
    echo ivdd_n4_na = $&supply_na
  else
    echo ivdd_n4_na not printed: the latch or decoder left N=4
  end
  end
else
  echo ivdd_n4_na not printed: the operating point at N=4 did not converge
end

* Set N=1
alterparam count_n1=0
alterparam count_n0=0
alterparam bypass_1=1
alterparam bypass_2=1
alterparam bypass_3=1
reset

* Operating point at N=1 by Newton and source stepping alone. Gmin stepping starts the latch from
* the symmetric state and leaves it at mid-supply, and the transient fallback gives floating nodes a value that is no
* DC state. Source stepping scales the nodeset values with the supply, so the count holds.
optran 1 0 1 0 1u 0
op
if length(v(vdd)) eq 1
* Check that the latch and decoder nodes held their rails for N=1
let count_errors = 0
let rail = vecmin(v(vdd))
let stray = vecmax(abs(v(xdut.lat_1) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_1 strays by $&stray V from 0 V, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.lat_0) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_0 strays by $&stray V from 0 V, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.cnt_1) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_1 strays by $&stray V from 0 V, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.cnt_0) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_0 strays by $&stray V from 0 V, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.byp_1) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_1 strays by $&stray V from VDD, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.byp_2) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_2 strays by $&stray V from VDD, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.byp_3) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_3 strays by $&stray V from VDD, so the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.hold) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.hold strays by $&stray V from 0 V, so the pump is not at N=1
end
  let level = v(xdut.lat_1)
  echo lat_1_n1_v = $&level
  let level = v(xdut.lat_0)
  echo lat_0_n1_v = $&level
  let level = v(xdut.cnt_1)
  echo cnt_1_n1_v = $&level
  let level = v(xdut.cnt_0)
  echo cnt_0_n1_v = $&level
  let level = v(xdut.byp_1)
  echo byp_1_n1_v = $&level
  let level = v(xdut.byp_2)
  echo byp_2_n1_v = $&level
  let level = v(xdut.byp_3)
  echo byp_3_n1_v = $&level
  let level = v(xdut.hold)
  echo hold_n1_v = $&level
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0)))
  if imbalance_na > 0.01 * abs(supply_na) + 0.1
    echo ivdd_n1_na not printed: the supply currents miss balance by $&imbalance_na nA, so the operating point is false
  else
  if count_errors eq 0
    echo ivdd_n1_na = $&supply_na
  else
    echo ivdd_n1_na not printed: the latch or decoder left N=1
  end
  end
else
  echo ivdd_n1_na not printed: the operating point at N=1 did not converge
end
.endc
.end
