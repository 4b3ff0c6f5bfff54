kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_low"
process = "ss"
vdd = 1.08
temp = 27

[[spec]]
name = "vout_n1"
figure = "n1.vout"
min = 1.9
unit = "V"
about = "output with one stage, 1 uA load, 100 pF"
