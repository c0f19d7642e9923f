kit = "sky130"

[cell.cap_small]
generator = "cap_array"
unit = 3.0
columns = 2
rows = "ABBA"

# 1:2, group B in the outer rows
[cell.cap_third]
generator = "cap_array"
unit = 4.0
columns = 3
rows = "BBAABB"
