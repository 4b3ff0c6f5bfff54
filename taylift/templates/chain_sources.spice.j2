* Supply and plate clocks
vvdd vdd 0 dc {{ vdd | spice }}
vphi1 phi1 0 {{ phi1 }}
vphi2 phi2 0 {{ phi2 }}
vvss vss 0 dc 0

* Load
iload vout 0 dc {{ load_amps | spice }}
cload vout 0 {{ load_farads | spice }}

* Chain of stages
xdut vdd vout phi1 phi2 vss pump_chain_n{{ stages }}
