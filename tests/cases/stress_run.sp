* run at tt, 1.2 V, 27 C, as signoff writes it: models, the cells, then the deck
.include /nowhere/models_fet.spice
.lib /nowhere/sky130.lib.spice tt
.option seed=1
.param vdd=1.2
.include cells.spice
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)
vdis dis 0 dc 0
vn1 n1 0 dc {vdd}
vn0 n0 0 dc {vdd}
cload vout 0 100p
Xdut VDD vss clk n1 n0 dis
+ vout charge_pump
xstand_in vout 0 stand_in_load
.subckt stress_spare a b c d e f g
xinner a b c d e f g charge_pump
.ends stress_spare
.control
set num_threads=1
tran 10n 10u
write stress.raw
.endc
.param signoff_spare0=0
.end
