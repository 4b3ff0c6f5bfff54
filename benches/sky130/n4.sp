* n4: N=4 into 1 uA and 100 pF, precharged and run until settled; generated from design/sky130/charge_pump.json, design/sky130/states/ff_hot.json, design/sky130/states/ss_cold.json, design/sky130/states/tt.json and design/sky130/charge_pump.spice by taylift benches, do not edit

* Tighten reltol from the default 1e-3, which lets v(vout) wander by millivolts and hides a drift of 0.1 mV per cycle
.options reltol=100u

* Raise the operating point's Newton iteration limit from 100 to 1000, which the precharged pump needed at a
* tighter reltol
.options itl1=1000

* Supply, clock and count inputs
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
vdis dis 0 dc 0
vn1 n1 0 dc {vdd}
vn0 n0 0 dc {vdd}

* Load
iload vout 0 dc 1u
cload vout 0 100p

* Pump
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

* The count is set with .ic on the latch, because a dis pulse would discharge the precharged taps and keep the clocks
* stopped until the detector reports them discharged. Only the active stages are precharged, and the operating point
* holds the bypassed taps at VDD. The settling loop removes what a stale state leaves.
* Set the count, the hold latch and every pump node with .ic, through parameters whose defaults are the count's rails
* and the model's settled values at tt. The control section puts the stored settled state of the deck's corner in
* their place where one is stored.
.param pre_lat_1={vdd}
.param pre_lat_0={vdd}
.param pre_hold=0
.param pre_hold_b={vdd}
.param pre_byp_1=0
.param pre_byp_2=0
.param pre_byp_3=0
.param pre_out_1=2.3099
.param pre_xs1_a={vdd}
.param pre_xs1_b=2.3099
.param pre_g_1=2.3099
.param pre_h_1=2.3099
.param pre_c_1=2.3099
.param pre_out_2=3.4199
.param pre_xs2_a=2.3099
.param pre_xs2_b=3.4199
.param pre_g_2=3.4199
.param pre_h_2=3.4199
.param pre_c_2=3.4199
.param pre_out_3=4.5298
.param pre_xs3_a=3.4199
.param pre_xs3_b=4.5298
.param pre_g_3=4.5298
.param pre_h_3=4.5298
.param pre_c_3=4.5298
.param pre_vout=5.6309
.param pre_xs4_a=4.5298
.param pre_xs4_b=5.6309
.param pre_h_4=5.6309
.param pre_c_4=5.6309
.ic v(xdut.lat_1)={pre_lat_1}
.ic v(xdut.lat_0)={pre_lat_0}
.ic v(xdut.hold)={pre_hold}
.ic v(xdut.hold_b)={pre_hold_b}
.ic v(xdut.byp_1)={pre_byp_1}
.ic v(xdut.byp_2)={pre_byp_2}
.ic v(xdut.byp_3)={pre_byp_3}
.ic v(xdut.out_1)={pre_out_1}
.ic v(xdut.xs1.a)={pre_xs1_a}
.ic v(xdut.xs1.b)={pre_xs1_b}
.ic v(xdut.g_1)={pre_g_1}
.ic v(xdut.h_1)={pre_h_1}
.ic v(xdut.c_1)={pre_c_1}
.ic v(xdut.out_2)={pre_out_2}
.ic v(xdut.xs2.a)={pre_xs2_a}
.ic v(xdut.xs2.b)={pre_xs2_b}
.ic v(xdut.g_2)={pre_g_2}
.ic v(xdut.h_2)={pre_h_2}
.ic v(xdut.c_2)={pre_c_2}
.ic v(xdut.out_3)={pre_out_3}
.ic v(xdut.xs3.a)={pre_xs3_a}
.ic v(xdut.xs3.b)={pre_xs3_b}
.ic v(xdut.g_3)={pre_g_3}
.ic v(xdut.h_3)={pre_h_3}
.ic v(xdut.c_3)={pre_c_3}
.ic v(vout)={pre_vout}
.ic v(xdut.xs4.a)={pre_xs4_a}
.ic v(xdut.xs4.b)={pre_xs4_b}
.ic v(xdut.h_4)={pre_h_4}
.ic v(xdut.c_4)={pre_c_4}

* Count the charge drawn from vdd with a copy of its current into an ideal capacitor, which the simulator integrates
* by the circuit's own method. A trapezoid over the saved supply power read 9 points high at reltol 1e-4 and tt with
* the 100 ns step.
fcount qcount 0 vvdd 1
ccount qcount 0 1n
rcount qcount 0 1e18
.ic v(qcount)=0
.save v(qcount)

.control
set num_threads=1

* Take the stored settled state of the deck's corner, which a deck can tell only by its temperature and supply
let temperature = $temp
let supply = @vvdd[dc]
let stored = 0
if abs(temperature - (125)) < 0.01
  if abs(supply - (1.2)) < 1e-06
    alterparam pre_lat_1=1.2
    alterparam pre_lat_0=1.2
    alterparam pre_hold=5.70523e-08
    alterparam pre_hold_b=1.2
    alterparam pre_byp_1=1.50806e-07
    alterparam pre_byp_2=1.77477e-07
    alterparam pre_byp_3=1.84931e-07
    alterparam pre_out_1=2.30976
    alterparam pre_xs1_a=1.17776
    alterparam pre_xs1_b=2.3442
    alterparam pre_g_1=2.34428
    alterparam pre_h_1=2.27674
    alterparam pre_c_1=2.29325
    alterparam pre_out_2=3.42943
    alterparam pre_xs2_a=2.28739
    alterparam pre_xs2_b=3.46304
    alterparam pre_g_2=3.46312
    alterparam pre_h_2=3.4153
    alterparam pre_c_2=3.42236
    alterparam pre_out_3=4.54554
    alterparam pre_xs3_a=3.40712
    alterparam pre_xs3_b=4.57977
    alterparam pre_g_3=4.57984
    alterparam pre_h_3=4.51868
    alterparam pre_c_3=4.53211
    alterparam pre_vout=5.66377
    alterparam pre_xs4_a=4.52324
    alterparam pre_xs4_b=5.70429
    alterparam pre_h_4=5.36306
    alterparam pre_c_4=5.51341
    let stored = 1
    echo progress: precharge from the settled state stored for ff_hot
  end
end
if abs(temperature - (-40)) < 0.01
  if abs(supply - (1.2)) < 1e-06
    alterparam pre_lat_1=1.2
    alterparam pre_lat_0=1.2
    alterparam pre_hold=2.43092e-09
    alterparam pre_hold_b=1.2
    alterparam pre_byp_1=-1.7418e-08
    alterparam pre_byp_2=3.71186e-08
    alterparam pre_byp_3=5.56266e-08
    alterparam pre_out_1=2.25135
    alterparam pre_xs1_a=1.17778
    alterparam pre_xs1_b=2.34417
    alterparam pre_g_1=2.34449
    alterparam pre_h_1=2.2704
    alterparam pre_c_1=2.26088
    alterparam pre_out_2=3.35519
    alterparam pre_xs2_a=2.23613
    alterparam pre_xs2_b=3.438
    alterparam pre_g_2=3.43831
    alterparam pre_h_2=3.37413
    alterparam pre_c_2=3.36466
    alterparam pre_out_3=4.45199
    alterparam pre_xs3_a=3.33824
    alterparam pre_xs3_b=4.53629
    alterparam pre_g_3=4.5366
    alterparam pre_h_3=4.47045
    alterparam pre_c_3=4.46122
    alterparam pre_vout=5.58944
    alterparam pre_xs4_a=4.4358
    alterparam pre_xs4_b=5.65527
    alterparam pre_h_4=5.49773
    alterparam pre_c_4=5.5431
    let stored = 1
    echo progress: precharge from the settled state stored for ss_cold
  end
end
if abs(temperature - (27)) < 0.01
  if abs(supply - (1.2)) < 1e-06
    alterparam pre_lat_1=1.2
    alterparam pre_lat_0=1.2
    alterparam pre_hold=2.43338e-09
    alterparam pre_hold_b=1.2
    alterparam pre_byp_1=-9.93366e-09
    alterparam pre_byp_2=2.98126e-08
    alterparam pre_byp_3=4.18681e-08
    alterparam pre_out_1=2.28849
    alterparam pre_xs1_a=1.18123
    alterparam pre_xs1_b=2.33979
    alterparam pre_g_1=2.33997
    alterparam pre_h_1=2.29835
    alterparam pre_c_1=2.29342
    alterparam pre_out_2=3.39956
    alterparam pre_xs2_a=2.26994
    alterparam pre_xs2_b=3.44825
    alterparam pre_g_2=3.44842
    alterparam pre_h_2=3.41718
    alterparam pre_c_2=3.40837
    alterparam pre_out_3=4.50693
    alterparam pre_xs3_a=3.38075
    alterparam pre_xs3_b=4.55632
    alterparam pre_g_3=4.5565
    alterparam pre_h_3=4.52116
    alterparam pre_c_3=4.51405
    alterparam pre_vout=5.62914
    alterparam pre_xs4_a=4.48851
    alterparam pre_xs4_b=5.67945
    alterparam pre_h_4=5.44788
    alterparam pre_c_4=5.53851
    let stored = 1
    echo progress: precharge from the settled state stored for tt
  end
end
if stored eq 0
  echo progress: precharge from the model at tt
else
  reset
end

* Turn off the transient fallback of the operating point, which loses the .ic values, and exit on a failed analysis,
* so that no figure comes from a run that did not happen
optran 1 1 1 0 1u 0
set strict_errorhandling
let period = 1e-06
let window = 10
let limit = 300
let drift_limit = 0.0001
let margin = 2.5e-08

* Run until the first check, one cycle past the window
let cycles = window + 1
let mark = cycles * period + margin
stop when time > $&mark
tran 10n 300.25u 0 100n

* Compare cycle means a window apart, and stop once settled or at the cycle limit
while cycles le limit
  let now_start = (cycles - 1) * period
  let now_end = cycles * period
  let past_start = (cycles - 1 - window) * period
  let past_end = (cycles - window) * period
  meas tran mean_now avg v(vout) from=$&now_start to=$&now_end
  meas tran mean_past avg v(vout) from=$&past_start to=$&past_end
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

* Figures of the last whole cycle
let last_start = (cycles - 1) * period
let last_stop = cycles * period
meas tran ripple_pp pp v(vout) from=$&last_start to=$&last_stop
let ripple_mv = 1e3 * ripple_pp

* Efficiency over the last whole periods: the load current's energy and the change of energy on the load capacitor,
* over the energy drawn from vvdd, which feeds the clock generator and drivers too. The figure takes the counted
* supply charge; efficiency_integral is the trapezoid over the saved supply power, printed beside it.
let efficiency_start = (cycles - 5) * period
let efficiency_stop = cycles * period
meas tran load_integral integ v(vout) from=$&efficiency_start to=$&efficiency_stop
meas tran output_start find v(vout) at=$&efficiency_start
meas tran output_stop find v(vout) at=$&efficiency_stop
let supply_power = -v(vdd) * i(vvdd)
meas tran supply_energy integ supply_power from=$&efficiency_start to=$&efficiency_stop
let delivered = 1e-06 * load_integral + 1e-10 * (output_stop * output_stop - output_start * output_start) / 2
let efficiency_integral = 100 * delivered / supply_energy
meas tran charge_start find v(qcount) at=$&efficiency_start
meas tran charge_stop find v(qcount) at=$&efficiency_stop
let supply_counted = vecmin(v(vdd)) * 1e-09 * (charge_stop - charge_start)
let efficiency_percent = 100 * delivered / supply_counted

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

* Write the whole run's saved nodes for the overstress check, which prints vmax_v after the run
write stress.raw

* Print the figures, settled or not, for the count that the bench stands for
if count_errors eq 0
  echo vout = $&mean_now
  echo ripple_mv = $&ripple_mv
  echo drift_uv = $&drift_uv
  echo cycles = $&cycles
  echo efficiency = $&efficiency_percent
  echo efficiency_integral = $&efficiency_integral
* Print the state at the last time point for taylift states. The run stopped a whole number of periods and the state
* delay after a clock fall, so clk is low as at the start of a deck.
  let last = length(time) - 1
  let state_time = time[last]
  echo state: count 4
  echo state: time $&state_time
  let state_value = v(xdut.lat_1)[last]
  echo state: xdut.lat_1 $&state_value
  let state_value = v(xdut.lat_0)[last]
  echo state: xdut.lat_0 $&state_value
  let state_value = v(xdut.hold)[last]
  echo state: xdut.hold $&state_value
  let state_value = v(xdut.hold_b)[last]
  echo state: xdut.hold_b $&state_value
  let state_value = v(xdut.byp_1)[last]
  echo state: xdut.byp_1 $&state_value
  let state_value = v(xdut.byp_2)[last]
  echo state: xdut.byp_2 $&state_value
  let state_value = v(xdut.byp_3)[last]
  echo state: xdut.byp_3 $&state_value
  let state_value = v(xdut.out_1)[last]
  echo state: xdut.out_1 $&state_value
  let state_value = v(xdut.xs1.a)[last]
  echo state: xdut.xs1.a $&state_value
  let state_value = v(xdut.xs1.b)[last]
  echo state: xdut.xs1.b $&state_value
  let state_value = v(xdut.g_1)[last]
  echo state: xdut.g_1 $&state_value
  let state_value = v(xdut.h_1)[last]
  echo state: xdut.h_1 $&state_value
  let state_value = v(xdut.c_1)[last]
  echo state: xdut.c_1 $&state_value
  let state_value = v(xdut.out_2)[last]
  echo state: xdut.out_2 $&state_value
  let state_value = v(xdut.xs2.a)[last]
  echo state: xdut.xs2.a $&state_value
  let state_value = v(xdut.xs2.b)[last]
  echo state: xdut.xs2.b $&state_value
  let state_value = v(xdut.g_2)[last]
  echo state: xdut.g_2 $&state_value
  let state_value = v(xdut.h_2)[last]
  echo state: xdut.h_2 $&state_value
  let state_value = v(xdut.c_2)[last]
  echo state: xdut.c_2 $&state_value
  let state_value = v(xdut.out_3)[last]
  echo state: xdut.out_3 $&state_value
  let state_value = v(xdut.xs3.a)[last]
  echo state: xdut.xs3.a $&state_value
  let state_value = v(xdut.xs3.b)[last]
  echo state: xdut.xs3.b $&state_value
  let state_value = v(xdut.g_3)[last]
  echo state: xdut.g_3 $&state_value
  let state_value = v(xdut.h_3)[last]
  echo state: xdut.h_3 $&state_value
  let state_value = v(xdut.c_3)[last]
  echo state: xdut.c_3 $&state_value
  let state_value = v(vout)[last]
  echo state: vout $&state_value
  let state_value = v(xdut.xs4.a)[last]
  echo state: xdut.xs4.a $&state_value
  let state_value = v(xdut.xs4.b)[last]
  echo state: xdut.xs4.b $&state_value
  let state_value = v(xdut.h_4)[last]
  echo state: xdut.h_4 $&state_value
  let state_value = v(xdut.c_4)[last]
  echo state: xdut.c_4 $&state_value
else
  echo figures not printed: the latch or decoder left N=4
end
.endc
.end
