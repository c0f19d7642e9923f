Temperature study of the correlator
===================================

Sign-off simulates the res_xhigh_po units with the kit's combined models, whose body ignores its temperature coefficient. This study reruns the benches on the extracted netlist at the hot and cold corners with the same models, but with the body length of every unit scaled by 1 + tc1·(T - 25) + tc2·(T - 25)², with tc2 = 2.7e-6/K² and tc1 = -1.47e-3/K less 5e-7/K per ohm/sq of the corner's sheet above 2000 ohm/sq. Each figure is held to its row in the specification.

The body was scaled by 1.097 at ss_cold_rclow, 1.117 at ss_cold_rchigh, 0.895 at ss_hot_rclow, 0.865 at ss_hot_rchigh, 1.097 at ff_cold_rclow, 1.117 at ff_cold_rchigh, 0.895 at ff_hot_rclow, 0.865 at ff_hot_rchigh.

========================  ========  ======================  ===============
Row                       Limit     Worst value (corner)    Verdict
========================  ========  ======================  ===============
correlation_peak          <= 10 ps  19.98 (ff_cold_rchigh)  unmet (pending)
correlation_sign_changes  <= 25 ps  24.38 (ff_cold_rchigh)  met
correlation_shape         <= 10 %   5.577 (ff_cold_rchigh)  met
========================  ========  ======================  ===============

Before any bench, one bare unit of each size was simulated through the wrapper and compared with the libs.tech/ngspice generic device, and each had to agree within 2 percent:

- 2.85 um wide and 5.73 um long, res low, 125 C: 3152.9 ohm against 3105.7 ohm (+1.52 %)
- 5.73 um wide and 2.85 um long, res low, 125 C: 786.8 ohm against 774.7 ohm (+1.56 %)
- 2.85 um wide and 5.73 um long, res high, -40 C: 5310.9 ohm against 5284.7 ohm (+0.50 %)
- 5.73 um wide and 2.85 um long, res high, -40 C: 1321.5 ohm against 1315.9 ohm (+0.43 %)

These rows are not run by the study:

- gain (large_signal.conversion_gain), because its bench (large_signal) is not rerun by the study
- supply_current (static.idd_ma), because its bench (static) is not rerun by the study
- rf_bandwidth (small_signal.rf_bw_ghz), because its bench (small_signal) is not rerun by the study
- trimmed_offset (offset.trimmed_mv), because its bench (offset) is not rerun by the study
- trimmed_offset_worst (offset.trimmed_abs_mv), because its bench (offset) is not rerun by the study
- trim_range_up (static.trim_range_up_mv), because its bench (static) is not rerun by the study
- trim_range_down (static.trim_range_down_mv), because its bench (static) is not rerun by the study
- trim_step (static.trim_step_max_mv), because its bench (static) is not rerun by the study
- trim_monotonic (static.trim_step_min_mv), because its bench (static) is not rerun by the study
- linear_range (large_signal.p1db_mvpp), because its bench (large_signal) is not rerun by the study
- trim_step_mismatch (static.trim_step_max_mv), because its bench (static) is not rerun by the study
- trim_monotonic_mismatch (static.trim_step_min_mv), because its bench (static) is not rerun by the study
- trim_range_up_mismatch (static.trim_range_up_mv), because its bench (static) is not rerun by the study
- trim_range_down_mismatch (static.trim_range_down_mv), because its bench (static) is not rerun by the study
- noise_figure (small_signal.nf_dsb_db), because its bench (small_signal) is not rerun by the study
- area (correlator.area_um2), because its bench (correlator) is not rerun by the study
- untrimmed_offset (offset.untrimmed_mv), because its bench (offset) is not rerun by the study

The study was run with ``python -m mazetta.studies.temperature --netlist build/extracted/correlator_rc.spice --limits signoff/correlator.limits.toml --pending signoff/pending --bench correlation=benches/correlation.sp --post 'correlation=build/venv/bin/python benches/correlation_post.py' --out build/studies/temperature_correlation --report build/studies/temperature_correlation/temperature_study.rst --jobs 4`` on 2026-12-21 with ngspice-45.
