* Hand-made charge_pump whose stage cell is in bench_split_stage.spice, as the pump's stage comes from its own netlist
.subckt charge_pump vdd vss clk n1 n0 dis vout
XS4 vdd vout clk vss bench_split_stage
.ends charge_pump
