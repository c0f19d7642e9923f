kit = "sky130"
[cell.cap_x]
generator = "cap_array"
unit = 5.445
columns = 4
rows = "ABBA"
