# mazetta

mazetta is the coherent correlator front end of a wearable IR-UWB tag, designed on SKY130 with 1.8 V devices. It has two layers. The primitives layer is a Python library of layout primitives (matched pairs, mirrors, resistor and capacitor arrays, rings and inverters), drawn with our own templates and placed with laygo2 on our own grids. The blocks layer is built only from those primitives: first a Gilbert-cell correlator with integrate-and-dump and a 6-bit offset trim, then a charge-pump PLL for the template clock.

Today the repository holds the technology module, the gm/ID tables of nfet_01v8 and pfet_01v8, the sizing of the correlator, the primitives signed off on their own (the common-centroid ABBA pair, the NMOS mirror and diode, the res_xhigh_po array, the cap_mim_m3_1 array, the inverter, the transmission gate and the p-tap guard ring around the pairs and mirrors), and the correlator block drawn from them and judged by sign-off on our own extraction with wiring resistance (`make rc-extract`: every signal net meshed, the supplies with capacitance only) on its gain, linear range, supply current, bandwidth, trim, offset and correlation rows, the correlation rows at all nine corners, of which the correlation peak is not met yet at the four high-resistance corners (13.73 against 10 ps at worst, at ff_hot_rchigh). The block is drawn compact around its outputs, with the RF pair's short fingers contacted at both ends and the DAC's sinks as one common-centroid array in one ring. The temperature study and `make mc` run on the same netlist; with the loads' temperature coefficient the bandwidth at ss_cold_rchigh falls to 0.977 GHz, below its row, and the correlation peak (`make temperature-correlation`, outside CI) reaches 19.98 ps at ff_cold_rchigh. The block carries a 6-bit current-steering trim DAC, and `mazetta/calibration` is the Python loop that sets its code from the mean output with the template clock running, one ngspice session per sample: a successive approximation on the mean of the two switched LO states, then a walk on short transients with the template running. It has its static (with the 64-code trim sweep in the switched state), offset, small-signal, large-signal and correlation benches, a temperature study, and the hand-over LEF, symbol, Verilog-A model and datasheet (`doc/datasheet.md`). The sizing writes the record that the block is drawn from (`mazetta/sizing/record.toml`) and a design note (`doc/sizing.rst`). The primitives are described in `doc/primitives.md`, the block in `doc/correlator.md`, and the temperature study's last report is `doc/temperature_study.rst`. What is not built or not met yet is listed in `signoff/pending`.

## Building on a fresh machine

```
make                    # builds everything from source, runs sign-off, our own checks and the temperature study
make gmid               # the gm/ID tables
make sizing             # the sizing record and its design note, under build/sizing
make primitives         # the primitives' GDS, netlists and LEFs
make signoff-primitives # signoff run signoff/primitives.toml
make correlator         # the block's cell list, netlist, GDS and LEF from the sizing record
make signoff-correlator # signoff run signoff/correlator.toml
make check-rings        # the guard-ring check on every built GDS
make check-composition  # the block's top cell holds only routing, vias and labels
make rc-extract         # our own extraction of the block with wiring resistance, reduced, in build/extracted/correlator_rc.spice, which sign-off judges
make check-wiring       # the extracted wiring on OUTP and OUTN against the floor plan's 15 fF, a listed miss printed as OPEN
make temperature-study  # the loads' temperature coefficient at the hot and cold corners, on our own rc netlist
make temperature-correlation # the correlation bench with the same coefficient at the same corners, outside CI (doc/temperature_correlation.rst)
make check-model        # the Verilog-A model, compiled by OpenVAF, against the last sign-off run, and its defaults against that run's tt figures
make renew-model        # rewrites the model's defaults (models/correlator_tt.vams) from the last sign-off run
make datasheet          # regenerates the datasheet and fails if doc/datasheet.md differs
make test               # runs the tests, one worker per core (pytest-xdist), the slow ones first
make mc                 # the offset bench over 500 mismatch samples on our own rc netlist, with its report in build/mc
```

`make mc` is not part of CI: the specification asks for its 500 samples as a study, not a gate, and one run on 2026-12-20 took 27 minutes of processor time (about 3 s for each sample) when the loop read only the switched-state mean; with the short transients of the running mean a sample takes about 8 s (329 s for 40 samples of `python -m mazetta.calibration.mc --samples 40 --jobs 2`), so 500 samples take about 70 minutes. That run is summarised in `doc/design_review.rst` (R5). `python -m mazetta.calibration --header FILE --netlist FILE --dir DIR` calibrates one sample by hand.

`make temperature-correlation` is not part of CI either: its eight correlation runs took 712 to 849 s each (6,259 s together), four at a time beside other runs (2026-12-21). Its last report is `doc/temperature_correlation.rst`, which the datasheet reads beside `doc/temperature_study.rst`.

Both targets make their own Python environment in `build/venv`. Continuous integration runs `bash .ci/run`, which installs the packages it needs, calls the targets of `make` one at a time, except that `make signoff-primitives` runs beside the correlator's build and sign-off, and `make temperature-study` (from the start) and `make test` (once the spec runs have ended) beside `make signoff-correlator` at the lowest priority, and prints the wall and processor time of each stage at its end. `doc/ci.md` keeps that table from one run.

`make` sweeps the gm/ID tables into `build/gmid` (`make gmid`, one single-threaded ngspice run per device and corner, `JOBS` at a time) and reruns the sizing into `build/sizing` (`make sizing`). A test holds the committed record and design note equal to the rebuilt ones. After a change to the sizing code, `make resize` rewrites both.

## Tools

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF checks, specification rows and faults |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; Magic also writes each primitive's LEF |
| OpenVAF | compiles the Verilog-A model of the correlator |
| xschem | netlists the testbench that checks the correlator's symbol |
| the sky130A process kit in `$PDK_ROOT` | rule decks, models and the Magic technology file |
| Python 3.11 or newer | generators and tests |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The Python packages come from PyPI and are pinned in `pyproject.toml`: laygo2, gdstk, klayout, numpy, matplotlib, PyYAML, pytest and pytest-xdist (with its execnet). laygo2 imports matplotlib and PyYAML without declaring them. Every package that the plan names is served by the registries.

## Repository

| Path | Content |
|---|---|
| `mazetta/runs.py` | what every script of ours shares: an ngspice run in its own folder with one thread, the strict figure parser, the limits reader and the pending-list reader |
| `mazetta/tech/sky130` | layer map, design rules, grids, unit templates and GDS export |
| `mazetta/gmid` | batch ngspice sweeps of the gm/ID tables and their lookup |
| `mazetta/sizing` | the correlator's sizing, its checks and the generated record |
| `mazetta/primitives` | the primitives, their cell list (`cells.toml`) and the LEF script |
| `mazetta/checks` | our own checks: the guard-ring and composition checks on the layout, and each net's capacitance in an extracted netlist |
| `mazetta/extraction` | our own Magic extraction with the resistance of every signal net, and its reduction (`make rc-extract`) |
| `mazetta/blocks/correlator` | the correlator's description, schematic and layout |
| `mazetta/calibration` | the trim loop, the offset bench, `make mc` and the transient check with the template running |
| `mazetta/studies` | the resistor study and the temperature study |
| `mazetta/views` | the datasheet generator, the runs of the Verilog-A model and the writer of its defaults |
| `models` | the Verilog-A model of the correlator, with its defaults at tt written from the last sign-off run |
| `views` | the committed hand-over views: the LEF and the xschem symbol |
| `benches` | ngspice decks |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `tests` | pytest, with `tests/cases` (our inputs) and `tests/faults` (planted faults) |
| `doc` | design notes and the design review table |
