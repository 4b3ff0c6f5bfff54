* Hand-made charge_pump with a device that is neither a cell nor a sky130 device
.subckt charge_pump vdd vss clk n1 n0 dis vout
Xm1 vout clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xq1 vout clk vss vss mystery_fet w=1 l=0.15
.ends charge_pump
