* Hand-made charge_pump whose supply charge is known, for the efficiency counter of the n4 deck. The supply draws
* 20 uA pulses from vdd, each 0.5 us wide at half height and centred in its 1 us period, so 10 pC per period, and the
* output is held at 5 V behind 1 Ohm, so the 1 uA load takes 5 uW and the load capacitor's energy stays constant.
* The count nodes follow n1 and n0, and every other node that the deck precharges is held by a resistor.
.subckt bench_stage in out pa pb
ra a in 1meg
rb b out 1meg
cpa a pa 1f
cpb b pb 1f
.ends

.subckt bench_driver y
ry y 0 1meg
.ends

.subckt charge_pump vdd vss clk n1 n0 dis vout
* Count latch, decoder and hold
blat1 lat_1 0 v=v(n1)
blat0 lat_0 0 v=v(n0)
bcnt1 cnt_1 0 v=v(n1)
bcnt0 cnt_0 0 v=v(n0)
bbyp1 byp_1 0 v=v(vdd) - v(n1) * v(n0) / v(vdd)
bbyp2 byp_2 0 v=v(vdd) - v(n1)
bbyp3 byp_3 0 v=(v(vdd) - v(n1)) * (v(vdd) - v(n0)) / v(vdd)
rhold hold vss 1meg
rholdb hold_b vdd 1meg

* Supply pulses and the held output
isupply vdd vss pulse(0 20u 0.25u 1n 1n 0.499u 1u)
bout vss vout i=(5 - v(vout)) / 1

* Taps, plates, bypass and discharge gates
rout1 out_1 vdd 1meg
rout2 out_2 vdd 1meg
rout3 out_3 vdd 1meg
xs1 vdd out_1 pa_1 pb_1 bench_stage
xpa1 pa_1 bench_driver
xpb1 pb_1 bench_driver
xs2 out_1 out_2 pa_2 pb_2 bench_stage
xpa2 pa_2 bench_driver
xpb2 pb_2 bench_driver
xs3 out_2 out_3 pa_3 pb_3 bench_stage
xpa3 pa_3 bench_driver
xpb3 pb_3 bench_driver
xs4 out_3 vout pa_4 pb_4 bench_stage
xpa4 pa_4 bench_driver
xpb4 pb_4 bench_driver
rg1 g_1 vss 1meg
rg2 g_2 vss 1meg
rg3 g_3 vss 1meg
rh1 h_1 vdd 1meg
rh2 h_2 vdd 1meg
rh3 h_3 vdd 1meg
rh4 h_4 vdd 1meg
rc1 c_1 vdd 1meg
rc2 c_2 vdd 1meg
rc3 c_3 vdd 1meg
rc4 c_4 vdd 1meg

Xmout vout vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends charge_pump
