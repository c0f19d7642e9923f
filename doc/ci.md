# CI time

`bash .ci/run` runs each target of `make`'s default in turn and then `make test`, and prints the wall and processor time of each stage at its end, read with the shell's `times` (every child it waited for). Within a sign-off run, signoff's own report.json gives each check's wall time, and each fault's wall time is taken from its folder. The budget is 40 minutes on 8 cores and 120 minutes of processor time, so that a 2-core machine finishes within the hour that CI allows.

## The last run

A clean clone of commit f128ce2 with an empty HOME, on 2026-12-20, on this 8-core machine with no other simulation running: sign-off judges our own rc netlist of the compact correlator. It was green, and took 2,702 s of wall and 9,292 s (155 minutes) of processor time, over the budget on both:

| Stage | Wall (s) | Processor (s) |
|---|---|---|
| install | 4 | 4 |
| venv | 18 | 17 |
| gmid-tables | 24 | 74 |
| sizing | 26 | 98 |
| primitives | 10 | 12 |
| signoff-primitives | 69 | 128 |
| correlator | 18 | 19 |
| rc-extract | 8 | 9 |
| signoff-correlator | 1,644 | 6,578 |
| check-wiring | 0 | 0 |
| check-rings | 3 | 4 |
| check-composition | 1 | 2 |
| temperature-study | 211 | 1,553 |
| check-model | 2 | 2 |
| datasheet | 0 | 0 |
| test | 662 | 791 |
| all | 2,702 | 9,292 |

In the correlator's sign-off, spec took 834 s and the faults 809 s of wall time (half_tail_width 800 s, missing_load_unit 661 s, long_quad_device 612 s, swapped_trim_weights 265 s, shorted_load 31 s, side by side). Within spec, the run folders' times add up to 1,504 s for the 89 static runs, 1,367 s for the three correlation runs, 737 s for the nine large_signal runs, 493 s for the 40 offset samples and 67 s for the nine small_signal runs. Each fault reruns the bench of its row: half_tail_width the nine large_signal runs, long_quad_device and missing_load_unit the 40 offset samples each, swapped_trim_weights the nine nominal static runs.

Against the run of d7c9649 below (capacitance-only netlist of the first layout), sign-off costs 2,685 s more processor time and the temperature study 337 s more. A correlation run takes 456 s against about 250 s, and the compact layout's rc netlist has 544 devices, 3,077 resistors and 2,870 capacitors against 479, 2,813 and 2,440 on the first layout's. Beside a run on the capacitance-only netlist of the first layout under the same load, a run on its rc netlist took 1.03 (static) to 1.25 (small_signal) times as long, so most of the rise is the larger compact netlist and the correlation runs on it.

The budget is missed (ci:budget in the pending list): a 2-core machine would need about 80 minutes. Nothing in the design or a gate was cut to meet it. Still to try: a shorter correlation sweep and cheaper static mismatch runs, each held to the present runs by a second simulation. The PLL has no room in this budget until then.

## The run before

A clean clone of commit d7c9649 with an empty HOME, on 2026-12-20, on this 8-core machine with no other simulation running for most of it, with sign-off on the capacitance-only netlist of the first layout:

| Stage | Wall (s) | Processor (s) |
|---|---|---|
| install | 4 | 3 |
| venv | 18 | 17 |
| gmid-tables | 23 | 74 |
| sizing | 32 | 124 |
| primitives | 13 | 14 |
| signoff-primitives | 93 | 156 |
| correlator | 31 | 32 |
| signoff-correlator | 960 | 3,893 |
| rc-extract | 12 | 12 |
| check-rings | 3 | 4 |
| check-composition | 1 | 2 |
| temperature-study | 183 | 1,216 |
| check-model | 2 | 2 |
| datasheet | 0 | 0 |
| test | 243 | 395 |
| all | 1,618 | 5,945 |

In the correlator's sign-off, spec took 467 s and the faults 493 s of wall time (half_tail_width 485 s, long_quad_device 450 s, missing_load_unit 349 s, swapped_trim_weights 162 s, shorted_load 41 s, side by side); drc, lvs, pex and lef took 35 s together. The primitives' faults took 75 s.
