kit = "sky130"
[cell.pair_small]
generator = "abba_pair"
finger_width = 2.5
length = 0.15
fingers = 4
[cell.pair_small_ring]
generator = "ringed"
cell = "pair_small"
