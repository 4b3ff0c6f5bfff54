* Generated from design/sky130/pump_stage.json by taylift netlist; do not edit, change the JSON and run it again.
.subckt pump_stage in out phi1 phi2 vss
XMN1 a b in in sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMN2 b a in in sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP1 a b out out sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMP2 b a out out sky130_fd_pr__pfet_01v8 w=2 l=0.15
XC1 a phi1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4
XC2 b phi2 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4
.ends pump_stage
