kit = "sky130"
[cell.res_x]
generator = "res_array"
unit_width = 1.41
unit_length = 2.68
series = [1, 1]
parallel = [1, 1]
[cell.res_x_ring]
generator = "ringed"
cell = "res_x"
