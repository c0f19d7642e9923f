kit = "sky130"
[cell.res_pair]
generator = "res_array"
unit_width = 1.41
unit_length = 2.68
series = [3, 3]
parallel = [12, 12]
