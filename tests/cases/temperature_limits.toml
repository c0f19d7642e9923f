# stand-in limits for the temperature study on res_load: the correlator's corners, rows on the res bench
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold_rclow"
process = "ss"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_rchigh"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot_rclow"
process = "ss"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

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

[[corner]]
name = "ff_cold_rchigh"
process = "ff"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_rclow"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "load_low"
figure = "res.load_ohms"
min = 750
unit = "ohm"
about = "resistance of each load group, at its lowest"

[[spec]]
name = "load_high"
figure = "res.load_ohms"
max = 1500
unit = "ohm"
about = "resistance of each load group, at its highest"

[[spec]]
name = "load_mismatch"
figure = "res.load_ohms"
max = 1500
samples = 40
unit = "ohm"
about = "in every mismatch sample"

[[spec]]
name = "load_typical"
figure = "res.load_ohms"
min = 1000
corners = ["tt"]
reason = "typical only"
unit = "ohm"
about = "at tt alone"

[[spec]]
name = "gain"
figure = "large_signal.conversion_gain"
min = 2.0
unit = "V/V"
about = "a row of a bench that the stand-in does not run"
