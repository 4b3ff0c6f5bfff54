kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "vout_n4"
figure = "n4.vout"
min = 3.8
unit = "V"
statistic = "mean"
