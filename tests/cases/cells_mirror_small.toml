kit = "sky130"

[cell.mirror_small]
generator = "mirror"
finger_width = 2.0
length = 0.5
fingers = [4, 8]

[cell.mirror_pair_out]
generator = "mirror"
finger_width = 3.0
length = 0.25
fingers = [2, 2, 2]
