* correlator: how long DUMP must stay high to clear the integrated pulse
* Not a sign-off bench: it backs the DUMP time that the datasheet states, and is run by hand, on
* the header of a sign-off run or through the temperature study with the loads' coefficient
* (Correlator block, section "Integrator reset").
* The correlation bench's pulse and template at zero delay, with its window; at the end of the
* window DUMP rises again (50 ps edge) and stays high for dump_hold. A rest run with RF quiet comes
* first, and the integrated value is INT = INTP - INTN of the pulse run less the rest run, both on
* one 20 ps grid. The deck prints "residual_pct_at_Nns" for DUMP high N ns, and
* "dump_1pct_ns", the time after DUMP rises past which the residual stays under 1 percent.

.param ibias=20u dump_end=0.5n window=7n dump_hold=20n
.param window_end={dump_end + window}
.param template_start={dump_end + window / 2 - record_centre}

.include correlation_pulse.inc
.csparam window_end={window_end}
.csparam dump_hold={dump_hold}
* half a nanosecond past the hold, so that no figure reads the run's last point
.csparam run_end={window_end + dump_hold + 0.5n}

vsup vdd 0 {vdd}
ibias vdd ibias dc {ibias}

* pulse and template at zero delay, in ns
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

* reset, window, reset
vdump dump 0 pwl(0 {vdd} {dump_end - 50p} {vdd} {dump_end} 0 {window_end} 0 {window_end + 50p} {vdd})

* TRIM at code 32
vtrim_high trim_high 0 dc {vdd}
vtrim_low trim_low 0 dc 0

xdut rfp rfn lop lon locm outp outn intp intn dump trim_high trim_low trim_low trim_low trim_low trim_low ibias vdd 0 correlator

* the correlation bench's start near the outputs' level
.nodeset v(outp)=1.37 v(outn)=1.37 v(locm)=1.33

.control
save v(intp) v(intn)

* rest run
alter erfp gain=0
alter erfn gain=0
tran 20p $&run_end 0 20p
linearize v(intp) v(intn)
let rest = v(intp) - v(intn)
alter erfp gain=0.5
alter erfn gain=-0.5

* pulse run
tran 20p $&run_end 0 20p
linearize v(intp) v(intn)
* the rest run's grid is the plot tran2, made by its linearize
let held = (v(intp) - v(intn)) - tran2.rest

* residual against the integrated value
let at_end = floor(window_end / 20p + 0.5)
let residual_pct = 100 * held / held[at_end]
let integrated_mv = held[at_end] * 1e3
echo "integrated_mv = $&integrated_mv"
foreach ns 1 2 3 5 10 20
  let index = floor((window_end + $ns * 1n) / 20p + 0.5)
  let pct = residual_pct[index]
  echo "residual_pct_at_{$ns}ns = $&pct"
end
let hold_end = floor((window_end + dump_hold) / 20p + 0.5)
let last = at_end
let index = at_end
while index <= hold_end
  if abs(residual_pct[index]) >= 1
    let last = index
  end
  let index = index + 1
end
let settle_ns = (last + 1 - at_end) * 20p * 1e9
echo "dump_1pct_ns = $&settle_ns"
.endc
.end
