* correlator: differential resistance between INTP and INTN with DUMP high, at rest
* Written after the temperature study's header, with the loads scaled, and a sign-off run's netlist
* by test_dump_time_against_the_switch_resistance.
* The kit's start and gmin stepping, as in the large_signal bench: ngspice 45 crashes in tf once a
* .nodeset is given.
.options noinit noopiter
.param ibias=20u
vsup vdd 0 {vdd}
ibias vdd ibias dc {ibias}
vrfp rfp 0 dc 0
vrfn rfn 0 dc 0
elop lop 0 locm 0 1
elon lon 0 locm 0 1
vdump dump 0 dc {vdd}
vtrim_high trim_high 0 dc {vdd}
vtrim_low trim_low 0 dc 0
itest intp intn dc 0
xdut rfp rfn lop lon locm outp outn intp intn dump trim_high trim_low trim_low trim_low trim_low trim_low ibias vdd 0 correlator
.control
tf v(intp,intn) itest
let dump_ohm = abs(transfer_function)
print dump_ohm
.endc
.end
