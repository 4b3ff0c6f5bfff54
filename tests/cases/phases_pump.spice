* Hand-made charge_pump for the phases deck tests. Each plate is a pulse with 1 ns linear edges that repeats every
* plate_period, whose levels, start and width the test sets with .param, and the first count latch node follows n1
* times latch_level.
.subckt phases_stage in out pa pb
ra a in 1meg
rb b out 1meg
rpa pa 0 1meg
rpb pb 0 1meg
.ends

.subckt phases_plate plate vss initial=0 pulsed=1.2 start=0 width=0.5u period={plate_period}
vplate plate vss pulse({initial} {pulsed} {start} 1n 1n {width} {period})
.ends

.subckt charge_pump vdd vss clk n1 n0 dis vout
* Count latch, decoder and hold
blat1 lat_1 0 v=latch_level * v(n1)
blat0 lat_0 0 v=v(n0)
bcnt1 cnt_1 0 v=v(n1)
bcnt0 cnt_0 0 v=v(n0)
bbyp1 byp_1 0 v=v(vdd) - v(n1) * v(n0) / v(vdd)
bbyp2 byp_2 0 v=v(vdd) - v(n1)
bbyp3 byp_3 0 v=(v(vdd) - v(n1)) * (v(vdd) - v(n0)) / v(vdd)
rhold hold vss 1meg
rholdb hold_b vdd 1meg

* Output
rout vout vdd 1meg

* Plates, a low and b high at the start
xpa1 pa_1 vss phases_plate initial={a1_initial} pulsed={a1_pulsed} start={a1_start} width={a1_width}
xpb1 pb_1 vss phases_plate initial={b1_initial} pulsed={b1_pulsed} start={b1_start} width={b1_width}
xpa2 pa_2 vss phases_plate initial={a2_initial} pulsed={a2_pulsed} start={a2_start} width={a2_width}
xpb2 pb_2 vss phases_plate initial={b2_initial} pulsed={b2_pulsed} start={b2_start} width={b2_width}
xpa3 pa_3 vss phases_plate initial={a3_initial} pulsed={a3_pulsed} start={a3_start} width={a3_width}
xpb3 pb_3 vss phases_plate initial={b3_initial} pulsed={b3_pulsed} start={b3_start} width={b3_width}
xpa4 pa_4 vss phases_plate initial={a4_initial} pulsed={a4_pulsed} start={a4_start} width={a4_width}
xpb4 pb_4 vss phases_plate initial={b4_initial} pulsed={b4_pulsed} start={b4_start} width={b4_width}

* Stages, taps, bypass and discharge gates
rout1 out_1 vdd 1meg
rout2 out_2 vdd 1meg
rout3 out_3 vdd 1meg
xs1 vdd out_1 pa_1 pb_1 phases_stage
xs2 out_1 out_2 pa_2 pb_2 phases_stage
xs3 out_2 out_3 pa_3 pb_3 phases_stage
xs4 out_3 vout pa_4 pb_4 phases_stage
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
.ends charge_pump
