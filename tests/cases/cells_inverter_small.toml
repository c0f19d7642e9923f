kit = "sky130"

[cell.inverter_dac]
generator = "inverter"
n_width = 0.42
p_width = 0.84
length = 0.15

[cell.inverter_x3]
generator = "inverter"
n_width = 1.0
p_width = 2.0
length = 0.18
fingers = 3
