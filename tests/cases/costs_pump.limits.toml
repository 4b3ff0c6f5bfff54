kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "vout"
figure = "pump.vout"
min = 1.9
unit = "V"

[[spec]]
name = "leakage"
figure = "idle.ivdd_na"
max = 10
unit = "nA"
at = {temp = [27]}

[[spec]]
name = "gap_mc"
figure = "phases.gap_ns"
min = 1
unit = "ns"
samples = 2
