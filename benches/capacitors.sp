* MIM capacitor arrays: plate-to-plate capacitance of each group and the ratio of the two
* One group's top plate is driven at a low frequency with every other port at AC ground, and
* the current out of the same group's bottom plate gives the capacitance between its plates alone.

* integrator capacitors, group A driven
xint_a ta_int ba_int 0 0 0 cap_integrator
vta_int ta_int 0 dc 0 ac 1
vba_int ba_int 0 dc 0

* integrator capacitors, group B driven
xint_b 0 0 tb_int bb_int 0 cap_integrator
vtb_int tb_int 0 dc 0 ac 1
vbb_int bb_int 0 dc 0

* coupling capacitors, group A driven
xcpl_a ta_cpl ba_cpl 0 0 0 cap_coupling
vta_cpl ta_cpl 0 dc 0 ac 1
vba_cpl ba_cpl 0 dc 0

* coupling capacitors, group B driven
xcpl_b 0 0 tb_cpl bb_cpl 0 cap_coupling
vtb_cpl tb_cpl 0 dc 0 ac 1
vbb_cpl bb_cpl 0 dc 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let integrator_a_ff = abs(imag(i(vba_int))) / omega * 1e15
let integrator_b_ff = abs(imag(i(vbb_int))) / omega * 1e15
let coupling_a_ff = abs(imag(i(vba_cpl))) / omega * 1e15
let coupling_b_ff = abs(imag(i(vbb_cpl))) / omega * 1e15
print integrator_a_ff integrator_b_ff coupling_a_ff coupling_b_ff

* both arrays are drawn 1:1
let ratio_error_pct = 100 * abs(integrator_a_ff / integrator_b_ff - 1)
print ratio_error_pct
let ratio_error_pct = 100 * abs(coupling_a_ff / coupling_b_ff - 1)
print ratio_error_pct
.endc
.end
