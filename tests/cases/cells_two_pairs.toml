kit = "sky130"
[cell.pair_small]
generator = "abba_pair"
finger_width = 2.0
length = 0.15
fingers = 4

[cell.pair_wide]
generator = "abba_pair"
finger_width = 2.5
length = 0.3
fingers = 8
