* Hand-made charge_pump with two devices past the 1.95 V rating, the larger (2.6 V) first
.subckt charge_pump vdd vss clk n1 n0 dis vout
vone one 0 pwl(0 0 1u 2.6 2u 0)
vtwo two 0 pwl(0 0 1.5u 2.2 2u 0)
Xfirst one vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsecond two vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends charge_pump
