kit = "sky130"
[cell.pair_x]
generator = "abba_pair"
finger_width = 3.252
length = 0.15
fingers = 8
