kit = "sky130"
[cell.mirror_x]
generator = "mirror"
finger_width = 5.0
length = 0.505
fingers = [2, 50]
