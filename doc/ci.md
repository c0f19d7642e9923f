# CI time

`bash .ci/run` runs the targets of `make`'s default in turn, and prints the wall and processor time of each stage at its end, read with the shell's `times` (every child it waited for). Three stages run beside others: the primitives' sign-off beside the correlator's build and sign-off, and the temperature study (from the start) and the tests (once the spec group has written its values) beside the correlator's sign-off, both at nice 19 so that they take only the cores that sign-off leaves idle. Within a sign-off run, signoff's own report.json gives each check's wall time, and each fault's wall time is taken from its folder. The budget is 40 minutes on 8 cores and 120 minutes of processor time, so that a 2-core machine finishes within the hour that CI allows.

## The last run

A clean clone of commit 48d5bfd with an empty HOME, on 2026-12-21, on this session's 8-core machine (Intel Xeon at 2.00 GHz), which is about 1.7 times slower than the one of the run before (`make gmid` took 126 s of processor time against 74 s). The correlation rows hold at all nine corners, and the correlation and large_signal decks take KLU. It was green, and took 2,772 s of wall and 16,093 s (268 minutes) of processor time:

| Stage | Wall (s) | Processor (s) |
|---|---|---|
| install | 4 | 4 |
| venv | 27 | 26 |
| gmid-tables | 42 | 122 |
| sizing | 49 | 188 |
| primitives | 19 | 21 |
| correlator | 41 | 39 |
| rc-extract | 13 | 13 |
| signoff-correlator, with the primitives' sign-off, the study and the tests beside it | 2,568 | 15,668 |
| check-rings | 4 | 6 |
| check-composition | 1 | 2 |
| check-model | 3 | 3 |
| check-wiring, datasheet | 0 | 0 |
| all | 2,772 | 16,093 |

In the correlator's sign-off, spec took 1,579 s and the faults 988 s of wall time (missing_load_unit 980 s, long_quad_device 927 s, half_tail_width 871 s, swapped_trim_weights 430 s, shorted_load 54 s); signoff reruns each fault's bench one run at a time (`-j 1`). Its correlation runs start last, as signoff takes the benches in the order of the rows in the locked file, so the ninth runs alone at the end of the spec group. The study ended 1,806 s and the tests 2,558 s after sign-off began. The primitives' sign-off's processor time is counted in the correlator's stage, where the shell reaped it.

Before it, a clean clone of 028d100, with the study and the tests at normal priority after the spec group and large_signal on the sparse solver, took 3,613 s of wall and 20,293 s of processor time and failed its tests on case files that .gitignore hid; there the fault that reruns large_signal took 1,492 s, against 1,206 s in a run without them beside it. With the sparse solver for the correlation deck, the spec group of a clean clone of 0c64bb9 took 2,407 s against 1,912 s with KLU.

The budget is missed on this machine on both counts (ci:budget in the pending list). Nothing in the design or a gate was cut to meet it.

## The run before

A clean clone of commit f128ce2 with an empty HOME, on 2026-12-20, on the previous session's 8-core machine with no other simulation running: sign-off judges our own rc netlist of the compact correlator. It was green, and took 2,702 s of wall and 9,292 s (155 minutes) of processor time, over the budget on both:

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

Against a run of d7c9649 (capacitance-only netlist of the first layout, 2026-12-20), sign-off costs 2,685 s more processor time and the temperature study 337 s more. A correlation run takes 456 s against about 250 s, and the compact layout's rc netlist has 544 devices, 3,077 resistors and 2,870 capacitors against 479, 2,813 and 2,440 on the first layout's. Beside a run on the capacitance-only netlist of the first layout under the same load, a run on its rc netlist took 1.03 (static) to 1.25 (small_signal) times as long, so most of the rise is the larger compact netlist and the correlation runs on it.

The budget was missed then too: a 2-core machine would have needed about 80 minutes.
