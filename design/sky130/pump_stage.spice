* Generated from design/sky130/pump_stage.json by taylift netlist with hdl21 7.0.0 and sky130-hdl21 7.0.0; do not edit, change the JSON and run it again.
.SUBCKT pump_stage
+ in out phi1 phi2 vss 
* No parameters

xMN1
+ a b in in 
+ sky130_fd_pr__nfet_01v8
+ w='1.4' l='0.39' ad='0.406' as='0.406' pd='3.38' ps='3.38' 

xMN2
+ b a in in 
+ sky130_fd_pr__nfet_01v8
+ w='1.4' l='0.39' ad='0.406' as='0.406' pd='3.38' ps='3.38' 

xMP1
+ a b out out 
+ sky130_fd_pr__pfet_01v8
+ w='1.8' l='0.19' ad='0.522' as='0.522' pd='4.18' ps='4.18' 

xMP2
+ b a out out 
+ sky130_fd_pr__pfet_01v8
+ w='1.8' l='0.19' ad='0.522' as='0.522' pd='4.18' ps='4.18' 

xC1
+ a phi1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='20' l='20' mf='7' m='7' 

xC2
+ b phi2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='20' l='20' mf='7' m='7' 

.ENDS

