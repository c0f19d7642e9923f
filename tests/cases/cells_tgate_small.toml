kit = "sky130"

[cell.tgate_dump]
generator = "tgate"
n_width = 2.0
p_width = 4.0
length = 0.15
fingers = 1

[cell.tgate_x3]
generator = "tgate"
n_width = 0.42
p_width = 0.84
length = 0.18
fingers = 3
