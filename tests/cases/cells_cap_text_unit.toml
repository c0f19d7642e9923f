kit = "sky130"
[cell.cap_x]
generator = "cap_array"
unit = "5.44"
columns = 4
rows = "ABBA"
