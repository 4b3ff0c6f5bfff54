* Test input: the Hdl21 stage of netlist_stage_sky130.json cut before its .ends
.SUBCKT pump_stage
+ in out phi1 phi2 vss 
* No parameters

xMN1
+ a b in in 
+ sky130_fd_pr__nfet_01v8
+ w='1.5' l='0.15' nf='2' ad='0.2175' as='0.435' pd='2.08' ps='4.16' 

xMN2
+ b a in in 
+ sky130_fd_pr__nfet_01v8
+ w='1.5' l='0.15' nf='2' ad='0.2175' as='0.435' pd='2.08' ps='4.16' 

xMP1
+ a b out out 
+ sky130_fd_pr__pfet_01v8
+ w='3' l='0.25' ad='0.87' as='0.87' pd='6.58' ps='6.58' 

xMP2
+ b a out out 
+ sky130_fd_pr__pfet_01v8
+ w='3' l='0.25' ad='0.87' as='0.87' pd='6.58' ps='6.58' 

xC1
+ a phi1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='25' l='25' mf='3' m='3' 

xC2
+ b phi2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='25' l='25' mf='3' m='3' 

