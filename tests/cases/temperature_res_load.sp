* res_load at the temperature study's corners: resistance of each group at 0.15 V per unit
xload a1 0 b1 0 0 0 res_load
va a1 0 dc 0.45
vb b1 0 dc 0.45
.control
op
let load_ohms = 0.45 / (-i(va))
print load_ohms
let load_ohms = 0.45 / (-i(vb))
print load_ohms
.endc
.end
