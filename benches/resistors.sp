* res_xhigh_po arrays: resistance of each group, the loads at the block's 0.45 V, the others at 0.15 V per unit in series
* Both groups of a cell carry the same current per unit, so the voltage coefficient of the
* body cancels in the ratio and what is left is the layout's wiring and heads.

* loads: A and B are 4 units in parallel
xload a1_load 0 b1_load 0 0 res_load
va_load a1_load 0 dc 0.45
vb_load b1_load 0 dc 0.45

* quad-gate resistors: one unit each
xgate a1_gate 0 b1_gate 0 0 res_gate
va_gate a1_gate 0 dc 0.15
vb_gate b1_gate 0 dc 0.15

* integrator resistors: two units in series each
xint a1_int 0 b1_int 0 0 res_integrator
va_int a1_int 0 dc 0.3
vb_int b1_int 0 dc 0.3

.control
op
let ra_load_ohms = 0.45 / (-i(va_load))
let rb_load_ohms = 0.45 / (-i(vb_load))
let ra_gate_ohms = 0.15 / (-i(va_gate))
let rb_gate_ohms = 0.15 / (-i(vb_gate))
let ra_int_ohms = 0.3 / (-i(va_int))
let rb_int_ohms = 0.3 / (-i(vb_int))
let ratio_error_pct = abs(ra_load_ohms / rb_load_ohms - 1) * 100
print ratio_error_pct
let ratio_error_pct = abs(ra_gate_ohms / rb_gate_ohms - 1) * 100
print ratio_error_pct
let ratio_error_pct = abs(ra_int_ohms / rb_int_ohms - 1) * 100
print ratio_error_pct
let load_signed_pct = (ra_load_ohms / rb_load_ohms - 1) * 100
let gate_signed_pct = (ra_gate_ohms / rb_gate_ohms - 1) * 100
let int_signed_pct = (ra_int_ohms / rb_int_ohms - 1) * 100
print load_signed_pct gate_signed_pct int_signed_pct
print ra_load_ohms rb_load_ohms ra_gate_ohms rb_gate_ohms ra_int_ohms rb_int_ohms
.endc
.end
