* held: the pump held by dis with the clock stopped at N=4, discharged by its ladder with no load and 1 uA and with every tap forced to VDD, and whether the detector reports it discharged; generated from design/sky130/charge_pump.json and design/sky130/charge_pump.spice by taylift benches, do not edit

* Keep reltol at ngspice's default for the operating point
.options reltol=1m

* Supply, count 11 and dis high, clock stopped low
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 dc 0
vdis dis 0 dc {vdd}
vn1 n1 0 dc {vdd}
vn0 n0 0 dc {vdd}

* Pump with its load, and every tap tied to vdd through force_ohms: far above any path of the pump while the pump
* holds itself, and low enough to hold each tap at VDD when the bench forces them
xdut vdd vss clk n1 n0 dis vout charge_pump
iload vout vss dc {load_amps}
vforce force 0 dc {vdd}
rforce1 xdut.out_1 force {force_ohms}
rforce2 xdut.out_2 force {force_ohms}
rforce3 xdut.out_3 force {force_ohms}
rforce4 vout force {force_ohms}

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
.save i(vforce) v(force) v(xdut.hold) v(xdut.run) v(xdut.byp_1) v(xdut.byp_2) v(xdut.byp_3) v(xdut.lat_1) v(xdut.lat_0) v(xdut.cnt_1) v(xdut.cnt_0) v(xdut.done)

* Case of the first operating point, changed for the others by alterparam
.param load_amps=0 force_ohms=1e+15

* Start the operating point from the held pump: the hold latch set, the count latch open at the count, every tap at
* VDD
.nodeset v(xdut.out_1)={vdd}
.nodeset v(xdut.out_2)={vdd}
.nodeset v(xdut.out_3)={vdd}
.nodeset v(vout)={vdd}
.nodeset v(xdut.lat_1)={vdd}
.nodeset v(xdut.lat_0)={vdd}
.nodeset v(xdut.hold)={vdd}
.nodeset v(xdut.hold_b)=0

.control
set num_threads=1
let stuck = 0
let held_errors = 0

* The pump discharged by its own ladder, no load
* Operating point by Newton, gmin and source stepping, never by the transient fallback, which leaves floating nodes at
* values that are no DC state. Without gmin stepping, 6 of 40 mismatch samples at ss_cold found no operating point in a
* trial of the detector's sizes.
optran 1 1 1 0 1u 0
op
if length(v(vdd)) eq 1
  write stress_unloaded.raw
  let rail = v(vdd)
  let stray = rail
  let stray = abs(v(xdut.hold) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.hold strays by $&stray V from VDD (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.run) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.run strays by $&stray V from 0 V (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_1) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_1 strays by $&stray V from 0 V (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_2) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_2 strays by $&stray V from 0 V (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_3) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_3 strays by $&stray V from 0 V (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.lat_1) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.lat_1 strays by $&stray V from VDD (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.lat_0) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.lat_0 strays by $&stray V from VDD (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.cnt_1) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.cnt_1 strays by $&stray V from VDD (unloaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.cnt_0) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.cnt_0 strays by $&stray V from VDD (unloaded): the pump is not held
  end
  let over = v(xdut.out_1) - rail
  let next = v(xdut.out_2) - rail
  if next > over
    let over = next
  end
  let next = v(xdut.out_3) - rail
  if next > over
    let over = next
  end
  let next = v(vout) - rail
  if next > over
    let over = next
  end
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0) + i(vforce)))
  if imbalance_na > 0.01 * abs(supply_na) + 0.1
    let held_errors = held_errors + 1
    echo held check: the supply currents miss balance by $&imbalance_na nA (unloaded): the operating point is false
  end
  let supply_ua = -1e6 * i(vvdd)
  echo ivdd_unloaded_ua = $&supply_ua
  let over_mv = 1000 * over
  echo tap_unloaded_mv = $&over_mv
  let level = 0
  let level = v(xdut.done)
  echo done_unloaded_v = $&level
  if level < 0.9 * rail
    let stuck = stuck + 1
    echo unloaded: done at $&level V and the hold would never clear
  end
else
  let held_errors = held_errors + 1
  echo held check: the operating point of the unloaded case did not converge
end

* The pump discharged by its own ladder, 1 uA from vout
alterparam load_amps=1e-06
alterparam force_ohms=1e+15
reset
* Operating point by Newton, gmin and source stepping, never by the transient fallback, which leaves floating nodes at
* values that are no DC state. Without gmin stepping, 6 of 40 mismatch samples at ss_cold found no operating point in a
* trial of the detector's sizes.
optran 1 1 1 0 1u 0
op
if length(v(vdd)) eq 1
  write stress_loaded.raw
  let rail = v(vdd)
  let stray = rail
  let stray = abs(v(xdut.hold) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.hold strays by $&stray V from VDD (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.run) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.run strays by $&stray V from 0 V (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_1) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_1 strays by $&stray V from 0 V (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_2) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_2 strays by $&stray V from 0 V (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_3) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_3 strays by $&stray V from 0 V (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.lat_1) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.lat_1 strays by $&stray V from VDD (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.lat_0) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.lat_0 strays by $&stray V from VDD (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.cnt_1) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.cnt_1 strays by $&stray V from VDD (loaded): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.cnt_0) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.cnt_0 strays by $&stray V from VDD (loaded): the pump is not held
  end
  let over = v(xdut.out_1) - rail
  let next = v(xdut.out_2) - rail
  if next > over
    let over = next
  end
  let next = v(xdut.out_3) - rail
  if next > over
    let over = next
  end
  let next = v(vout) - rail
  if next > over
    let over = next
  end
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0) + i(vforce)))
  if imbalance_na > 0.01 * abs(supply_na) + 0.1
    let held_errors = held_errors + 1
    echo held check: the supply currents miss balance by $&imbalance_na nA (loaded): the operating point is false
  end
  let supply_ua = -1e6 * i(vvdd)
  echo ivdd_loaded_ua = $&supply_ua
  let over_mv = 1000 * over
  echo tap_loaded_mv = $&over_mv
  let level = 0
  let level = v(xdut.done)
  echo done_loaded_v = $&level
  if level < 0.9 * rail
    let stuck = stuck + 1
    echo loaded: done at $&level V and the hold would never clear
  end
else
  let held_errors = held_errors + 1
  echo held check: the operating point of the loaded case did not converge
end

* Every tap forced to VDD by the bench, no load
alterparam load_amps=0
alterparam force_ohms=1
reset
* Operating point by Newton, gmin and source stepping, never by the transient fallback, which leaves floating nodes at
* values that are no DC state. Without gmin stepping, 6 of 40 mismatch samples at ss_cold found no operating point in a
* trial of the detector's sizes.
optran 1 1 1 0 1u 0
op
if length(v(vdd)) eq 1
  write stress_forced.raw
  let rail = v(vdd)
  let stray = rail
  let stray = abs(v(xdut.hold) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.hold strays by $&stray V from VDD (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.run) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.run strays by $&stray V from 0 V (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_1) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_1 strays by $&stray V from 0 V (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_2) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_2 strays by $&stray V from 0 V (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.byp_3) - 0 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.byp_3 strays by $&stray V from 0 V (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.lat_1) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.lat_1 strays by $&stray V from VDD (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.lat_0) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.lat_0 strays by $&stray V from VDD (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.cnt_1) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.cnt_1 strays by $&stray V from VDD (forced): the pump is not held
  end
  let stray = rail
  let stray = abs(v(xdut.cnt_0) - 1 * rail)
  if stray > 0.1 * rail
    let held_errors = held_errors + 1
    echo held check: xdut.cnt_0 strays by $&stray V from VDD (forced): the pump is not held
  end
  let over = v(xdut.out_1) - rail
  let next = v(xdut.out_2) - rail
  if next > over
    let over = next
  end
  let next = v(xdut.out_3) - rail
  if next > over
    let over = next
  end
  let next = v(vout) - rail
  if next > over
    let over = next
  end
  let supply_na = -1e9 * i(vvdd)
  let imbalance_na = abs(1e9 * (i(vvdd) + i(vvss) + i(vclk) + i(vdis) + i(vn1) + i(vn0) + i(vforce)))
  if imbalance_na > 0.01 * abs(supply_na) + 0.1
    let held_errors = held_errors + 1
    echo held check: the supply currents miss balance by $&imbalance_na nA (forced): the operating point is false
  end
  let supply_ua = -1e6 * i(vvdd)
  echo ivdd_forced_ua = $&supply_ua
  let over_mv = 1000 * over
  echo tap_forced_mv = $&over_mv
  let level = 0
  let level = v(xdut.done)
  echo done_forced_v = $&level
  if level < 0.9 * rail
    let stuck = stuck + 1
    echo forced: done at $&level V and the hold would never clear
  end
else
  let held_errors = held_errors + 1
  echo held check: the operating point of the forced case did not converge
end
if held_errors eq 0
  echo stuck = $&stuck
else
  echo stuck not printed: $&held_errors held checks failed
end
.endc
.end
