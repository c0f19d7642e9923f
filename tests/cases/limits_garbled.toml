# a row without a limit
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_hot_rclow"
process = "ss"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_rchigh"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "load_low"
figure = "res.load_ohms"
unit = "ohm"
