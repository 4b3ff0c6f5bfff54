* Hand-made charge_pump with an instance of a model that is neither a cell here nor a SKY130 device
.subckt charge_pump vdd vss clk n1 n0 dis vout
Xm1 vout vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xq1 vout clk vss vss mystery_fet w=1 l=0.15
.ends charge_pump
