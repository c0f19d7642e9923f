* correlator: supply current and operating point at rest, and the 64-code trim sweep switched
* The LO follows LOCM through VCVSs (LOP = LOCM + lo/2, LON = LOCM - lo/2) with vlo at 0 for the
* operating point, the RF inputs are at 0 V, DUMP is low and TRIM sits at code 32.
* The tail current is the drop in supply current when the LO is pulled to ground, which
* turns every quad off and leaves the bias branches as they were. With the quads off, the
* DC resistance at each output is its load alone, which gives rload_p_ohm and rload_n_ohm. At
* rest, rout_diff_ohm is V(OUTP) - V(OUTN) over a current drawn from OUTP into OUTN, through the
* loads beside the quads' drains, and dacg_v is the gate of the DAC's sinks.
* The trim sweep takes each code with the LO held at the template's two peaks (vlo at -300 and
* +300 mV) and, outside mismatch samples, at rest. It prints one trim_point line (code, mean of the two switched outputs in
* mV), the state that the calibration loop and the integrator see, and one rest_point line (code,
* output at rest in mV) for each code, and a mismatch sample prints "mismatch_sample 1" first;
* benches/static_post.py turns them into the trim rows' figures.

.param ibias=20u

vsup vdd 0 {vdd}

* the reference draws from the same supply, so idd_ma includes it
ibias vdd ibias dc {ibias}

* RF quiet, LO about LOCM
vrfp rfp 0 dc 0
vrfn rfn 0 dc 0
vlo lo 0 dc 0
elop lop lop_half locm 0 1
elop_half lop_half 0 lo 0 0.5
elon lon lon_half locm 0 1
elon_half lon_half 0 lo 0 -0.5

vdump dump 0 dc 0
* TRIM bits of the code on vcode, each at the supply when it is set, so one dc sweep walks
* every code; the 1e-6 keeps floor() off its step at a whole code
vcode code 0 dc 32
btrim5 trim5 0 v = v(vdd) * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
btrim4 trim4 0 v = v(vdd) * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
btrim3 trim3 0 v = v(vdd) * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
btrim2 trim2 0 v = v(vdd) * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
btrim1 trim1 0 v = v(vdd) * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
btrim0 trim0 0 v = v(vdd) * (floor(v(code) + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))

xdut rfp rfn lop lon locm outp outn intp intn dump trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd 0 correlator

* zero-current probes for the output resistance
iprobe_p 0 outp dc 0
iprobe_n 0 outn dc 0
iprobe_d outp outn dc 0

* A start near the outputs' level lets Newton converge in about 13 iterations at every code, where
* the kit's own start fails at most codes and falls back on gmin stepping (about 50). The tighter
* reltol holds each output to about 10 uV: at the default, the sweep's scale moved by 1 percent
* with the starting point. ngspice 45 crashes in tf once a .nodeset is given, so the resistances
* below come from a 1 uA probe current between two operating points instead.
.nodeset v(outp)=1.37 v(outn)=1.37 v(locm)=1.33
.option reltol=1e-5

* The kit's models set MC_MM_SWITCH in a mismatch sample, whose runs feed only the trim rows, so
* they leave out the operating points after the first and the sweep at rest, a third of their time.
.csparam mismatch_sample={mc_mm_switch}

.control
* Only what is read is saved, which took about a tenth off the run.
save i(vsup) v(outp) v(outn) v(locm) v(xdut.rfcm) v(xdut.grp) v(xdut.grn) v(xdut.tail) v(xdut.sp)
+ v(xdut.sn) v(ibias) v(xdut.dacg)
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
let dacg_v = v(xdut.dacg)
print out_cm_v out_diff_mv locm_v rfcm_v rf_gate_v tail_v source_v ibias_v dacg_v
set idd_rest = "$&idd_ma"
let diff_rest = v(outp) - v(outn)
set diff_rest = "$&diff_rest"

if mismatch_sample = 0

* 1 uA drawn from OUTP into OUTN, as one DAC unit moving over, for the step's hand figure
alter iprobe_d dc=1e-6
op
let rout_diff_ohm = ($diff_rest - (v(outp) - v(outn))) / 1e-6
print rout_diff_ohm
alter iprobe_d dc=0

* quads off; then 1 uA into each output
alter elop gain=0
alter elon gain=0
alter elop_half gain=0
alter elon_half gain=0
op
let tail_ma = $idd_rest + i(vsup) * 1e3
print tail_ma
let outp_off = v(outp)
let outn_off = v(outn)
set outp_off = "$&outp_off"
set outn_off = "$&outn_off"
alter iprobe_p dc=1e-6
alter iprobe_n dc=1e-6
op
let rload_p_ohm = (v(outp) - $outp_off) / 1e-6
let rload_n_ohm = (v(outn) - $outn_off) / 1e-6
print rload_p_ohm rload_n_ohm
alter iprobe_p dc=0
alter iprobe_n dc=0

end

* trim sweep: the codes innermost, each point starting from the last and the matrix ordered once,
* which costs about half of an operating point per code; at rest the points equal separate
* operating points to the printed digit at tt
alter elop gain=1
alter elon gain=1
alter elop_half gain=0.5
alter elon_half gain=-0.5
if mismatch_sample = 0
  dc vcode 0 63 1 vlo -0.3 0.3 0.3
  let high = 128
else
  echo "mismatch_sample 1"
  dc vcode 0 63 1 vlo -0.3 0.3 0.6
  let high = 64
end
let out_mv = (v(outp) - v(outn)) * 1e3
let code = 0
while code < 64
  let switched_mv = (out_mv[code] + out_mv[high + code]) / 2
  echo "trim_point $&code $&switched_mv"
  if high = 128
    let rest_mv = out_mv[64 + code]
    echo "rest_point $&code $&rest_mv"
  end
  let code = code + 1
end
.endc
.end
