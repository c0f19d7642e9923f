# CI time

`bash .ci/run` runs each target of `make`'s default in turn and then `make test`, and prints the wall and processor time of each stage at its end, read with the shell's `times` (every child it waited for). Within a sign-off run, signoff's own report.json gives each check's wall time, and each fault's wall time is taken from its folder. The budget is 40 minutes on 8 cores and 120 minutes of processor time, so that a 2-core machine finishes within the hour that CI allows.

## The last run

A clean clone of commit d7c9649 with an empty HOME, on 2026-12-20, on this 8-core machine with no other simulation running for most of it:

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

The 99 minutes of processor time would take a 2-core machine about 50 minutes, plus the stages that run on one core. That leaves 21 minutes of processor time and 13 minutes of wall on 8 cores for the PLL. Its lock bench alone, at the 0.7 s of one core per simulated ns that the plan estimates for the whole PLL, would take about 17 minutes a corner for the short form's 1.5 us, so it does not fit at three corners as things stand.

## Where the time went before

The clean clone of a8b2cc1 (2026-12-20, the same machine, with other simulations beside it) took 2,352 s of wall and 5,689 s of processor time. Its `.ci/run` did not time its stages; the log's timestamps give the wall time of each:

| Stage | Wall (s) |
|---|---|
| install, venv, gm/ID tables, sizing, primitives | about 110 |
| correlator | 34 |
| signoff-primitives | 132 |
| signoff-correlator (spec 661, faults 746) | 1,408 |
| check-rings, check-composition | 4 |
| temperature study | 293 |
| model | 3 |
| tests, on one core | 369 |

Since then the tests run on every core with the slow ones first, the R2 rerun sweeps the eleven delays about zero, the template check runs one reference transient, the static bench sweeps the codes as one dc sweep and its mismatch samples skip the sweep at rest, the correlation bench starts its operating points from a nodeset, large_signal waits 30 and 25 ns rather than 100 and 50 ns before its windows, and each layout is drawn once per run. The calibration's short transients, the switched-state trim sweep and the offset bench in the temperature study were added in the same time.
