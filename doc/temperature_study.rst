Temperature study of the correlator
===================================

Sign-off simulates the res_xhigh_po units with the kit's combined models, whose body ignores its temperature coefficient. This study reruns the benches on the extracted netlist at the hot and cold corners with the same models, but with the body length of every unit scaled by 1 + tc1·(T - 25) + tc2·(T - 25)², with tc2 = 2.7e-6/K² and tc1 = -1.47e-3/K less 5e-7/K per ohm/sq of the corner's sheet above 2000 ohm/sq. Each figure is held to its row in the specification.

The body was scaled by 1.097 at ss_cold_rclow, 1.117 at ss_cold_rchigh, 0.895 at ss_hot_rclow, 0.865 at ss_hot_rchigh, 1.097 at ff_cold_rclow, 1.117 at ff_cold_rchigh, 0.895 at ff_hot_rclow, 0.865 at ff_hot_rchigh.

The command benches ran 20 mismatch samples (seeds 1 to 20) at ss_cold_rchigh and ss_hot_rclow. A 3 sigma row is judged on the end of mean plus or minus three sample deviations that lies farther from zero, at each corner, and a row over samples without a statistic on its worst sample.

====================  ===========  =======================  ===============
Row                   Limit        Worst value (corner)     Verdict
====================  ===========  =======================  ===============
gain                  >= 2 V/V     2.29 (ff_hot_rclow)      met
supply_current        <= 1.5 mA    1.345 (ff_hot_rclow)     met
rf_bandwidth          >= 1 GHz     0.9769 (ss_cold_rchigh)  unmet (pending)
trimmed_offset        <= 5 mV      1.06 (ss_cold_rchigh)    met
trimmed_offset_worst  <= 5 mV      0.5167 (ss_hot_rclow)    met
trim_range_up         >= 30 mV     32.93 (ss_cold_rclow)    met
trim_range_down       >= 30 mV     33.96 (ss_cold_rclow)    met
trim_step             <= 2 mV      1.132 (ff_hot_rchigh)    met
trim_monotonic        >= 0.3 mV    1.033 (ss_hot_rclow)     met
linear_range          >= 100 mVpp  200.4 (ss_cold_rchigh)   met
noise_figure          <= 15 dB     10.31 (ss_hot_rclow)     met
untrimmed_offset      <= 15 mV     21.51 (ss_cold_rchigh)   unmet (stretch)
====================  ===========  =======================  ===============

Before any bench, one bare unit of each size was simulated through the wrapper and compared with the libs.tech/ngspice generic device, and each had to agree within 2 percent:

- 2.85 um wide and 5.73 um long, res low, 125 C: 3152.9 ohm against 3105.7 ohm (+1.52 %)
- 5.73 um wide and 2.85 um long, res low, 125 C: 786.8 ohm against 774.7 ohm (+1.56 %)
- 2.85 um wide and 5.73 um long, res high, -40 C: 5310.9 ohm against 5284.7 ohm (+0.50 %)
- 5.73 um wide and 2.85 um long, res high, -40 C: 1321.5 ohm against 1315.9 ohm (+0.43 %)

These rows are not run by the study:

- trim_step_mismatch (static.trim_step_max_mv), because it is judged over mismatch samples, which the study runs for offset
- trim_monotonic_mismatch (static.trim_step_min_mv), because it is judged over mismatch samples, which the study runs for offset
- trim_range_up_mismatch (static.trim_range_up_mv), because it is judged over mismatch samples, which the study runs for offset
- trim_range_down_mismatch (static.trim_range_down_mv), because it is judged over mismatch samples, which the study runs for offset
- correlation_peak (correlation.peak_delay_abs_ps), because its bench (correlation) is not rerun by the study
- correlation_sign_changes (correlation.crossing_error_ps), because its bench (correlation) is not rerun by the study
- correlation_shape (correlation.shape_error_pct), because its bench (correlation) is not rerun by the study
- area (correlator.area_um2), because its bench (correlator) is not rerun by the study

The study was run with ``python -m mazetta.studies.temperature --netlist build/extracted/correlator_rc.spice --limits signoff/correlator.limits.toml --pending signoff/pending --bench static=benches/static.sp --bench small_signal=benches/small_signal.sp --bench large_signal=benches/large_signal.sp --post 'static=build/venv/bin/python benches/static_post.py' --command 'offset=build/venv/bin/python -m mazetta.calibration' --sample-corners ss_hot_rclow,ss_cold_rchigh --samples 20 --out build/studies/temperature --report build/studies/temperature/temperature_study.rst --jobs 8`` on 2026-12-20 with ngspice-45.
