* correlator at rest: supply current and operating point
* The LO sits at LOCM through unity VCVSs, the RF inputs are at 0 V, DUMP and TRIM are low.
* The tail current is the drop in supply current when the LO is pulled to ground, which
* turns every quad off and leaves the bias branches as they were. With the quads off, the
* DC resistance at each output is its load alone, which gives rload_p_ohm and rload_n_ohm.

.param ibias=20u

vsup vdd 0 {vdd}

* the reference draws from the same supply, so idd_ma includes it
ibias vdd ibias dc {ibias}

* RF quiet, LO at LOCM
vrfp rfp 0 dc 0
vrfn rfn 0 dc 0
elop lop 0 locm 0 1
elon lon 0 locm 0 1

vdump dump 0 dc 0
vtrim trim 0 dc 0

xdut rfp rfn lop lon locm outp outn intp intn dump trim trim trim trim trim trim ibias vdd 0 correlator

* zero-current probes for the output resistance
iprobe_p 0 outp dc 0
iprobe_n 0 outn dc 0

.control
op
let idd_ma = -i(vsup) * 1e3
print idd_ma
let out_cm_v = (v(outp) + v(outn)) / 2
let out_diff_mv = (v(outp) - v(outn)) * 1e3
let locm_v = v(locm)
let rfcm_v = v(xdut.rfcm)
let rf_gate_v = (v(xdut.grp) + v(xdut.grn)) / 2
let tail_v = v(xdut.tail)
let source_v = (v(xdut.sp) + v(xdut.sn)) / 2
let ibias_v = v(ibias)
print out_cm_v out_diff_mv locm_v rfcm_v rf_gate_v tail_v source_v ibias_v
set idd_rest = "$&idd_ma"

* quads off
alter elop gain=0
alter elon gain=0
op
let tail_ma = $idd_rest + i(vsup) * 1e3
print tail_ma
tf v(outp) iprobe_p
let rload_p_ohm = transfer_function
print rload_p_ohm
tf v(outn) iprobe_n
let rload_n_ohm = transfer_function
print rload_n_ohm
.endc
.end
