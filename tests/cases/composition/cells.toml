# Primitives that the composition cases place. pair_comp and its ringed cell build for real.
kit = "sky130"

[cell.pair_comp]
generator = "abba_pair"
finger_width = 3.25
length = 0.15
fingers = 4

[cell.res_small]
generator = "res_array"
unit_width = 0.69
unit_length = 6.34
series = [2, 2]
parallel = [1, 1]

[cell.cap_small]
generator = "cap_array"
unit = 5.44
columns = 4
rows = "ABBA"

[cell.pair_comp_ring]
generator = "ringed"
cell = "pair_comp"
