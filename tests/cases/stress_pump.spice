* Hand-made charge_pump for the overstress check: two MOS on distinct nodes and one MIM from vout to vss
.subckt charge_pump vdd vss clk n1 n0 dis vout
Xfirst a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsecond a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
Rload vout 0 1meg
.ends charge_pump
