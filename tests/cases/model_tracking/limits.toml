# three corners of the correlator's limits, for the tracking check's tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot_rchigh"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold_rclow"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"
