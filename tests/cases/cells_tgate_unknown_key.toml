kit = "sky130"
[cell.tgate_x]
generator = "tgate"
n_width = 2.0
p_width = 4.0
gate = "GN"
