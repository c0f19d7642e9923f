# three corners and six rows for the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "large_signal.conversion_gain"
min = 2.0
unit = "V/V"
about = "small-signal multiplier gain from RF to OUT with the LO port switched"

[[spec]]
name = "supply_current"
figure = "static.idd_ma"
max = 1.5
unit = "mA"
about = "current from the 1.8 V supply, bias reference included"

[[spec]]
name = "trim_step"
figure = "static.trim_step_max_mv"
max = 2
unit = "mV"
about = "largest output change between adjacent codes"

[[spec]]
name = "correlation_peak"
figure = "correlation.peak_delay_abs_ps"
max = 10
unit = "ps"
corners = ["tt", "ss_hot"]
about = "distance of the interpolated correlation maximum from zero delay"

[[spec]]
name = "area"
figure = "correlator.area_um2"
max = 10000
unit = "um2"
stretch = true
about = "0.01 mm2"

[[spec]]
name = "untrimmed_offset"
figure = "offset.untrimmed_mv"
max = 15
statistic = "3sigma"
samples = 40
unit = "mV"
stretch = true
about = "differential output offset before calibration, 3 sigma"
