# Infeasible case: vout_n4 at 30 V, out of reach of four stages at 1.2 V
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

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "vout_n4"
figure = "n4.vout"
min = 30
unit = "V"
about = "output with four stages, 1 uA load, 100 pF"

[[spec]]
name = "vout_n1"
figure = "n1.vout"
min = 1.9
unit = "V"
about = "output with one stage, 1 uA load, 100 pF"

[[spec]]
name = "efficiency_n4"
figure = "n4.efficiency"
min = 40
unit = "%"
about = "load power over supply power with four stages, 1 uA load, clock generation and drivers included"

[[spec]]
name = "rise_time"
figure = "startup.rise_us"
min = 0
max = 200
unit = "us"
about = "clock start to 90% of the settled output, four stages, 1 uA load, 100 pF, every node at 0 V at the start"

[[spec]]
name = "ripple_n4"
figure = "n4.ripple_mv"
min = 0
max = 50
unit = "mV"
about = "peak-to-peak output ripple with four stages, 1 uA load, 100 pF"

[[spec]]
name = "ripple_n1"
figure = "n1.ripple_mv"
min = 0
max = 50
unit = "mV"
about = "peak-to-peak output ripple with one stage, 1 uA load, 100 pF"

[[spec]]
name = "leakage_n4"
figure = "idle.ivdd_n4_na"
max = 10
unit = "nA"
about = "supply current with the clock stopped, four stages selected, no load"
at = {temp = [27]}

[[spec]]
name = "leakage_n1"
figure = "idle.ivdd_n1_na"
max = 10
unit = "nA"
about = "supply current with the clock stopped, one stage selected, no load"
at = {temp = [27]}

[[spec]]
name = "area"
figure = "charge_pump.area_um2"
max = 40000
unit = "um2"
stretch = true
about = "pump area, 0.04 mm2"

[[spec]]
name = "nonoverlap_mc"
figure = "phases.gap_ns"
min = 1
unit = "ns"
samples = 40
about = "shortest gap between one phase falling below 10% and the other rising above 10% of VDD at the pumping capacitors"
