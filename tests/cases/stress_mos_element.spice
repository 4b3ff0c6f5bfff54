* Hand-made charge_pump with a MOS written as an M element, whose terminals the check does not resolve
.subckt charge_pump vdd vss clk n1 n0 dis vout
Xm1 vout clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
M1 vout clk vss vss nfet_stand_in w=1u l=0.15u
.ends charge_pump
