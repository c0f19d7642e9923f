kit = "sky130"
[cell.cap_x]
generator = "cap_array"
unit = 2.6
columns = 4
rows = "ABBA"
