* Stand-ins for the SKY130 devices in the bench deck tests, which run without the kit's models: a capacitor across
* each MOS, which draws no DC current, and one for the MIM
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
cds d s 1f
cgb g b 1f
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15
cds d s 1f
cgb g b 1f
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1 m=1
c1 c0 c1 1p
.ends
