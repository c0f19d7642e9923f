kit = "sky130"
[cell.pair_x]
generator = "abab_pair"
finger_width = 3.25
length = 0.15
fingers = 8
