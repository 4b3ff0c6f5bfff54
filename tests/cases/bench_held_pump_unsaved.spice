* Hand-made charge_pump for the held bench whose run and done reach no MOS or MIM, so that the saved nodes leave them
* out: run sits at VDD and done at 0 V, a pump that is not held and a detector that never reports it discharged.
.subckt charge_pump vdd vss clk n1 n0 dis vout
* Count latch and decoder at the count, bypass enables low at N=4
blat1 lat_1 0 v=v(n1)
blat0 lat_0 0 v=v(n0)
bcnt1 cnt_1 0 v=v(n1)
bcnt0 cnt_0 0 v=v(n0)
bbyp1 byp_1 0 v=v(vdd) - v(n1) * v(n0) / v(vdd)
bbyp2 byp_2 0 v=v(vdd) - v(n1)
bbyp3 byp_3 0 v=(v(vdd) - v(n1)) * (v(vdd) - v(n0)) / v(vdd)

* Hold latch set by dis, run and done stuck
bhold hold 0 v=v(dis)
bholdb hold_b 0 v=v(vdd) - v(dis)
brun run 0 v=v(vdd)
bdone done 0 v=0

* Taps at VDD through their resistors
rout1 out_1 vdd 1meg
rout2 out_2 vdd 1meg
rout3 out_3 vdd 1meg
rvout vout vdd 100k

Xmout vout vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends charge_pump
