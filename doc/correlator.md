# Correlator block

The correlator is written by `python -m mazetta.blocks.correlator` (`make correlator`) from the sizing record. `description.py` turns the record into primitive cells and their connections, and both views come from that one list: `schematic.py` writes every primitive subcircuit and the `correlator` subcircuit that places them, and `layout.py` places the same cells and routes the same nets. The cell list of the block's primitives (`build/correlator/cells.toml`) is written beside them, in the format of the primitives' own list, so the ring check and the composition check read it.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF signal, AC-coupled through the coupling capacitors |
| LOP, LON | input | template, DC-coupled around LOCM, through the quad gate resistors |
| LOCM | output | LO common mode from the LO replica |
| OUTP, OUTN | output | multiplier output at the loads |
| INTP, INTN | output | integrator output |
| DUMP | input | integrator reset, active high |
| TRIM5 to TRIM0 | input | offset trim code; not connected inside until the DAC lands |
| IBIAS | input | 20 uA into the tail mirror's diode |
| VDD, VSS | supply | 1.8 V and ground |

The TRIM pins are labelled met4 stubs at the block's left edge and reach no device yet. The DAC reference resistor and its sink are not in the block either: the sink is a mirror of 8 um long units, which the one-row mirror primitive cannot draw at a sensible length, so it comes with the DAC.

## Circuit

| Instance | Cell | Nets |
|---|---|---|
| XRF | corr_rf_ring (ABBA pair of 8 fingers of 9.9 um per half, in a p-tap ring) | SP, GRP, SN, GRN, TAIL |
| XQP, XQN | corr_quad_ring (8 fingers of 3.0 um per device) | OUTP/OUTN by GP and GN from SP (XQP) and SN (XQN), crossed |
| XTAIL | corr_tail_ring (mirror, 2 and 48 fingers of 5.1 um by 0.5 um) | IBIAS, TAIL |
| XRT | corr_tail_res | VDD to IBIAS, the share of the tail that tracks 1/Rload |
| XLOAD | corr_loads (A and B, 4 units of 5.73 um by 8.99 um in parallel each, 800 ohm) | VDD to OUTP and OUTN |
| XGR | corr_gate_res (871 ohm) | LOP to GP, LON to GN |
| XCC, XRB | corr_cpl_cap (4.6 pF each), corr_rf_bias | RFP/RFN to GRP/GRN, RFCM to GRP/GRN |
| XRRT, XDRF, XRRB | RF replica: resistor, diode, resistor | RFCM |
| XRLT, XDLO, XRLB | LO replica | LOCM |
| XIR, XIC | corr_int_res, corr_int_cap | OUTP/OUTN to INTP/INTN, INTP/INTN to VSS |
| XDINV, XTG | inverter, transmission gate | DUMP opens INTP to INTN |

## Layout

The cells sit in rows centred on x = 0, from the top: the integrator capacitors, the integrator resistors with the dump switch and its inverter, the loads, the gate resistors, the two quad pairs (XQN mirrored), the RF pair, the tail mirror, the bias and replica cells, and the coupling capacitors. Every net is wired the same way. Each pin of a cell gets a via stack up to met3 at a site on its own wire (or on a short extension of a narrow wire past its end) that keeps its spacing from the cell's other metal, and a met3 column runs from there to the net's met4 trunk. Trunks lie between the two capacitor arrays, which are the only cells that draw met3 and met4, so columns and trunks pass over every other cell. Nets of the small cells are routed first, since their pins have few sites, and the supplies last. The top cell holds only these wires, vias and labels; `make check-composition` holds it to that, and `make check-rings` finds the six placed pairs, mirrors and diodes inside their rings.

The block is 31,406 um2 as signoff measures it, three times the 10,000 um2 stretch row. The coupling capacitors (two 4.6 pF groups in an array about 93 um square, whose ring of 20 dummy units is larger than its 16 active ones) and the integrator capacitors set most of its size.

## Results

From `make` on 2026-12-19: signoff/correlator.toml on capacitance-only extraction (build/signoff/correlator/spec/values.csv), and `make temperature-study` for the hot and cold corners with the loads' coefficient applied (doc/temperature_study.rst):

| Row | Limit | Sign-off worst | Temperature study worst |
|---|---|---|---|
| gain | 2.0 V/V | 2.122 V/V at ff_hot_rclow (3.012 at tt) | 1.990 V/V at ff_hot_rclow |
| linear_range | 100 mVpp | 193.7 mVpp at ff_cold_rchigh | 191.8 mVpp at ff_cold_rchigh |
| supply_current | 1.5 mA | 1.142 mA at ff_hot_rclow | 1.216 mA at ff_hot_rclow |
| rf_bandwidth | 1.0 GHz | 1.094 GHz at ss_hot_rchigh (1.301 at tt) | 0.981 GHz at ss_cold_rchigh |
| noise_figure (stretch) | 15 dB | 10.23 dB at ff_hot_rchigh | |
| area (stretch) | 10,000 um2 | 31,406 um2 | |

The path skew (RF-to-OUT against LO-to-OUT group delay at 0.7 GHz) reads -1.4 ps at tt, -2.8 ps at ss_hot_rchigh and +0.2 ps at ff_cold_rclow, within the 5 ps budget.

The correlation bench (`benches/correlation.sp` with its post script) moves a 5th-derivative Gaussian pulse against a template that is the same pulse hard-limited to ±300 mV on LO, integrates for 7 ns and compares INTP - INTN, less a rest run, with the numpy correlation of the same samples:

| Corner | Peak delay (10 ps) | Sign-change error (25 ps) | Shape error (10 %) |
|---|---|---|---|
| tt | 3.09 ps | 7.57 ps | 2.28 % |
| ss_hot_rchigh | 4.21 ps | 8.17 ps | 1.97 % |
| ff_cold_rclow | 2.70 ps | 7.97 ps | 2.97 % |

The block inverts: INT falls for a matched pulse, and the post script takes the polarity from its fit (it prints polarity = -1). The integrator's 20 ns leak counts against the block, since numpy integrates ideally; on its own it accounts for about 2.4 ps of the peak delay. `doc/correlation.svg` plots both curves (`benches/correlation_plot.py`).

## How the bandwidth was recovered

The first layout, from the first sizing record (loads of 3 units in series and 12 in parallel, 1 kOhm), reached 0.84 GHz at tt against 1.95 GHz on its schematic, so the layout added about 110 fF of effective capacitance on each output. We removed groups of extracted capacitors from the tt netlist and reran the AC analysis (one run each): without the capacitors on the loads' internal joints the bandwidth rose from 0.84 to 1.10 GHz, without those on OUTP and OUTN to 1.32 GHz, and without any wiring capacitance to 1.70 GHz. Each joint between two load units carried 3 to 4 fF of head metal, and the terminal tracks of the 171 um row coupled to their neighbours by about 19 fF.

Three changes followed. The resistor array lost its dummy track and spaces its tracks, which moved tt from 0.68 to 0.84 GHz on that layout. The sizing now counts 3.5 fF for every joint between load units and 40 fF of output wiring, both measured on that extraction, and searches load targets of 800, 900 and 1000 ohm: at 800 ohm with one unit per string it meets every check, and the new layout reaches 1.30 GHz at tt and 1.09 GHz at its worst corner. The RF path's delay on that extraction was 50 ps against the sizing's 19.6 ps estimate, and each LO gate drives two quads where the estimate counted one, so the sizing now adds 30 ps to the RF path and counts both gates; the gate resistor went from 688 to 871 ohm, and the skew from +9.6 to -1.4 ps at tt.

The temperature study still reads 0.981 GHz at ss_cold_rchigh, where the loads are 11.7 percent higher at -40 C than sign-off sees, and 1.990 V/V of gain at ff_hot_rclow, where they are 10.5 percent lower. Both are listed as temperature: rows in the pending list. The sizing estimates both rows 10 to 13 percent above what the extracted block reads. A third pass of the sizing with its gain scaled by 0.90 and 60 fF of output wiring, as the second layout measures, with loads of 700 to 1000 ohm and a supply allowance of 1.4 mA, found no design that meets gain, bandwidth and supply current together at every hot and cold condition: the best, at 700 ohm, needs 1.53 mA at ff_hot_rclow with the coefficient applied (one run of `make sizing` with those changes, not committed). Less output capacitance is the way on. On the second layout OUTP carries 43.5 fF of wiring capacitance: 15 fF to OUTN, which counts twice for a differential output, 15 fF to VSS and 10 fF to the quad source nodes, so keeping the two outputs' wires apart comes first.

The first sign-off run used rc extraction: 0.650 GHz at tt against 0.677 GHz with capacitance only, on the first layout. It took 5 minutes per small_signal run and about a minute per static run, which CI cannot afford for nine corners and 80 mismatch samples, so the block is signed off on capacitance-only extraction.
