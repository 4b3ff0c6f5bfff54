* idle: supply current with clk low, dis low and no load, N=4 and N=1; generated from design/sky130/charge_pump.json and design/sky130/charge_pump.spice by taylift benches, do not edit

* Set gmin below ngspice's default of 1e-12 S, which alone adds about 1 pA per junction at 1 V and would hide the
* leakage being measured
.options gmin=1e-14

* Keep reltol at ngspice's default for the operating point
.options reltol=1m

* Supply and count inputs, clock stopped low
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 dc 0
vdis dis 0 dc 0
vn1 n1 0 dc {count_n1 * vdd}
vn0 n0 0 dc {count_n0 * vdd}

* Pump, with no load
xdut vdd vss clk n1 n0 dis vout charge_pump

* Save the source currents that the figures read and every node at a MOS or MIM terminal, which the overstress check
* (taylift stress) reads from the raw files that the deck writes
.save i(vvdd) i(vvss) i(vclk) i(vdis) i(vn1) i(vn0)
.save v(xdut.clk_n)
.save v(clk)
.save v(vdd)
.save v(xdut.run)
.save v(xdut.xcg.x)
.save v(vss)
.save v(xdut.clk_i)
.save v(xdut.ph1_n)
.save v(xdut.ph2_nd)
.save v(xdut.xna.x)
.save v(xdut.ph2_n)
.save v(xdut.ph1_nd)
.save v(xdut.xnb.x)
.save v(xdut.ph1_d1)
.save v(xdut.xb1.x)
.save v(xdut.ph1_nb)
.save v(xdut.ph2_d1)
.save v(xdut.xb2.x)
.save v(xdut.ph2_nb)
.save v(xdut.dis_b)
.save v(dis)
.save v(xdut.xon.x)
.save v(xdut.open)
.save v(xdut.open_b)
.save v(xdut.lat_1)
.save v(n1)
.save v(xdut.latb_1)
.save v(xdut.cnt_1)
.save v(xdut.fbp_1)
.save v(xdut.fbn_1)
.save v(xdut.lat_0)
.save v(n0)
.save v(xdut.latb_0)
.save v(xdut.cnt_0)
.save v(xdut.fbp_0)
.save v(xdut.fbn_0)
.save v(xdut.done_b)
.save v(xdut.done_raw)
.save v(xdut.done)
.save v(xdut.clear_b)
.save v(xdut.xrn.x)
.save v(xdut.clear)
.save v(xdut.xh1.x)
.save v(xdut.hold_b)
.save v(xdut.hold)
.save v(xdut.xh2.x)
.save v(xdut.xhr.x)
.save v(xdut.late)
.save v(xdut.sel_1)
.save v(xdut.xc1.x)
.save v(xdut.sel_2)
.save v(xdut.xc3.x)
.save v(xdut.sel_3)
.save v(xdut.bypb_1)
.save v(xdut.xe1.x)
.save v(xdut.byp_1)
.save v(xdut.stopx_1)
.save v(xdut.xk1.x)
.save v(xdut.run_1)
.save v(xdut.stop_1)
.save v(xdut.bypb_2)
.save v(xdut.xe2.x)
.save v(xdut.byp_2)
.save v(xdut.stopx_2)
.save v(xdut.xk2.x)
.save v(xdut.run_2)
.save v(xdut.stop_2)
.save v(xdut.bypb_3)
.save v(xdut.xe3.x)
.save v(xdut.byp_3)
.save v(xdut.stopx_3)
.save v(xdut.xk3.x)
.save v(xdut.run_3)
.save v(xdut.stop_3)
.save v(xdut.xr4.x)
.save v(xdut.run_4)
.save v(xdut.stop_4)
.save v(xdut.xga1.x)
.save v(xdut.ga_1)
.save v(xdut.gb_1)
.save v(xdut.xgb1.x)
.save v(xdut.xpa1.x1)
.save v(xdut.pa_1)
.save v(xdut.xpb1.x1)
.save v(xdut.pb_1)
.save v(xdut.xga2.x)
.save v(xdut.ga_2)
.save v(xdut.gb_2)
.save v(xdut.xgb2.x)
.save v(xdut.xpa2.x1)
.save v(xdut.pa_2)
.save v(xdut.xpb2.x1)
.save v(xdut.pb_2)
.save v(xdut.xga3.x)
.save v(xdut.ga_3)
.save v(xdut.gb_3)
.save v(xdut.xgb3.x)
.save v(xdut.xpa3.x1)
.save v(xdut.pa_3)
.save v(xdut.xpb3.x1)
.save v(xdut.pb_3)
.save v(xdut.xga4.x)
.save v(xdut.ga_4)
.save v(xdut.gb_4)
.save v(xdut.xgb4.x)
.save v(xdut.xpa4.x1)
.save v(xdut.pa_4)
.save v(xdut.xpb4.x1)
.save v(xdut.pb_4)
.save v(xdut.xs1.a)
.save v(xdut.xs1.b)
.save v(xdut.out_1)
.save v(xdut.h_1)
.save v(xdut.g_1)
.save v(xdut.xs2.a)
.save v(xdut.xs2.b)
.save v(xdut.out_2)
.save v(xdut.h_2)
.save v(xdut.g_2)
.save v(xdut.xs3.a)
.save v(xdut.xs3.b)
.save v(xdut.out_3)
.save v(xdut.h_3)
.save v(xdut.g_3)
.save v(xdut.xs4.a)
.save v(xdut.xs4.b)
.save v(vout)
.save v(xdut.h_4)
.save v(xdut.ps1_0)
.save v(xdut.ps1_1)
.save v(xdut.ps2_0)
.save v(xdut.ps2_1)
.save v(xdut.ps2_2)
.save v(xdut.ps3_0)
.save v(xdut.ps3_1)
.save v(xdut.ps3_2)
.save v(xdut.ps3_3)
.save v(xdut.xen.x)
.save v(xdut.dch)
.save v(xdut.xel.x)
.save v(xdut.c_1)
.save v(xdut.hs1_0)
.save v(xdut.hs1_1)
.save v(xdut.c_2)
.save v(xdut.hs2_0)
.save v(xdut.hs2_1)
.save v(xdut.hs2_2)
.save v(xdut.c_3)
.save v(xdut.hs3_0)
.save v(xdut.hs3_1)
.save v(xdut.hs3_2)
.save v(xdut.hs3_3)
.save v(xdut.c_4)
.save v(xdut.hs4_0)
.save v(xdut.hs4_1)
.save v(xdut.hs4_2)
.save v(xdut.hs4_3)
.save v(xdut.hs4_4)
.save v(xdut.dch_b)
.save v(xdut.vref)
.save v(xdut.rr)
.save v(xdut.rr_0)
.save v(xdut.sense_r)
.save v(xdut.pref)
.save v(xdut.e_1)
.save v(xdut.gd_1)
.save v(xdut.gs1_0)
.save v(xdut.gs1_1)
.save v(xdut.r_1)
.save v(xdut.rs1_0)
.save v(xdut.rs1_1)
.save v(xdut.sense_1)
.save v(xdut.done_1)
.save v(xdut.e_2)
.save v(xdut.gd_2)
.save v(xdut.gs2_0)
.save v(xdut.gs2_1)
.save v(xdut.gs2_2)
.save v(xdut.r_2)
.save v(xdut.rs2_0)
.save v(xdut.rs2_1)
.save v(xdut.rs2_2)
.save v(xdut.sense_2)
.save v(xdut.done_2)
.save v(xdut.e_3)
.save v(xdut.gd_3)
.save v(xdut.gs3_0)
.save v(xdut.gs3_1)
.save v(xdut.gs3_2)
.save v(xdut.gs3_3)
.save v(xdut.r_3)
.save v(xdut.rs3_0)
.save v(xdut.rs3_1)
.save v(xdut.rs3_2)
.save v(xdut.rs3_3)
.save v(xdut.sense_3)
.save v(xdut.done_3)
.save v(xdut.e_4)
.save v(xdut.gd_4)
.save v(xdut.gs4_0)
.save v(xdut.gs4_1)
.save v(xdut.gs4_2)
.save v(xdut.gs4_3)
.save v(xdut.gs4_4)
.save v(xdut.r_4)
.save v(xdut.rs4_0)
.save v(xdut.rs4_1)
.save v(xdut.rs4_2)
.save v(xdut.rs4_3)
.save v(xdut.rs4_4)
.save v(xdut.sense_4)
.save v(xdut.done_4)
.save v(xdut.done_12)
.save v(xdut.xda.x)
.save v(xdut.done_34)
.save v(xdut.xdb.x)
.save v(xdut.xdc.x)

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
  write stress_n4.raw
* Check that the latch and decoder nodes held their rails for N=4
let count_errors = 0
let rail = vecmin(v(vdd))
let stray = vecmax(abs(v(xdut.lat_1) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_1 strays by $&stray V from VDD: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.lat_0) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_0 strays by $&stray V from VDD: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.cnt_1) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_1 strays by $&stray V from VDD: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.cnt_0) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_0 strays by $&stray V from VDD: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.byp_1) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_1 strays by $&stray V from 0 V: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.byp_2) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_2 strays by $&stray V from 0 V: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.byp_3) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_3 strays by $&stray V from 0 V: the pump is not at N=4
end
let stray = vecmax(abs(v(xdut.hold) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.hold strays by $&stray V from 0 V: the pump is not at N=4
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
    echo ivdd_n4_na not printed: the supply currents miss balance by $&imbalance_na nA: the operating point is false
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
  write stress_n1.raw
* Check that the latch and decoder nodes held their rails for N=1
let count_errors = 0
let rail = vecmin(v(vdd))
let stray = vecmax(abs(v(xdut.lat_1) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_1 strays by $&stray V from 0 V: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.lat_0) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.lat_0 strays by $&stray V from 0 V: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.cnt_1) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_1 strays by $&stray V from 0 V: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.cnt_0) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.cnt_0 strays by $&stray V from 0 V: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.byp_1) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_1 strays by $&stray V from VDD: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.byp_2) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_2 strays by $&stray V from VDD: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.byp_3) - 1 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.byp_3 strays by $&stray V from VDD: the pump is not at N=1
end
let stray = vecmax(abs(v(xdut.hold) - 0 * v(vdd)))
if stray > 0.1 * rail
  let count_errors = count_errors + 1
  echo count check: xdut.hold strays by $&stray V from 0 V: the pump is not at N=1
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
    echo ivdd_n1_na not printed: the supply currents miss balance by $&imbalance_na nA: the operating point is false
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
