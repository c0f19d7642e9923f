kit = "sky130"
[cell.tgate_x]
generator = "tgate"
n_width = 2.0
p_width = 0.4
