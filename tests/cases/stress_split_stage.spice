* Stage cell of stress_split_pump.spice, written as the Hdl21 generators write it
.SUBCKT stress_split_stage
+ in out phi vss
* No parameters

xMN1
+ a phi in in
+ sky130_fd_pr__nfet_01v8
+ w='1.4' l='0.39'

xC1
+ a phi
+ sky130_fd_pr__cap_mim_m3_1
+ w='20' l='20' mf='7' m='7'

.ENDS
