* correlator: integrated product of a 5th-derivative Gaussian pulse and its template over delay
* The pulse (sigma 0.5 ns, 100 mVpp differential) drives RF through 50 ohm per side, as in the
* small_signal bench. The template on LO is the same pulse through a limiter, clipped at 300 mV,
* so the quads switch on the sign of the expected pulse and the product at zero delay is the
* pulse's magnitude. The correlation then peaks at zero delay and changes sign four times within
* 1.5 ns. The 1.024 GHz square clock of the PLL would not do for a single pulse, because its
* correlation repeats every 977 ps and has no single peak. The LO follows LOCM as in the
* small_signal bench, from an ideal source.
*
* Each run holds DUMP high until dump_end, which resets the integrator, and reads
* INT = INTP - INTN at the end of the window, window after dump_end. The template sits at the
* centre of the window and the pulse moves from -1.5 ns to +1.5 ns in 50 ps steps, all in one
* session. A rest run with RF quiet and the same code, window and template comes first, and the
* post script subtracts it from every point.
*
* Both waveforms are pwl() tables of behavioural sources, started by the voltage (in ns) on
* pulse_start_ns and template_start_ns, so a run moves the pulse with one alter. A PWL voltage
* source would set a breakpoint at every 10 ps sample, which more than tripled the time points.
* Steps are held at 20 ps. At tt, 10 ps steps moved the three figures by 0.1 ps, 0.5 ps and
* 0.03 percent and took 4.3 minutes against 2.5.
* The deck prints "timing TEMPLATE_START DUMP_END WINDOW_END" in seconds, then "rest_run INT_MV"
* and "sweep_point DELAY_PS INT_MV" for each run; the post script reads them.

.param ibias=20u dump_end=0.5n window=7n
.param window_end={dump_end + window}
.param template_start={dump_end + window / 2 - record_centre}

.include correlation_pulse.inc
.csparam template_start={template_start}
.csparam dump_end={dump_end}
.csparam window_end={window_end}

vsup vdd 0 {vdd}
ibias vdd ibias dc {ibias}

* pulse and template starts, in ns
vpulse_start pulse_start_ns 0 dc {template_start * 1e9}
vtemplate_start template_start_ns 0 dc {template_start * 1e9}

* RF, 50 ohm per side
erfp rfp_src 0 pulse 0 0.5
erfn rfn_src 0 pulse 0 -0.5
rsp rfp_src rfp 50
rsn rfn_src rfn 50

* LO about LOCM
elop lop lop_half locm 0 1
elop_half lop_half 0 template 0 0.5
elon lon lon_half locm 0 1
elon_half lon_half 0 template 0 -0.5

* integrator reset
vdump dump 0 pwl(0 {vdd} {dump_end - 50p} {vdd} {dump_end} 0)

* TRIM at code 32
vtrim_high trim_high 0 dc {vdd}
vtrim_low trim_low 0 dc 0

xdut rfp rfn lop lon locm outp outn intp intn dump trim_high trim_low trim_low trim_low trim_low trim_low ibias vdd 0 correlator

* A start near the outputs' level lets Newton reach each run's operating point in 10 to 18
* iterations at every corner, where the kit's own start fails at six of the nine and falls back
* on gmin stepping (about 150). At tt, ss_hot_rchigh and ff_cold_rclow this moved the figures by
* 0.03 percent at most, the rest run by 0.4 uV at most and a peak of 0.09 ps by 0.003 ps.
.nodeset v(outp)=1.37 v(outn)=1.37 v(locm)=1.33

* KLU in place of ngspice's own sparse solver, for the nine runs that sign-off now makes: with the
* machine's eight cores loaded, a sign-off run took 599 to 624 s against 1,028 to 1,103 s with the
* sparse solver, and printed the same three figures at all nine corners to the last digit, the
* rest run within 1e-6 mV (make signoff-correlator of 0c64bb9 and 028d100, 2026-12-21).
.options klu

.control
save v(intp) v(intn)
echo "timing $&template_start $&dump_end $&window_end"

* rest run
alter erfp gain=0
alter erfn gain=0
tran 20p $&window_end 0 20p
let last = length(v(intp)) - 1
let int_mv = (v(intp)[last] - v(intn)[last]) * 1e3
echo "rest_run $&int_mv"
destroy
alter erfp gain=0.5
alter erfn gain=-0.5

* delay sweep
let step = 0
while step < 61
  let delay_ps = (step - 30) * 50
  let start_ns = (template_start + delay_ps * 1e-12) * 1e9
  alter vpulse_start dc = start_ns
  tran 20p $&window_end 0 20p
  let last = length(v(intp)) - 1
  let int_mv = (v(intp)[last] - v(intn)[last]) * 1e3
  echo "sweep_point $&delay_ps $&int_mv"
  destroy
  let step = step + 1
end
.endc
.end
