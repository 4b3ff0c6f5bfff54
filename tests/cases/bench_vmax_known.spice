* Hand-made charge_pump in which xdut.xa.xm1 alone sees 2.5 V, from drain (xdut.high) to source (vss)
.subckt bench_pair top mid low
Xm1 top mid low low sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt charge_pump vdd vss clk n1 n0 dis vout
vhigh high 0 pwl(0 0 1u 2.5 2u 0)
vmid mid 0 dc 1
xa high mid vss bench_pair
Xm2 mid high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xm3 vout clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
.ends charge_pump
