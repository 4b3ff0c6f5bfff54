* Hand-made two-stage charge_pump for the overstress check's flattening, each stage two MOS and a MIM
.subckt stress_stage in out phi vss
XMN1 a phi in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP1 a in out out sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC1 a phi sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
.ends stress_stage

.subckt charge_pump vdd vss clk n1 n0 dis vout
XS1 vdd mid clk vss stress_stage
XS2 mid vout clk gnd stress_stage
Rload vout 0 1meg
.ends charge_pump
