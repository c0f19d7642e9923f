# CI time

`bash .ci/run` runs the targets of `make`'s default in turn, and prints the wall and processor time of each stage at its end, read with the shell's `times` (every child it waited for). Three stages run beside others: the primitives' sign-off beside the correlator's build and sign-off, and the temperature study (from the start) and the tests (once the spec group has written its values) beside the correlator's sign-off, both at nice 19 so that they take only the cores that sign-off leaves idle. Within a sign-off run, signoff's own report.json gives each check's wall time, and each fault's wall time is taken from its folder. The budget is 40 minutes on 8 cores and 120 minutes of processor time, so that a 2-core machine finishes within the hour that CI allows.

## The last runs

Clean clones of commits 9e20158 and 049da5a with an empty HOME, on 2026-12-21, one after the other on this session's 8-core machine (Intel Xeon at 2.00 GHz). Between the two commits only the design review changed, so the two runs did the same work. Both were green:

| Stage | 9e20158 wall (s) | 9e20158 processor (s) | 049da5a wall (s) | 049da5a processor (s) |
|---|---|---|---|---|
| install | 6 | 6 | 6 | 6 |
| venv | 19 | 18 | 36 | 34 |
| gmid-tables | 38 | 112 | 53 | 139 |
| sizing | 48 | 179 | 56 | 200 |
| primitives | 20 | 22 | 20 | 22 |
| correlator | 38 | 37 | 48 | 46 |
| rc-extract | 13 | 14 | 16 | 17 |
| signoff-correlator, with the primitives' sign-off, the study and the tests beside it | 2,930 | 17,066 | 3,467 | 19,547 |
| check-rings | 3 | 5 | 5 | 5 |
| check-composition | 2 | 2 | 2 | 3 |
| check-model | 4 | 4 | 4 | 4 |
| check-wiring, datasheet | 0 | 0 | 0 | 0 |
| all | 3,122 | 17,466 | 3,714 | 20,024 |

The second run took 3,714 s, past the hour that CI allows. The machine was slower for it: `make gmid`, which runs alone, took 139 s of processor time against 112 s. In the correlator's sign-off, spec took 1,709 and 2,031 s, and the faults 1,220 and 1,434 s of wall time. The slowest faults were missing_load_unit (1,206 and 1,417 s) and long_quad_device (1,149 and 1,293 s), which rerun the 40 offset samples one at a time. signoff reruns each fault's bench one run at a time (`-j 1`). Its correlation runs start last, because signoff takes the benches in the order of the rows in the locked file, so the ninth runs alone at the end of the spec group. The study ended 2,049 and 2,449 s after sign-off began, and the tests 2,929 and 3,442 s. The primitives' sign-off's processor time is counted in the correlator's stage, where the shell reaped it.

The run before them, of 48d5bfd on the same kind of machine, took 2,772 s of wall and 16,093 s of processor time: spec 1,579 s and the faults 988 s.

Before it, a clean clone of 028d100, with the study and the tests at normal priority after the spec group and large_signal on the sparse solver, took 3,613 s of wall and 20,293 s of processor time and failed its tests on case files that .gitignore hid; there the fault that reruns large_signal took 1,492 s, against 1,206 s in a run without them beside it. With the sparse solver for the correlation deck, the spec group of a clean clone of 0c64bb9 took 2,407 s against 1,912 s with KLU.

The budget is missed on this machine on both counts, and so, in one run of two, is the hour that CI allows (ci:budget in the pending list). Nothing in the design or a gate was cut to meet either.

## On the previous session's machine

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
