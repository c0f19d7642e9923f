kit = "sky130"
[cell.mirror_x]
generator = "mirror"
finger_width = 0.5
length = 0.15
fingers = [3]
