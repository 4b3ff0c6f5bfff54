* Generated from design/sky130/charge_pump.json by taylift netlist with hdl21 7.0.0 and sky130-hdl21 7.0.0; do not edit, change the JSON and run it again.
.SUBCKT cp_inv
+ a y vdd vss 
* No parameters

xMP
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMN
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

.ENDS

.SUBCKT cp_nand2
+ a b y vdd vss 
* No parameters

xMPA
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMPB
+ y b vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMNA
+ y a x vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.84' l='0.15' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMNB
+ x b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.84' l='0.15' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

.ENDS

.SUBCKT cp_nor2
+ a b y vdd vss 
* No parameters

xMPA
+ x a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1.68' l='0.25' ad='0.4872' as='0.4872' pd='3.94' ps='3.94' 

xMPB
+ y b x vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1.68' l='0.25' ad='0.4872' as='0.4872' pd='3.94' ps='3.94' 

xMNA
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMNB
+ y b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

.ENDS

.SUBCKT cp_delay_inv
+ a y vdd vss 
* No parameters

xMP
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='0.7' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMN
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.7' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

.ENDS

.SUBCKT cp_gate_nand2
+ a b y vdd vss 
* No parameters

xMPA
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1.68' l='0.25' ad='0.4872' as='0.4872' pd='3.94' ps='3.94' 

xMPB
+ y b vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1.68' l='0.25' ad='0.4872' as='0.4872' pd='3.94' ps='3.94' 

xMNA
+ y a x vss 
+ sky130_fd_pr__nfet_01v8
+ w='1.68' l='0.15' ad='0.4872' as='0.4872' pd='3.94' ps='3.94' 

xMNB
+ x b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='1.68' l='0.15' ad='0.4872' as='0.4872' pd='3.94' ps='3.94' 

.ENDS

.SUBCKT cp_gate_nor2
+ a b y vdd vss 
* No parameters

xMPA
+ x a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='3.36' l='0.25' ad='0.9744' as='0.9744' pd='7.3' ps='7.3' 

xMPB
+ y b x vdd 
+ sky130_fd_pr__pfet_01v8
+ w='3.36' l='0.25' ad='0.9744' as='0.9744' pd='7.3' ps='7.3' 

xMNA
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.84' l='0.15' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMNB
+ y b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.84' l='0.15' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

.ENDS

.SUBCKT cp_buffer
+ a y vdd vss 
* No parameters

xMP1
+ x a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMN1
+ x a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMP2
+ y x vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='2.5' l='0.25' ad='0.725' as='0.725' pd='5.58' ps='5.58' 

xMN2
+ y x vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

.ENDS

.SUBCKT cp_slow_buffer
+ a y vdd vss 
* No parameters

xMP1
+ x a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMN1
+ x a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMP2
+ y x vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMN2
+ y x vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.5' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

.ENDS

.SUBCKT cp_driver
+ a y vdd vss 
* No parameters

xMP1
+ x1 a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1.8' l='0.25' ad='0.522' as='0.522' pd='4.18' ps='4.18' 

xMN1
+ x1 a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.6' l='0.15' ad='0.174' as='0.174' pd='1.78' ps='1.78' 

xMP2
+ y x1 vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='10.8' l='0.25' ad='3.132' as='3.132' pd='22.18' ps='22.18' 

xMN2
+ y x1 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='3.6' l='0.15' ad='1.044' as='1.044' pd='7.78' ps='7.78' 

.ENDS

.SUBCKT cp_bypass_stage
+ in out phi1 phi2 g h vss 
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

xMH
+ h b a out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='0.25' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMD
+ b h out out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xME
+ in h a out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMB
+ in g out out 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.25' ad='0.58' as='0.58' pd='4.58' ps='4.58' 

xMR1
+ g b a out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='0.25' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMR2
+ g a b out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='0.25' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

.ENDS

.SUBCKT cp_top_stage
+ in out phi1 phi2 h vss 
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

xMH
+ h b a out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='0.25' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMD
+ b h out out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xME
+ in h a out 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

.ENDS

.SUBCKT charge_pump
+ vdd vss clk n1 n0 dis vout 
* No parameters

xCG
+ clk run clk_n vdd vss 
+ cp_nand2
* No parameters


xCI
+ clk_n clk_i vdd vss 
+ cp_inv
* No parameters


xNA
+ clk_i ph2_nd ph1_n vdd vss 
+ cp_nand2
* No parameters


xNB
+ clk_n ph1_nd ph2_n vdd vss 
+ cp_nand2
* No parameters


xD11
+ ph1_n ph1_d1 vdd vss 
+ cp_delay_inv
* No parameters


xD12
+ ph1_d1 ph1_nd vdd vss 
+ cp_delay_inv
* No parameters


xB1
+ ph1_n ph1_nb vdd vss 
+ cp_buffer
* No parameters


xD21
+ ph2_n ph2_d1 vdd vss 
+ cp_delay_inv
* No parameters


xD22
+ ph2_d1 ph2_nd vdd vss 
+ cp_delay_inv
* No parameters


xB2
+ ph2_n ph2_nb vdd vss 
+ cp_buffer
* No parameters


xDI
+ dis dis_b vdd vss 
+ cp_inv
* No parameters


xON
+ dis_b run open vdd vss 
+ cp_nor2
* No parameters


xOI
+ open open_b vdd vss 
+ cp_inv
* No parameters


xMTN1
+ lat_1 open n1 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMTP1
+ lat_1 open_b n1 vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xL1A
+ lat_1 latb_1 vdd vss 
+ cp_inv
* No parameters


xL1B
+ latb_1 cnt_1 vdd vss 
+ cp_inv
* No parameters


xMFP1A
+ fbp_1 open vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMFP1B
+ lat_1 latb_1 fbp_1 vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMFN1B
+ lat_1 latb_1 fbn_1 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMFN1A
+ fbn_1 open_b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMTN0
+ lat_0 open n0 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMTP0
+ lat_0 open_b n0 vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xL0A
+ lat_0 latb_0 vdd vss 
+ cp_inv
* No parameters


xL0B
+ latb_0 cnt_0 vdd vss 
+ cp_inv
* No parameters


xMFP0A
+ fbp_0 open vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMFP0B
+ lat_0 latb_0 fbp_0 vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMFN0B
+ lat_0 latb_0 fbn_0 vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMFN0A
+ fbn_0 open_b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xDN
+ done_raw done_b vdd vss 
+ cp_inv
* No parameters


xDL
+ done_b done vdd vss 
+ cp_inv
* No parameters


xRN
+ dis_b done clear_b vdd vss 
+ cp_nand2
* No parameters


xRI
+ clear_b clear vdd vss 
+ cp_inv
* No parameters


xH1
+ dis hold hold_b vdd vss 
+ cp_nor2
* No parameters


xH2
+ clear hold_b hold vdd vss 
+ cp_nor2
* No parameters


xHR
+ hold late run vdd vss 
+ cp_nor2
* No parameters


xC1
+ cnt_1 cnt_0 sel_1 vdd vss 
+ cp_nand2
* No parameters


xC2
+ cnt_1 sel_2 vdd vss 
+ cp_inv
* No parameters


xC3
+ cnt_1 cnt_0 sel_3 vdd vss 
+ cp_nor2
* No parameters


xE1
+ sel_1 run bypb_1 vdd vss 
+ cp_nand2
* No parameters


xY1
+ bypb_1 byp_1 vdd vss 
+ cp_inv
* No parameters


xK1
+ run bypb_1 stopx_1 vdd vss 
+ cp_nand2
* No parameters


xR1
+ stopx_1 run_1 vdd vss 
+ cp_inv
* No parameters


xT1
+ run_1 stop_1 vdd vss 
+ cp_inv
* No parameters


xE2
+ sel_2 run bypb_2 vdd vss 
+ cp_nand2
* No parameters


xY2
+ bypb_2 byp_2 vdd vss 
+ cp_inv
* No parameters


xK2
+ run bypb_2 stopx_2 vdd vss 
+ cp_nand2
* No parameters


xR2
+ stopx_2 run_2 vdd vss 
+ cp_inv
* No parameters


xT2
+ run_2 stop_2 vdd vss 
+ cp_inv
* No parameters


xE3
+ sel_3 run bypb_3 vdd vss 
+ cp_nand2
* No parameters


xY3
+ bypb_3 byp_3 vdd vss 
+ cp_inv
* No parameters


xK3
+ run bypb_3 stopx_3 vdd vss 
+ cp_nand2
* No parameters


xR3
+ stopx_3 run_3 vdd vss 
+ cp_inv
* No parameters


xT3
+ run_3 stop_3 vdd vss 
+ cp_inv
* No parameters


xR4
+ run run_4 vdd vss 
+ cp_buffer
* No parameters


xT4
+ run_4 stop_4 vdd vss 
+ cp_inv
* No parameters


xGA1
+ ph1_nb stop_1 ga_1 vdd vss 
+ cp_gate_nor2
* No parameters


xGB1
+ ph2_nb run_1 gb_1 vdd vss 
+ cp_gate_nand2
* No parameters


xPA1
+ ga_1 pa_1 vdd vss 
+ cp_driver
* No parameters


xPB1
+ gb_1 pb_1 vdd vss 
+ cp_driver
* No parameters


xGA2
+ ph1_nb stop_2 ga_2 vdd vss 
+ cp_gate_nor2
* No parameters


xGB2
+ ph2_nb run_2 gb_2 vdd vss 
+ cp_gate_nand2
* No parameters


xPA2
+ ga_2 pa_2 vdd vss 
+ cp_driver
* No parameters


xPB2
+ gb_2 pb_2 vdd vss 
+ cp_driver
* No parameters


xGA3
+ ph1_nb stop_3 ga_3 vdd vss 
+ cp_gate_nor2
* No parameters


xGB3
+ ph2_nb run_3 gb_3 vdd vss 
+ cp_gate_nand2
* No parameters


xPA3
+ ga_3 pa_3 vdd vss 
+ cp_driver
* No parameters


xPB3
+ gb_3 pb_3 vdd vss 
+ cp_driver
* No parameters


xGA4
+ ph1_nb stop_4 ga_4 vdd vss 
+ cp_gate_nor2
* No parameters


xGB4
+ ph2_nb run_4 gb_4 vdd vss 
+ cp_gate_nand2
* No parameters


xPA4
+ ga_4 pa_4 vdd vss 
+ cp_driver
* No parameters


xPB4
+ gb_4 pb_4 vdd vss 
+ cp_driver
* No parameters


xS1
+ vdd out_1 pa_1 pb_1 g_1 h_1 vss 
+ cp_bypass_stage
* No parameters


xS2
+ out_1 out_2 pa_2 pb_2 g_2 h_2 vss 
+ cp_bypass_stage
* No parameters


xS3
+ out_2 out_3 pa_3 pb_3 g_3 h_3 vss 
+ cp_bypass_stage
* No parameters


xS4
+ out_3 vout pa_4 pb_4 h_4 vss 
+ cp_top_stage
* No parameters


xMPS10
+ g_1 out_1 ps1_0 ps1_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS11
+ ps1_0 vdd ps1_1 ps1_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS12
+ ps1_1 byp_1 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS20
+ g_2 out_2 ps2_0 ps2_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS21
+ ps2_0 out_1 ps2_1 ps2_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS22
+ ps2_1 vdd ps2_2 ps2_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS23
+ ps2_2 byp_2 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS30
+ g_3 out_3 ps3_0 ps3_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS31
+ ps3_0 out_2 ps3_1 ps3_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS32
+ ps3_1 out_1 ps3_2 ps3_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS33
+ ps3_2 vdd ps3_3 ps3_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPS34
+ ps3_3 byp_3 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xEN
+ hold dch vdd vss 
+ cp_slow_buffer
* No parameters


xEL
+ dch late vdd vss 
+ cp_slow_buffer
* No parameters


xMQ1
+ vdd h_1 out_1 out_1 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.5' ad='0.58' as='0.58' pd='4.58' ps='4.58' 

xMQ1A
+ out_1 out_1 c_1 c_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ1B
+ c_1 c_1 h_1 h_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS10
+ h_1 out_1 hs1_0 hs1_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS11
+ hs1_0 vdd hs1_1 hs1_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS12
+ hs1_1 dch vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ1R
+ hs1_1 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMQ2
+ out_1 h_2 out_2 out_2 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.5' ad='0.58' as='0.58' pd='4.58' ps='4.58' 

xMQ2A
+ out_2 out_2 c_2 c_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ2B
+ c_2 c_2 h_2 h_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS20
+ h_2 out_2 hs2_0 hs2_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS21
+ hs2_0 out_1 hs2_1 hs2_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS22
+ hs2_1 vdd hs2_2 hs2_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS23
+ hs2_2 dch vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ2R
+ hs2_2 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMQ3
+ out_2 h_3 out_3 out_3 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.5' ad='0.58' as='0.58' pd='4.58' ps='4.58' 

xMQ3A
+ out_3 out_3 c_3 c_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ3B
+ c_3 c_3 h_3 h_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS30
+ h_3 out_3 hs3_0 hs3_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS31
+ hs3_0 out_2 hs3_1 hs3_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS32
+ hs3_1 out_1 hs3_2 hs3_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS33
+ hs3_2 vdd hs3_3 hs3_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS34
+ hs3_3 dch vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ3R
+ hs3_3 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMQ4
+ out_3 h_4 vout vout 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.5' ad='0.58' as='0.58' pd='4.58' ps='4.58' 

xMQ4A
+ vout vout c_4 c_4 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ4B
+ c_4 c_4 h_4 h_4 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS40
+ h_4 vout hs4_0 hs4_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS41
+ hs4_0 out_3 hs4_1 hs4_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS42
+ hs4_1 out_2 hs4_2 hs4_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS43
+ hs4_2 out_1 hs4_3 hs4_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS44
+ hs4_3 vdd hs4_4 hs4_4 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMHS45
+ hs4_4 dch vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMQ4R
+ hs4_4 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xENB
+ dch dch_b vdd vss 
+ cp_inv
* No parameters


xMVD
+ vref vref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='2.52' l='0.5' ad='0.7308' as='0.7308' pd='5.62' ps='5.62' 

xMVS
+ vref dch vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='8' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPR
+ rr vref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='2.52' l='0.5' ad='0.7308' as='0.7308' pd='5.62' ps='5.62' 

xMKR
+ rr rr vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMRR0
+ rr vdd rr_0 rr_0 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRR1
+ rr_0 dch sense_r sense_r 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMSR
+ sense_r sense_r vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMSL
+ pref sense_r vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMLD
+ pref pref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='0.5' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMG1A
+ out_1 out_1 e_1 e_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMG1B
+ e_1 e_1 gd_1 gd_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS10
+ gd_1 out_1 gs1_0 gs1_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS10C
+ gs1_0 gs1_0 out_1 out_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS11
+ gs1_0 vdd gs1_1 gs1_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS11C
+ gs1_1 gs1_1 vdd vdd 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS12
+ gs1_1 vdd vref vref 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPD1
+ r_1 gd_1 out_1 out_1 
+ sky130_fd_pr__pfet_01v8
+ w='2.52' l='0.5' ad='0.7308' as='0.7308' pd='5.62' ps='5.62' 

xMKD1
+ r_1 r_1 out_1 out_1 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMRS10
+ r_1 out_1 rs1_0 rs1_0 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS11
+ rs1_0 vdd rs1_1 rs1_1 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS12
+ rs1_1 dch sense_1 sense_1 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMSD1
+ sense_1 sense_1 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMSM1
+ done_1 sense_1 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMLM1
+ done_1 pref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='3' l='0.5' ad='0.87' as='0.87' pd='6.58' ps='6.58' 

xMLK1
+ done_1 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMG2A
+ out_2 out_2 e_2 e_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMG2B
+ e_2 e_2 gd_2 gd_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS20
+ gd_2 out_2 gs2_0 gs2_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS20C
+ gs2_0 gs2_0 out_2 out_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS21
+ gs2_0 out_1 gs2_1 gs2_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS21C
+ gs2_1 gs2_1 out_1 out_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS22
+ gs2_1 vdd gs2_2 gs2_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS22C
+ gs2_2 gs2_2 vdd vdd 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS23
+ gs2_2 vdd vref vref 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPD2
+ r_2 gd_2 out_2 out_2 
+ sky130_fd_pr__pfet_01v8
+ w='2.52' l='0.5' ad='0.7308' as='0.7308' pd='5.62' ps='5.62' 

xMKD2
+ r_2 r_2 out_2 out_2 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMRS20
+ r_2 out_2 rs2_0 rs2_0 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS21
+ rs2_0 out_1 rs2_1 rs2_1 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS22
+ rs2_1 vdd rs2_2 rs2_2 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS23
+ rs2_2 dch sense_2 sense_2 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMSD2
+ sense_2 sense_2 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMSM2
+ done_2 sense_2 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMLM2
+ done_2 pref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='3' l='0.5' ad='0.87' as='0.87' pd='6.58' ps='6.58' 

xMLK2
+ done_2 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMG3A
+ out_3 out_3 e_3 e_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMG3B
+ e_3 e_3 gd_3 gd_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS30
+ gd_3 out_3 gs3_0 gs3_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS30C
+ gs3_0 gs3_0 out_3 out_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS31
+ gs3_0 out_2 gs3_1 gs3_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS31C
+ gs3_1 gs3_1 out_2 out_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS32
+ gs3_1 out_1 gs3_2 gs3_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS32C
+ gs3_2 gs3_2 out_1 out_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS33
+ gs3_2 vdd gs3_3 gs3_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS33C
+ gs3_3 gs3_3 vdd vdd 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS34
+ gs3_3 vdd vref vref 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPD3
+ r_3 gd_3 out_3 out_3 
+ sky130_fd_pr__pfet_01v8
+ w='2.52' l='0.5' ad='0.7308' as='0.7308' pd='5.62' ps='5.62' 

xMKD3
+ r_3 r_3 out_3 out_3 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMRS30
+ r_3 out_3 rs3_0 rs3_0 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS31
+ rs3_0 out_2 rs3_1 rs3_1 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS32
+ rs3_1 out_1 rs3_2 rs3_2 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS33
+ rs3_2 vdd rs3_3 rs3_3 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS34
+ rs3_3 dch sense_3 sense_3 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMSD3
+ sense_3 sense_3 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMSM3
+ done_3 sense_3 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMLM3
+ done_3 pref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='3' l='0.5' ad='0.87' as='0.87' pd='6.58' ps='6.58' 

xMLK3
+ done_3 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xMG4A
+ vout vout e_4 e_4 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMG4B
+ e_4 e_4 gd_4 gd_4 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS40
+ gd_4 vout gs4_0 gs4_0 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS40C
+ gs4_0 gs4_0 vout vout 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS41
+ gs4_0 out_3 gs4_1 gs4_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS41C
+ gs4_1 gs4_1 out_3 out_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS42
+ gs4_1 out_2 gs4_2 gs4_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS42C
+ gs4_2 gs4_2 out_2 out_2 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS43
+ gs4_2 out_1 gs4_3 gs4_3 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS43C
+ gs4_3 gs4_3 out_1 out_1 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS44
+ gs4_3 vdd gs4_4 gs4_4 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS44C
+ gs4_4 gs4_4 vdd vdd 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMGS45
+ gs4_4 vdd vref vref 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='4' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMPD4
+ r_4 gd_4 vout vout 
+ sky130_fd_pr__pfet_01v8
+ w='2.52' l='0.5' ad='0.7308' as='0.7308' pd='5.62' ps='5.62' 

xMKD4
+ r_4 r_4 vout vout 
+ sky130_fd_pr__pfet_01v8
+ w='0.42' l='1' ad='0.1218' as='0.1218' pd='1.42' ps='1.42' 

xMRS40
+ r_4 vout rs4_0 rs4_0 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS41
+ rs4_0 out_3 rs4_1 rs4_1 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS42
+ rs4_1 out_2 rs4_2 rs4_2 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS43
+ rs4_2 out_1 rs4_3 rs4_3 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS44
+ rs4_3 vdd rs4_4 rs4_4 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMRS45
+ rs4_4 dch sense_4 sense_4 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' ad='0.29' as='0.29' pd='2.58' ps='2.58' 

xMSD4
+ sense_4 sense_4 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMSM4
+ done_4 sense_4 vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='4' l='1' ad='1.16' as='1.16' pd='8.58' ps='8.58' 

xMLM4
+ done_4 pref vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='3' l='0.5' ad='0.87' as='0.87' pd='6.58' ps='6.58' 

xMLK4
+ done_4 dch vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.25' ad='0.2436' as='0.2436' pd='2.26' ps='2.26' 

xDA
+ done_1 done_2 done_12 vdd vss 
+ cp_nand2
* No parameters


xDB
+ done_3 done_4 done_34 vdd vss 
+ cp_nand2
* No parameters


xDC
+ done_12 done_34 done_raw vdd vss 
+ cp_nor2
* No parameters


.ENDS

