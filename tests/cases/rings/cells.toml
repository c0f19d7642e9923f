# Matched primitives that the ring cases place, with the parameters of real cells
kit = "sky130"

[cell.pair_small]
generator = "abba_pair"
finger_width = 1.0
length = 0.15
fingers = 4

[cell.mirror_small]
generator = "mirror"
finger_width = 2.0
length = 0.5
fingers = [4, 8]

[cell.res_small]
generator = "res_array"
unit_width = 0.69
unit_length = 6.34
series = [2, 2]
parallel = [1, 1]
