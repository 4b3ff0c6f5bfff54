* Hand-made charge_pump whose stage cell is in stress_split_stage.spice
.subckt charge_pump vdd vss clk n1 n0 dis vout
XS4 vdd vout clk vss stress_split_stage
.ends charge_pump
