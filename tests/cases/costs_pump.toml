include = "signoff/costs_pump.limits.toml"

[library]
cells = ["charge_pump"]

[[cell]]
name = "charge_pump"
layout = ""
schematic = "charge_pump.spice"
ports = "vdd vss clk vout"

[[bench]]
name = "model"
command = "python3 model.py"
cell = "charge_pump"

[[bench]]
name = "pump"
deck = "pump.sp"
post = "taylift stress --kit sky130 --cell charge_pump"

[[bench]]
name = "idle"
deck = "idle.sp"

[[bench]]
name = "phases"
deck = "phases.sp"

[[spec]]
name = "model_miss"
figure = "model.miss_pct"
max = 10
unit = "%"

[[spec]]
name = "area"
figure = "charge_pump.area_um2"
max = 40000
stretch = true
