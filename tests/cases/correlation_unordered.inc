* four samples of each source, as correlation_pulse.py writes them
.param record_centre=1.0e-11
bpulse pulse 0 v=pwl(time - 1e-9 * v(pulse_start_ns),
+ 0.0e+00, 0.0, 1.0e-11, 5.0e-02,
+ 2.0e-11, -5.0e-02, 3.0e-11, 0.0)
btemplate template 0 v=pwl(time - 1e-9 * v(template_start_ns),
+ 0.0e+00, 0.0, 1.0e-11, 3.0e-01, 1.0e-11, -3.0e-01, 3.0e-11, 0.0)
