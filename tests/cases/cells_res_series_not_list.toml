kit = "sky130"
[cell.res_x]
generator = "res_array"
unit_width = 1.41
unit_length = 2.68
series = 3
parallel = [1, 1]
