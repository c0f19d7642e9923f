kit = "sky130"
[cell.inverter_x]
generator = "inverter"
n_width = 0.3
p_width = 0.84
