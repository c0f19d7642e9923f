kit = "sky130"
[cell.inverter_x]
generator = "inverter"
n_width = 0.42
p_width = 0.84 um
