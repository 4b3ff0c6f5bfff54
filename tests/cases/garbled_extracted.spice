* Flat stage as signoff extract writes it
.subckt pump_stage in out phi1 phi2 vss
X0 a b in in sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 b a in in sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 a b out out sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 b a out out sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 a phi1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4
X5 b__n2 phi2 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 m=4
Rw0 b b__n2 0.5
Cw0 a vss 100f
Cw1 vss b__n2 2.5e-13
Cw2 a b 10q!
Cw3 out vss 40f
Cw4 phi1 vss 300f
Cw5 ab vss 7f
Cw6 in
+ a 5f
Rtie0 vss vss 1m
.ends pump_stage
.subckt other a b
Cw0 a b 1p
.ends other
