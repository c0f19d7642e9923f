kit = "sky130"
[cell.pair_x
generator = "abba_pair"
finger_width = 3.25 um
