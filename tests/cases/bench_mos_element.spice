* Hand-made charge_pump with a MOS element line, which names no kit device
.subckt charge_pump vdd vss clk n1 n0 dis vout
M1 vout clk vss vss nch w=1u l=0.15u
.ends charge_pump
