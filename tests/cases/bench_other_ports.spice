* Hand-made charge_pump with its ports in another order than the decks instantiate
.subckt charge_pump vdd vss clk n0 n1 dis vout
Xm1 vout clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends charge_pump
