* Supply, clock and count inputs
vvdd vdd 0 dc {vdd}
vvss vss 0 dc 0
vclk clk 0 pulse(0 {vdd} {{ clock_delay | spice }} {{ edge | spice }} {{ edge | spice }} {{ clock_width | spice }} {{ period | spice }})
vdis dis 0 dc 0
vn1 n1 0 dc {{ n1 }}
vn0 n0 0 dc {{ n0 }}

* Load
iload vout 0 dc {{ load_amps | spice }}
cload vout 0 {{ load_farads | spice }}

* Pump
xdut vdd vss clk n1 n0 dis vout charge_pump
