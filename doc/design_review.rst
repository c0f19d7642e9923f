Design review
=============

Two design reviews of the plan came before any block was drawn. The first found nine faults (R1 to
R9), each fixed in the plan. The second raised three cases (S1 to S3) from reading the plan and the
specification, and a reading of the changes for those added S4 and S5. A review of the built block
found T1 to T4, one of the revised plan with the PLL U1 to U5, and a reading of the hand-over views
V1 and of the documents V2. This table follows each one to the test or run that covers it.
"Planned" means that the test lands with the part it tests, and the part has a row in the pending
list until then. Figures marked "make sizing" come from that run, as reported in Sizing of the
correlator.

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
     - conversion_gain is 1.016 times static_gain·2/pi at tt (large_signal and small_signal on the
       extracted block, within the 10 percent of the test). The small_signal bench prints
       static_gain, 0.84 of gm·Rload at tt (test window 0.80 to 1.0),
       and the same bench with the LO split at zero reads a gain near 1e-15 V/V, which the bench
       reports as no bandwidth, so it fails the bandwidth row (tests in test_correlator_benches).
       The comparison with conversion_gain·2/pi waits for the large_signal bench.
   * - R2
     - The RF path lags the LO path by 9 to 18 ps, which moves the correlation peak past 10 ps,
       and an argmax on the 50 ps grid hides it.
     - high
     - A series res_xhigh_po resistor on each quad gate matches the two paths (5 ps budget at the
       three correlation corners). The post script fits a parabola through the three highest points.
     - path_skew_ps in the small_signal bench read +9.6 ps at tt on the first extracted block, with
       the RF path 30 ps slower than the sizing estimated and twice the quad gate capacitance it
       counted. With both corrected in the sizing (gate resistor 899 ohm in the third record) it reads
       +0.75 ps at tt, -2.35 ps at ss_hot_rchigh and +3.26 ps at ff_cold_rclow (make signoff,
       2026-12-20), and the test passes. The post script's tests read curves shifted by 8 and 12 ps
       within 0.5 ps. On the extracted block the correlation peak sits at 3.40 ps at tt, 7.46 ps at
       ss_hot_rchigh and 0.09 ps at ff_cold_rclow. The same deck at ss_hot_rchigh with the quad-gate
       resistors replaced by 0.01 Ohm moves it past the 10 ps row, and test_correlation_runs reruns
       that in CI.
   * - R3
     - The half step of offset left at the best code integrates to 10 to 14 percent of the
       correlation peak and moves the outer sign changes.
     - high
     - The correlation bench subtracts a rest run with the same code, window and template and
       prints it as baseline_mv.
     - Post-script tests with the rest run missing, garbled or doubled fail, and a curve plus a
       constant without a rest run fails both the crossing and shape rows. With the DAC in the block
       the correlation bench holds TRIM at code 32. A slow test (test_correlation_runs) runs the
       tt deck again with TRIM at code 0: peak 3.39 ps, sign changes 6.93 ps and shape 2.17 percent,
       with a baseline of 14.07 mV taken off (pytest tests/test_correlation_runs.py, 2026-12-20).
   * - R4
     - The gain has no margin at ss_hot_rclow, and ngspice drops the res_xhigh_po temperature
       coefficient with the continuous models.
     - high
     - Size at ss_hot_rclow with 10 percent margin after losses, cover the documented coefficient
       in the sizing code, and rerun the resistor-dependent benches with the libs.tech/ngspice
       models at -40 and 125 C.
     - The sizing estimates the gain at all nine corners and again at the eight others with the
       coefficient applied. The third record (750 ohm loads, a fixed 1.26 mA tail) keeps 2.2 V/V
       everywhere in the estimate (make sizing). The extracted large_signal runs read 2.225 V/V at
       worst (ff_hot_rclow, 3.41 at tt), 0.025 above 2.2, so the R4 test passes now; the temperature
       study reads 2.013 V/V there, above the 2.0 row. S1 below sharpens this case.
   * - R5
     - Minimum quads and 4-unit loads leave a 3.2 sigma trim range, so 2 to 6 percent of 40-sample
       seed sets lose a sample.
     - medium
     - The offset budget (total sigma at most a quarter of the smallest trim range) is a sizing
       constraint: loads of 8 units or more and quads near 48 um by 0.3 um.
     - The sizing holds the untrimmed offset sigma within a quarter of the smallest trim range in
       3 sigma at every condition (make sizing). On the extracted block the offset bench reads an
       untrimmed switched-state mean of +0.20 mV with a sigma of 3.07 mV over 40 samples at tt, and
       9.40 mV in 3 sigma about the mean, inside the 15 mV stretch row; no sample ends outside the
       trim range, and the codes run from 27 to 35 (make signoff, 2026-12-20). The static bench's
       range is 39.5 mV up and 40.8 mV down at its worst corner (ff_cold_rchigh), and its step is
       1.46 mV at its largest (ff_hot_rclow). Over 500 samples at tt (python -m
       mazetta.calibration.mc, the command behind ``make mc``, 2026-12-20) the untrimmed sigma is
       2.77 mV (8.92 mV in 3 sigma about the mean of -0.62 mV), no sample lies outside the trim
       range, and the trimmed offsets reach 1.52 mV in 3 sigma and 1.01 mV at worst (seed 276).
   * - R6
     - A quad device 10 percent longer is trimmed out, so such a fault would pass.
     - medium
     - The long_quad_device patch doubles the drawn L of one quad device, about 150 mV of offset.
     - long_quad_device doubles the drawn L of one quad device in both views. At tt without mismatch
       it moves the switched-state mean at code 32 from -0.82 to +27.12 mV, inside the trim range,
       which the loop on the switched-state mean trimmed out. Since the loop reads the mean with the
       template running, the offset at rest leaks into what it trims, and the fault is caught:
       spec:trimmed_offset_worst reads 18.5 mV at tt sample 29, 25 of 40 samples past 5 mV (make
       signoff-correlator, 2026-12-20). missing_load_unit is caught too (95.9 mV, sample 5).
   * - R7
     - ngspice adds no device noise in a transient, so a transient-noise cross-check reads 0 dB.
     - medium
     - The DSB noise figure is checked at tt against F = 1 + (2·gamma/gm + 2/(gm²·Rload))/Rs
       within 1.5 dB, above the flicker corner.
     - The tests are written. The bench's static NF at tt is 9.8 dB against the formula's 7.2 dB,
       2.6 dB apart, and with gm halved the formula lands within 0.7 dB, so both tests are listed
       misses (xfail). A lone RF device at L = 0.15 um behaves as gamma near 1.5, and its flicker
       noise still adds at 0.7 GHz, which gamma = 1 does not cover.
   * - R8
     - About 180 ngspice sessions and 20 minutes of DRC, LVS and extraction come close to the
       60-minute CI limit on two cores.
     - medium
     - Benches are grouped by analysis, the correlation sweep is one session, and every landing
       reports its CI time with a quarter of the limit in hand.
     - .ci/run times every stage and prints the table at its end; doc/ci.md keeps it from one run,
       with the budget of 40 minutes on 8 cores and 120 minutes of processor time.
   * - R9
     - A relative tracking check of the offset near code 32 is met or missed only by fitting.
     - medium
     - The Verilog-A model tracks V(code) - V(32) within 10 percent at codes 0, 16, 48 and 63, and
       V(32) within 0.5 mV.
     - Tracking-check tests: a unit step 12 percent high fails, a V(32) error of 0.3 mV passes and
       of 0.6 mV fails. With the DAC in the block, the model takes each corner's mean step from the
       static bench's sweep and ``make check-model`` passes all 54 items: V(code) - V(32) within
       0.1 percent at worst (code 63 at ss_hot_rclow) and V(32) within 0.03 mV (2026-12-20).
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
       figures, because that model set applies -1.47e-3/K to the body. The sizing now evaluates
       every corner but tt again with that coefficient (the +tc conditions). Its DAC reference is
       fed by a resistor of the loads' unit. The third record (make sizing, 2026-12-20, sized
       for the 60 fF of output wiring that the block with its DAC shows) chose 750 Ohm loads and
       a fixed 1.26 mA tail with no share tracking 1/Rload, and misses two of its own checks
       with the coefficient applied: the bandwidth at ss_cold_rchigh+tc (1.068 against its
       1.1 GHz target) and the supply current at ff_hot_rclow+tc (1.351 against its 1.3 mA
       target). The temperature study (make temperature-study, 2026-12-20) reruns the static,
       small_signal and large_signal benches on the extracted block at the eight hot and cold
       corners: gain 2.012 V/V at ff_hot_rclow, supply current 1.355 mA, linear range 194 mVpp
       and the four trim rows (range 38.1 mV up, largest step 1.47 mV, smallest 1.21 mV) are
       met, and the bandwidth reads 0.903 GHz at ss_cold_rchigh, listed as
       temperature:correlator:rf_bandwidth since sign-off meets it. The correlation rows are not
       rerun by it yet; listed as unbuilt:case:resistor_tempco.
   * - S2
     - Offset trimmed with the LO at rest is wrong once the template switches, because the quads'
       VT mismatch then no longer splits the current, yet the trim current stays.
     - high
     - Calibrate and measure the trimmed offset as the mean output with the template running and
       RF quiet, in every mismatch sample, against the same 5 mV rows.
     - The offset bench (python -m mazetta.calibration, one ngspice session per sample) makes a
       successive approximation on the mean of the two switched LO states, then reads the mean
       output with the template clock running (1.024 GHz, 600 mVpp, RF quiet) from short transients
       and walks on it until its sign changes, keeping the smaller of the two codes that bracket
       the change. The offset rows are judged on these running means. Over 40 samples at tt the
       trimmed offset is 1.62 mV in 3 sigma and 0.82 mV at worst (sample 16), and the untrimmed one
       15.10 mV in 3 sigma (python -m mazetta.calibration.mc --samples 40, 2026-12-20). The short
       transients agree within 0.011 mV with references of 150 periods (python -m
       mazetta.calibration.template, seeds 1, 35 and 40 at tt and seed 35 at ss_hot_rclow and
       ss_cold_rchigh), and a slow test repeats seed 35. A calibration test shifts one quad
       device's threshold by 15 mV without mismatch: the output at rest moves by 31.5 mV and the
       switched-state mean by 3.5 mV, and the loop ends at code 37, where the switched-state mean
       alone would keep 34.
   * - S3
     - Trim step and monotonicity are checked only on a DAC without mismatch. At the 31 to 32
       transition the step's sigma is sqrt(63) times the unit's, 16 percent of a step for a
       2 percent unit.
     - medium
     - Sweep all 64 codes in the mismatch samples at the res-high and res-low corners, hold the
       largest and smallest steps to the same rows, and size the unit current and sink area from it.
     - The sizing takes the DAC unit's current sigma from the kit's threshold mismatch and holds the
       31 to 32 step under 2 mV, over 0.3 mV and the range over 30 mV in 3 sigma at every condition
       (make sizing), and a test puts a unit sigma just past its budget and sees it fail. On the
       extracted block the four mismatch rows hold in every one of 40 samples at ss_cold_rchigh and
       ss_hot_rclow: largest step 1.54 mV (ss_hot_rclow sample 19), smallest 0.95 mV (ss_cold_rchigh
       sample 11), range up 38.8 mV and down 40.0 mV at least (ss_cold_rchigh sample 3). The first
       drawing of the DAC left 0.29 mV at the 31 to 32 step in ss_hot_rclow sample 31, because the
       MSB's one-finger switch held B5 low enough for the MSB sinks' channel-length modulation to
       cost 0.43 mV even without mismatch; the MSB switch now has two fingers.
   * - S4
     - The temperature study on extracted netlists with the libs.tech/ngspice set would run a
       different resistor model from the one it gates, and read a higher gain than sign-off.
     - high
     - The study runs sign-off's combined models and wraps each extracted unit name in a
       subcircuit that scales the body length by the coefficient's factor.
     - The study (make temperature-study) wraps each extracted res_xhigh_po name ahead of the
       model includes, since ngspice keeps the first definition of a subcircuit. Its bare-unit check
       reads 786.8 Ohm at res low and 125 C (+1.56 percent on the generic device) and 1321.5 Ohm at
       res high and -40 C (+0.43 percent), and a test shows an unwrapped unit failing it. The sizing
       applies the coefficient the same way, and a test compares it with the resistor study.
   * - S5
     - A doubled quad length moves the switched-state offset by only 5.5 to 7.8 mV, which the trim
       removes, so long_quad_device would not fail its row.
     - high
     - None in the design. The offset bench measures the fault; if it is not caught it stays with a
       pending row that says why, and missing_load_unit proves the row.
     - Both fault entries are in the correlator's configuration. On the switched-state mean
       long_quad_device was not caught: the mean moved by 27.9 mV at tt without mismatch, inside the
       trim range, and the trim removed it. With the loop on the mean with the template running
       (T2) it is caught, 18.5 mV at worst in 40 samples, and missing_load_unit (one load array one
       unit short) fails spec:trimmed_offset_worst at 95.9 mV (make signoff-correlator, 2026-12-20).
   * - T1
     - The bandwidth row passes only without wiring resistance: 1.009 GHz at ss_cold_rchigh on the
       capacitance-only netlist, 0.844 GHz on Magic's full rc extraction.
     - high
     - Sign-off on our own rc extraction (every signal net meshed, the supplies as capacitance),
       each net's capacitance held to the capacitance-only extraction; the compact redraw.
     - make rc-extract (mazetta/extraction) writes the mesh with extresist and reduces it (shorted
       dummies out, mesh nodes faster than 5 ps eliminated, resistors under 1 ohm merged: 1,167 nodes
       against 4,287), and mazetta.checks.net_capacitance holds every net's capacitance to the
       capacitance-only netlist (0.000 percent off at worst). Sign-off judges this netlist
       (`extracted` in signoff/correlator.toml; make signoff-correlator of cc04b0b, 2026-12-20):
       rf_bandwidth 0.844 GHz at ss_cold_rchigh and the three correlation rows (peak 55.3 ps at
       ff_cold_rclow) miss and are listed; the RF gate fingers delay the RF path by about 45 ps
       (path skew +45.5 ps at tt, +43.9 ps with rc on the RF gate nets alone). Every fault is
       still caught on it. Against Magic's full rc extraction (outside CI, 2026-12-20) the
       unreduced mesh reads rf_bw_ghz 0.851 against 0.843 GHz and static_gain 7.258 against
       7.229 V/V at ss_cold_rchigh, and the reduced netlist out_cm_v 1.3296 against 1.3330 V and
       idd_ma 1.2926 against 1.2616 mA at tt (+2.46 percent, limit 2). The full extraction's
       conversion-gain transient at ff_hot_rclow did not finish in 3,600 s of processor time, so the
       switched-state gain at 10 MHz stands in for it: 3.324 against 3.338 V/V (-0.42 percent,
       limit 0.3). With VSS and VDD meshed too (make rc-extract RC_SUPPLIES="VSS VDD", 1,535 nodes)
       both are met, +0.19 and +0.21 percent, but a run costs 1.1 to 2.2 times as much, about 80 to
       100 minutes more of CI processor time against the budget of 120, so sign-off stays without
       supply resistance and the miss is listed (extraction:correlator:supplies). The compact
       correlator (issue 24) contacts the RF pair's fingers at both ends: on it sign-off reads
       1.083 GHz at ss_cold_rchigh, 1.5 percent below its capacitance-only netlist (make
       signoff-correlator of 8535be4, 2026-12-20), and the correlation peak, judged at all nine
       corners since the locked file of 2026-12-21, 13.73 ps at ff_hot_rchigh and 4.87 ps at tt
       (listed; make signoff-correlator of 6856b7f, 2026-12-21). The supplies' resistance waits for
       a run that CI affords.
   * - T2
     - The trimmed offset fails once the template runs: sample 35 trimmed to -0.018 mV on the
       switched-state mean reads -5.92 mV with the template running.
     - high
     - The offset rows are judged on the running-template mean, and the loop picks its final code
       by that mean.
     - See S2: the offset bench reads the running mean from short transients and walks on it;
       1.49 mV in 3 sigma (upper end) and 0.82 mV at worst over 40 samples at tt in sign-off, and
       sample 35 ends at code 23 with +0.61 mV (test_calibration). In the temperature study on our
       rc netlist, 20 samples at each of ss_hot_rclow and ss_cold_rchigh: 1.58 mV in 3 sigma at
       worst, both ends of the interval held.
   * - T3
     - The trim step is measured at rest, not in the state the loop uses: 1.38 mV at rest against
       1.78 mV switched at tt.
     - medium
     - The static bench sweeps the 64 codes on the mean of the two switched states and prints the
       rest sweep beside it.
     - The trim rows take their figures from the switched sweep (one dc sweep of the code), and the
       compact correlator's DAC is sized on it: 1.11 mV at tt against 0.84 mV at rest, 1.391 mV
       at worst in the 80 mismatch samples (ss_cold_rchigh sample 2) against the 2 mV row (make
       signoff-correlator of 8535be4, 2026-12-20). The first layout's DAC, sized at rest, reached
       2.011 mV there. The sweep at rest is printed under rest_ names and the hand calculation of
       the step at rest holds (test_trim_step).
   * - T4
     - The gain has no margin with wiring resistance and the coefficient together.
     - medium
     - The temperature study runs on the rc netlist, and the compact redraw keeps 10 percent of gain
       margin there.
     - The temperature study runs on our reduced rc netlist. On the first layout it read 1.973 V/V
       at ff_hot_rclow, below the row; on the compact correlator 2.29 V/V there (make
       temperature-study of 8535be4, 2026-12-20), met but under the 2.2 V/V of 10 percent margin,
       while sign-off reads 2.522 V/V (test_worst_corner_gain_has_margin passes on sign-off's
       figures). Its bandwidth at ss_cold_rchigh is 0.977 GHz with the coefficient
       (temperature:correlator:rf_bandwidth, pending).
   * - U1
     - A 5 percent coupling loss breaks the gain row, and the bandwidth is read against the gain at
       10 MHz, which the low corner lifts.
     - high
     - The sizing counts the coupling division; the small_signal bench takes the -3 dB point
       against the passband maximum.
     - The bench reads against the passband maximum. The sizing counts the coupling division (0.9725
       at tt for 5.2 pF against a 146 fF input) and a res_xhigh_po bias resistor for the high-pass
       corner. On the signed-off tt run the corner reads 1.118 MHz against the sizing's 1.199 MHz
       (test_high_pass_corner_against_the_bench), and an AC point at 100 MHz on the same netlist
       reads the division 0.9491, past the 0.02 allowed: the RF gate nets carry about 280 fF, as
       the sizing counts no wiring there (test_coupling_division_against_a_second_simulation, a
       listed miss).
   * - U2
     - 20 fF of output wiring does not close the bandwidth while wiring resistance takes 16 percent.
     - high
     - At most 15 fF of wiring on each output and 8 percent of bandwidth lost to wiring resistance.
     - The compact correlator: 42.4 fF on OUTP and 44.6 fF on OUTN (make check-wiring, a listed
       miss of the 15 fF goal: goal:correlator:output_wiring, with its attempts), and 1.5 percent of
       bandwidth lost to wiring resistance at ss_cold_rchigh, within the 8 percent. The per-net
       breakdown on it spreads the loss over the nets ("Correlator block", section "Wiring resistance");
       on the first layout rc on grp and grn alone took it from 1.010 to 0.876 GHz.
   * - U3
     - The VCO's gain is eight to eleven times what the loop filter assumes.
     - high
     - A share of each stage's current set by the band; the vco_gain row.
     - Planned with the VCO (unbuilt:pll:vco).
   * - U4
     - The delay element swallows the template at the bottom of its range.
     - high
     - A V-to-I stage and a bench with the template running at both ends.
     - Planned with the delay element (unbuilt:pll:delay_element).
   * - U5
     - A lock transient from the bottom of the window does not fit in CI.
     - high
     - The short form of the lock bench in CI, make acquire outside it, and a PLL-rate transient
       timed first.
     - Planned with the PLL (unbuilt:pll:lock, unbuilt:pll:acquire); doc/ci.md holds the budget
       it must fit.
   * - V1
     - The model ships the first layout's defaults: 0.772 of the block's switched-state gain at tt.
     - medium
     - Defaults written from the tt sign-off run (make renew-model); make check-model fails on a difference.
     - test_defaults_track_the_signed_off_block_at_tt: 6.008 against 6.018 V/V (2026-12-21).
   * - V2
     - The datasheet leaves out the template swing and the DUMP time that every row assumes.
     - medium
     - Both stated under Operating conditions; correlation rows judged at all nine corners.
     - benches/dump_reset.sp with the loads' coefficient: 9.46 ns at ss_cold_rchigh (2026-12-21).
