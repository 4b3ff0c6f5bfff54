* Generated from design/sky130/charge_pump.json by taylift netlist with hdl21 7.0.0 and sky130-hdl21 7.0.0; do not edit, change the JSON and run it again.
.SUBCKT pump_chain_n1
+ vin vout phi1 phi2 vss 
* No parameters

xs1
+ vin vout phi1 phi2 vss 
+ pump_stage
* No parameters


.ENDS

.SUBCKT pump_chain_n2
+ vin vout phi1 phi2 vss 
* No parameters

xs1
+ vin out_1 phi1 phi2 vss 
+ pump_stage
* No parameters


xs2
+ out_1 vout phi1 phi2 vss 
+ pump_stage
* No parameters


.ENDS

.SUBCKT pump_chain_n3
+ vin vout phi1 phi2 vss 
* No parameters

xs1
+ vin out_1 phi1 phi2 vss 
+ pump_stage
* No parameters


xs2
+ out_1 out_2 phi1 phi2 vss 
+ pump_stage
* No parameters


xs3
+ out_2 vout phi1 phi2 vss 
+ pump_stage
* No parameters


.ENDS

.SUBCKT pump_chain_n4
+ vin vout phi1 phi2 vss 
* No parameters

xs1
+ vin out_1 phi1 phi2 vss 
+ pump_stage
* No parameters


xs2
+ out_1 out_2 phi1 phi2 vss 
+ pump_stage
* No parameters


xs3
+ out_2 out_3 phi1 phi2 vss 
+ pump_stage
* No parameters


xs4
+ out_3 vout phi1 phi2 vss 
+ pump_stage
* No parameters


.ENDS

