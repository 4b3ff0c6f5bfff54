* Hand-made charge_pump whose stage cell is in no netlist
.subckt charge_pump vdd vss clk n1 n0 dis vout
Xm1 vout clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XS1 vdd vout clk vss stress_absent_stage
.ends charge_pump
