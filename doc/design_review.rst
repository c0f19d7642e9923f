Design review
=============

Two design reviews of the plan came before any block was drawn. The first found nine faults
(R1 to R9), each fixed in the plan. The second raised three cases (S1 to S3) from reading the plan
and the specification. This table follows each one to the test or run that covers it. "Planned" means that the test lands with the part it tests, and the part has a row in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state today
   * - R1
     - An AC-coupled LO cannot be held switched at the operating point, so the AC, noise and
       compression benches would measure a null.
     - high
     - The LO port is DC-coupled and the block drives its replica LO common mode out on LOCM.
       Static benches hold the LO at LOCM ± 300 mV.
     - The small_signal bench prints static_gain near gm·Rload at tt, within 10 percent of
       conversion_gain·pi/2, and a run with the LO split at zero fails the bandwidth row.
       Planned with the correlator block.
   * - R2
     - The RF path lags the LO path by 9 to 18 ps, which moves the correlation peak past 10 ps,
       and an argmax on the 50 ps grid hides it.
     - high
     - A series res_xhigh_po resistor on each quad gate matches the two paths (5 ps budget at the
       three correlation corners). The post script fits a parabola through the three highest points.
     - path_skew_ps in the small_signal bench, post-script tests with curves shifted by 8 and 12 ps,
       the extracted run at ss_hot_rchigh and the same run with the gate resistors shorted.
       Planned with the correlation bench.
   * - R3
     - The half step of offset left at the best code integrates to 10 to 14 percent of the
       correlation peak and moves the outer sign changes.
     - high
     - The correlation bench subtracts a rest run with the same code, window and template and
       prints it as baseline_mv.
     - All correlation rows at tt with TRIM forced to code 0, and a post-script test with the rest
       run missing or garbled. Planned with the correlation bench.
   * - R4
     - The gain has no margin at ss_hot_rclow, and ngspice drops the res_xhigh_po temperature
       coefficient with the continuous models.
     - high
     - Size at ss_hot_rclow with 10 percent margin after losses, cover the documented coefficient
       in the sizing code, and rerun the resistor-dependent benches with the libs.tech/ngspice
       models at -40 and 125 C.
     - The sizing code prints the gain at all nine corners, ``signoff sim`` of large_signal at
       ss_hot_rclow gives 2.2 V/V or more, and the temperature study's report is committed.
       Planned with the sizing code and the temperature study. S1 below sharpens this case.
   * - R5
     - Minimum quads and 4-unit loads leave a 3.2 sigma trim range, so 2 to 6 percent of 40-sample
       seed sets lose a sample.
     - medium
     - The offset budget (total sigma at most a quarter of the smallest trim range) is a sizing
       constraint: loads of 8 units or more and quads near 48 um by 0.3 um.
     - ``make mc`` reports the share of 500 samples outside the trim range, and the static bench
       holds the step at ss_cold_rchigh and the range at ss_hot_rclow. Planned with the trim DAC.
   * - R6
     - A quad device 10 percent longer is trimmed out, so such a fault would pass.
     - medium
     - The long_quad_device patch doubles the drawn L of one quad device, about 150 mV of offset.
     - The fault fails spec:trimmed_offset_worst in CI. Planned with the trim DAC.
   * - R7
     - ngspice adds no device noise in a transient, so a transient-noise cross-check reads 0 dB.
     - medium
     - The DSB noise figure is checked at tt against F = 1 + (2·gamma/gm + 2/(gm²·Rload))/Rs
       within 1.5 dB, above the flicker corner.
     - A test compares the bench's noise figure with the formula, and a case with gm halved fails.
       Planned with the small_signal bench.
   * - R8
     - About 180 ngspice sessions and 20 minutes of DRC, LVS and extraction come close to the
       60-minute CI limit on two cores.
     - medium
     - Benches are grouped by analysis, the correlation sweep is one session, and every landing
       reports its CI time with a quarter of the limit in hand.
     - Each landing's CI time against 45 minutes. The primitives landing is reported in its
       closing note.
   * - R9
     - A relative tracking check of the offset near code 32 is met or missed only by fitting.
     - medium
     - The Verilog-A model tracks V(code) - V(32) within 10 percent at codes 0, 16, 48 and 63, and
       V(32) within 0.5 mV.
     - Tracking-check tests: a unit step 12 percent high fails, a V(32) error of 0.3 mV passes and
       of 0.6 mV fails. Planned with the Verilog-A model.
   * - S1
     - The real temperature coefficient of the loads breaks binding rows that sign-off passes. The
       case assumed -2.5e-3/K.
     - high
     - The sizing must carry the coefficient of the libs.tech/ngspice models (a lower-coefficient
       load or a bias that tracks Rload), and the temperature study must gate every binding row
       at the hot and cold corners.
     - ``make studies`` (run on 2026-12-19) simulated the 2.85 um by 5.73 um unit at tt. With
       libs.tech/combined, which signoff uses, it changes by -0.1 % at -40 C and -0.4 % at
       125 C. With libs.tech/ngspice it changes by +10.7 % and -11.4 %, about half the case's
       figures, because that model set applies -1.47e-3/K to the body. The case still holds:
       2.2 V/V at ss_hot_rclow becomes 1.95 V/V, and a 1.90 mV step at res high becomes 2.10 mV
       at -40 C. Not built yet; listed as unbuilt:case:resistor_tempco.
   * - S2
     - Offset trimmed with the LO at rest is wrong once the template switches, because the quads'
       VT mismatch then no longer splits the current, yet the trim current stays.
     - high
     - Calibrate and measure the trimmed offset as the mean output with the template running and
       RF quiet, in every mismatch sample, against the same 5 mV rows.
     - Shown by reasoning only, since there is no block to simulate yet. Not built yet; listed as
       unbuilt:case:trim_with_template.
   * - S3
     - Trim step and monotonicity are checked only on a DAC without mismatch. At the 31 to 32
       transition the step's sigma is sqrt(63) times the unit's, 16 percent of a step for a
       2 percent unit.
     - medium
     - Sweep all 64 codes in the mismatch samples at the res-high and res-low corners, hold the
       largest and smallest steps to the same rows, and size the unit current and sink area from it.
     - Shown by reasoning only. Not built yet; listed as unbuilt:case:trim_steps_in_mismatch.
