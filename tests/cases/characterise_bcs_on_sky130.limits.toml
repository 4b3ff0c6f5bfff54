kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "vout_n1"
figure = "n1.vout"
min = 1.9
unit = "V"
about = "output with one stage, 1 uA load, 100 pF"
