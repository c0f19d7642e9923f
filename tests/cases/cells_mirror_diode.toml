kit = "sky130"

[cell.diode_replica]
generator = "mirror"
finger_width = 0.5
length = 0.15
fingers = [2]

[cell.diode_x3]
generator = "mirror"
finger_width = 1.0
length = 0.3
fingers = [6]
dummies = 2
