* Generated from design/sg13g2/charge_pump.json by taylift netlist with hdl21 7.0.0 and ihp-hdl21 7.0.0; do not edit, change the JSON and run it again.
.SUBCKT pump_stage
+ in out phi1 phi2 vss 
* No parameters

xMN1
+ a b in in 
+ sg13_lv_nmos
+ w='0.85u' l='0.29u' 

xMN2
+ b a in in 
+ sg13_lv_nmos
+ w='0.85u' l='0.29u' 

xMP1
+ a b out out 
+ sg13_lv_pmos
+ w='1u' l='0.31u' 

xMP2
+ b a out out 
+ sg13_lv_pmos
+ w='1u' l='0.31u' 

xC1
+ a phi1 
+ cap_cmim
+ w='21.3u' l='21.3u' m='5' 

xC2
+ b phi2 
+ cap_cmim
+ w='21.3u' l='21.3u' m='5' 

.ENDS

