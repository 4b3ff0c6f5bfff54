* Hand-made charge_pump for the held bench's checks, filled in with str.format: the hold latch, run, the second
* bypass enable and done are behavioural sources whose expressions the test gives, each tap sits over VDD by a known
* current into a known resistance to vdd, and node stall has no DC solution wherever the test's stall expression is 1.
.subckt bench_stage in out pa pb
ra a in 1meg
rb b out 1meg
cpa a pa 1f
cpb b pb 1f
.ends

.subckt charge_pump vdd vss clk n1 n0 dis vout
* Count latch and decoder at the count, bypass enables low at N=4
blat1 lat_1 0 v=v(n1)
blat0 lat_0 0 v=v(n0)
bcnt1 cnt_1 0 v=v(n1)
bcnt0 cnt_0 0 v=v(n0)
bbyp1 byp_1 0 v=v(vdd) - v(n1) * v(n0) / v(vdd)
bbyp2 byp_2 0 v={byp_2}
bbyp3 byp_3 0 v=(v(vdd) - v(n1)) * (v(vdd) - v(n0)) / v(vdd)

* Hold latch, clocks' run enable and the detector's done
bhold hold 0 v={hold}
bholdb hold_b 0 v=v(vdd) - v(hold)
brun run 0 v={run}
bdone done 0 v={done}

* Where stall is 1, 1 mA into 1 kOhm below 0.5 V and none above, which no voltage of the node satisfies
rstall stall 0 1k
bstall 0 stall i=({stall}) * (v(stall) < 0.5 ? 1m : 0)

* Taps over VDD: out_1 by 20 nA into 1 MOhm, out_2 by 5 uA into 30 kOhm, out_3 by 100 nA into 1 MOhm, vout by 3 uA
* into 100 kOhm
rout1 out_1 vdd 1meg
iout1 vss out_1 dc 20n
rout2 out_2 vdd 30k
iout2 vss out_2 dc 5u
rout3 out_3 vdd 1meg
iout3 vss out_3 dc 100n
rvout vout vdd 100k
ivout vss vout dc 3u

* Stages on the taps
xs1 vdd out_1 pa_1 pb_1 bench_stage
xs2 out_1 out_2 pa_2 pb_2 bench_stage
xs3 out_2 out_3 pa_3 pb_3 bench_stage
xs4 out_3 vout pa_4 pb_4 bench_stage
rpa1 pa_1 0 1meg
rpb1 pb_1 0 1meg
rpa2 pa_2 0 1meg
rpb2 pb_2 0 1meg
rpa3 pa_3 0 1meg
rpb3 pb_3 0 1meg
rpa4 pa_4 0 1meg
rpb4 pb_4 0 1meg

* Devices on the output, run and done, so that the decks save those nodes
Xmout vout vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xmrun run vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xmdone done vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends charge_pump
