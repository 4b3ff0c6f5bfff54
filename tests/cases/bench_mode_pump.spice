* Hand-made charge_pump for the mode bench's checks: every node that the checks read is a piecewise-linear source whose
* corners the test fills in with str.format, so each crossing, release and glitch falls at a known time. The stage
* instances carry the nodes that the deck precharges.
.subckt bench_stage in out pa pb
ra a in 1meg
rb b out 1meg
cpa a pa 1f
cpb b pb 1f
.ends

.subckt charge_pump vdd vss clk n1 n0 dis vout
* Output and taps: charged until dis rises, then falling linearly to VDD over their discharge times
vvout vout 0 pwl(0 {vout} {rise} {vout} {vout_low_at} 1.2)
vout1 out_1 0 pwl(0 {out_1} {rise} {out_1} {tap_low_at} 1.2)
vout2 out_2 0 pwl(0 {out_2} {rise} {out_2} {tap_low_at} 1.2)
vout3 out_3 0 pwl(0 {out_3} {rise} {out_3} {tap_low_at} 1.2)

* Hold latch: set as dis rises, cleared at the release time
vhold hold 0 pwl(0 0 {rise} 0 {rise_edge} 1.2 {release} 1.2 {release_edge} 0)

* Count latch at N=4 until the release, then at the new count; bypass enables low until the clocks restart after the
* release, with an optional glitch while the pump is held
vlat1 lat_1 0 pwl(0 1.2 {release} 1.2 {release_edge} {hi})
vlat0 lat_0 0 pwl(0 1.2 {release} 1.2 {release_edge} {lo})
vcnt1 cnt_1 0 pwl(0 1.2 {release} 1.2 {release_edge} {hi})
vcnt0 cnt_0 0 pwl(0 1.2 {release} 1.2 {release_edge} {lo})
vbyp1 byp_1 0 pwl(0 0 {restart} 0 {restart_edge} {byp_1})
vbyp2 byp_2 0 pwl(0 0 {restart} 0 {restart_edge} {byp_2})
vbyp3 byp_3 0 pwl(0 0 {glitch_at} 0 {glitch_top} {glitch} {glitch_end} 0 {restart} 0 {restart_edge} {byp_3})

* Stages and the gate nodes that the deck precharges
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
rholdb hold_b vdd 1meg
Xm vout vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends charge_pump
