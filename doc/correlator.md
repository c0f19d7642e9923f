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
| TRIM5 to TRIM0 | input | offset trim code, 1.8 V logic, TRIM5 the MSB; a set bit steers its sinks out of OUTP |
| IBIAS | input | 20 uA into the tail mirror's diode |
| VDD, VSS | supply | 1.8 V and ground |

Code 0 puts the whole DAC current into OUTN and code 63 into OUTP, so V(OUTP) - V(OUTN) falls by one step for each code.

## Circuit

| Instance | Cell | Nets |
|---|---|---|
| XRF | corr_rf_ring (ABBA pair of 8 fingers of 13.1 um per half, in a p-tap ring) | SP, GRP, SN, GRN, TAIL |
| XQP, XQN | corr_quad_ring (8 fingers of 3.0 um per device) | OUTP/OUTN by GP and GN from SP (XQP) and SN (XQN), crossed |
| XTAIL | corr_tail_ring (mirror, 2 and 126 fingers of 2.6 um by 0.5 um, 20 uA in, 1.26 mA out) | IBIAS, TAIL |
| XLOAD | corr_loads (A and B, 4 units of 5.73 um by 8.42 um in parallel each, 750 ohm) | VDD to OUTP and OUTN |
| XGR | corr_gate_res (899 ohm) | LOP to GP, LON to GN |
| XCC, XRB | corr_cpl_cap (6.1 pF each), corr_rf_bias | RFP/RFN to GRP/GRN, RFCM to GRP/GRN |
| XRRT, XDRF, XRRB | RF replica: resistor, diode, resistor | RFCM |
| XRLT, XDLO, XRLB | LO replica | LOCM |
| XIR, XIC | corr_int_res, corr_int_cap | OUTP/OUTN to INTP/INTN, INTP/INTN to VSS |
| XDINV, XTG | inverter, transmission gate | DUMP opens INTP to INTN |
| XDAC00 to XDAC15 | corr_dac_ring (mirror of 0.5 um by 8 um fingers, 2, 4, 2 and 2 fingers, in a p-tap ring) | DACG; B5, B4 and one of B3 to B0 each |
| XDR0, XDR1 | corr_dac_res (8 load units in series each, 48 kOhm in all) | VDD to DACG |
| XI0 to XI5 | corr_dac_inv | TRIMk to TKBk |
| XSP0 to XSP4, XSN0 to XSN4 | corr_dac_sw (transmission gate of 0.42 um devices, its pfet held off) | Bk to OUTP while TRIMk is high, to OUTN while it is low |
| XSP5, XSN5 | corr_dac_sw_msb (the same with two fingers) | B5 likewise |

## Trim DAC

The DAC moves one unit current, about 1.23 uA at tt, from one output to the other for each code. Its reference is a res_xhigh_po string of 16 load units from VDD into the diode-connected reference units, so the unit current is (VDD - VGS) over 16 load units and the step is a ratio of the same resistor times a diode drop. That keeps the step within 1.25 to 1.46 mV at rest over the nine corners, where a fixed current would follow the loads' 1.7 to 1 spread. At rest each output sees the load beside the drains of two quads, so the differential resistance is 1123 Ohm at tt against the loads' 1500. The sizing counts that drain conductance. Its first DAC record left it out and sized 27 units, which gave 28.5 mV of range at tt and missed the 30 mV rows, and its second counted half of it (each quad's source is not held by its partner when the outputs move apart) and sized 21, which met sign-off but left 29.9 mV in the temperature study. In the switched state the RF pair holds the quads' sources, so the step is larger there: 1.78 mV at tt against 1.38 mV at rest. The static bench therefore sweeps the 64 codes on the mean of the two switched LO states, the state that the loop and the integrator see, in one dc sweep of the code, and prints the sweep at rest beside it under rest_ names. The trim rows take the switched sweep, where the step in mismatch samples reaches 2.011 mV (ss_cold_rchigh sample 19), just past its 2 mV row; the sizing of the first DAC counted the step at rest. The calibration loop uses the switched step for its first guess.

The calibration loop (`python -m mazetta.calibration`, one ngspice session per sample) trims the mean output with the template clock running and RF quiet, because that is what the integrator accumulates. It starts with a successive approximation on the mean of the two switched LO states, two operating points per code. That mean misses part of the offset: at the edges both quads of a pair conduct, which carries about a fifth of the offset at rest into the running mean, so sample 35 at tt reads -5.9 mV with the template running at the code where its switched-state mean is zero. The loop therefore reads the running mean at code 32, which is also the untrimmed figure, moves the approximation's code by the difference it finds there, and walks from that code on running means until the sign changes, keeping the smaller of the two codes that bracket the change. Each running mean comes from a transient of 1.75 template periods at 20 ps steps, averaged over the last period, with OUTP, OUTN, INTP and INTN started at the switched-state levels plus the difference seen at the last code read. Without that start the integrator's 20 ns leak would take over 100 ns to settle. These short transients agree within 0.011 mV with references run for 150 periods from the plain operating point (seeds 1, 35 and 40 at tt and seed 35 at ss_hot_rclow and ss_cold_rchigh, `python -m mazetta.calibration.template`), and a sample takes about 8 s of one core with two or three transients.

The 63 bit units and the 16 reference units are rows of one mirror cell, drawn as the sizing record's unit of two 0.5 um by 8 um fingers. Each of the 16 rows holds one reference unit (the diode), two units of bit 5, one of bit 4 and one shared unit. The shared units give bits 3 to 0 and one unit that is off, spread over the rows so that each bit's centroid sits on the middle row; bit 0 and the off unit take the two middle rows. Alternate rows are mirrored, which puts bit 4 and the shared unit on alternate sides of the centre. The fingers are too narrow to carry the row's five met2 tracks over their diffusion, so the mirror primitive runs them under the units and extends each stripe down to its track on met1.

Each bit's switch pair is two transmission-gate primitives of 0.42 um devices, driven by TRIMk and its inverse on the nfets, with each pfet's gate on VDD. The primitives have no lone NMOS switch at that width, and a conducting pfet would join the sink array's wiring (up to 16 rows of it on bit 5) straight to the output: with both devices switched, the bandwidth fell to 0.39 GHz at ff_hot_rchigh. With the pfet held off, the nfet sits in saturation as the sink's cascode and the output sees only its drain. The MSB's switch has two fingers: on one, its VGS at 32 units held B5 so low that the MSB sinks' channel-length modulation took 0.43 mV off the 31 to 32 step at ss_hot_rclow, and one mismatch sample there kept only 0.29 mV of it.

The DAC's switch row and the longer output trunks that reach it added about 15 fF to each output (58.5 against 43.5 fF of extracted wiring), which took the worst bandwidth to 0.96 GHz on the second sizing record. The sizing now counts 60 fF of output wiring and may choose loads of 700 and 750 Ohm. It chose 750 Ohm loads with a fixed 1.26 mA tail (none of it tracking 1/Rload), which meets the bandwidth at every corner again and raises the worst gain (see Results).

## Layout

The cells sit in rows centred on x = 0, from the top: the integrator capacitors, the DAC's reference resistor in two rows, its 16 sink rows, its six inverters, its twelve switches (shifted by half their pitch against the inverters, so that the columns from the switches pass between them), the integrator resistors with the dump switch and its inverter, the loads, the gate resistors, the two quad pairs (XQN mirrored), the RF pair, the tail mirror, the bias and replica cells, and the coupling capacitors. Every net is wired the same way. Each pin of a cell gets a via stack up to met3 at a site on its own wire (or on a short extension of a narrow wire past its end) that keeps its spacing from the cell's other metal, and a met3 column runs from there to the net's met4 trunk. Trunks lie between the two capacitor arrays, which are the only cells that draw met3 and met4, so columns and trunks pass over every other cell. Nets of the small cells are routed first, since their pins have few sites, and the supplies last. Each supply has four trunks, for the DAC's sinks with the integrator capacitors, the DAC's inverters, its switches and the core, which no single trunk can reach together, and a met3 strap past the block's edge joins them (VSS on the left, VDD on the right). The top cell holds only these wires, vias and labels; `make check-composition` holds it to that, and `make check-rings` finds every placed pair, mirror and diode, the DAC's 16 sink rows among them, inside its ring.

The block is 62,987 um2 as signoff measures it, six times the 10,000 um2 stretch row. The coupling capacitors (two 6.1 pF groups in an array whose ring of 20 dummy units is larger than its 16 active ones), the DAC's 16 sink rows of 8 um long units and the integrator capacitors set most of its size.

## Results

From `make signoff-correlator` and `make temperature-study` of commit cc04b0b on 2026-12-20: signoff/correlator.toml on our own rc netlist (build/signoff/correlator/spec/values.csv), and the temperature study on the same netlist at the hot and cold corners with the loads' coefficient applied (doc/temperature_study.rst):

| Row | Limit | Sign-off worst | Temperature study worst |
|---|---|---|---|
| gain | 2.0 V/V | 2.177 V/V at ff_hot_rclow | 1.973 V/V at ff_hot_rclow (listed) |
| linear_range | 100 mVpp | 201.3 mVpp at ss_cold_rchigh | 198.7 mVpp at ss_cold_rchigh |
| supply_current | 1.5 mA | 1.330 mA at ff_hot_rclow | 1.345 mA at ff_hot_rclow |
| rf_bandwidth | 1.0 GHz | 0.844 GHz at ss_cold_rchigh (listed) | 0.775 GHz at ss_cold_rchigh (listed) |
| trim_range_up, trim_range_down | 30 mV | 52.6 and 54.2 mV at ss_hot_rclow | 51.7 and 53.3 mV at ss_hot_rclow |
| trim_step | 2 mV | 1.84 mV at ff_hot_rchigh | 1.84 mV at ff_cold_rchigh |
| trim_monotonic | 0.3 mV | 1.62 mV at ss_hot_rclow | 1.58 mV at ss_hot_rclow |
| trim rows in 40 mismatch samples | as above | largest step 1.970 mV (ss_cold_rchigh sample 25), smallest 1.40 mV, range 52.1 and 53.7 mV | |
| trimmed_offset, trimmed_offset_worst | 5 mV | 1.47 mV in 3 sigma (upper end), 0.85 mV at worst (40 samples at tt) | 1.58 mV in 3 sigma, 0.75 mV at worst (20 samples at each of two corners) |
| untrimmed_offset (stretch) | 15 mV | 3 sigma from -16.98 to +14.21 mV (missed) | 21.5 mV in 3 sigma (missed) |
| noise_figure (stretch) | 15 dB | 12.99 dB at ff_hot_rclow | 13.0 dB at ff_hot_rclow |
| area (stretch) | 10,000 um2 | 62,987 um2 | |
| correlation_peak | 10 ps | 55.3 ps at ff_cold_rclow (listed) | not rerun |
| correlation_sign_changes | 25 ps | 61.3 ps at ff_cold_rclow (listed) | not rerun |
| correlation_shape | 10 % | 16.1 % at ff_cold_rclow (listed) | not rerun |

On the capacitance-only netlist the same layout met the correlation rows (3.4 ps, 7.0 ps and 2.8 % at worst, CI run of 15750f6) and read 0.9997 GHz at ss_cold_rchigh. With wiring resistance the RF gate fingers (2.23 kOhm of poly each from their contacts) take the bandwidth at ss_cold_rchigh to 0.844 GHz, and the same poly delays the RF path: the path skew reads +45.5 ps at tt on our rc netlist against +0.75 ps with capacitance only, and +43.9 ps with rc on the RF gate nets alone (small_signal at tt, one run each). The correlation peak moves with it, to 47.1 ps at tt. The compact redraw with the RF fingers contacted at both ends is the fix (issue 24).

On the capacitance-only netlist the path skew (RF-to-OUT against LO-to-OUT group delay at 0.7 GHz) read +0.75 ps at tt, -2.35 ps at ss_hot_rchigh and +3.26 ps at ff_cold_rclow, within the 5 ps budget at the three corners where it is held; elsewhere it runs from -8.5 ps (ff_cold_rchigh) to +11.0 ps (ss_hot_rclow).

The static bench's step at rest at tt, 1.383 mV at its largest and 1.380 mV on average, agrees within 0.1 percent with the unit current by hand times the differential resistance at rest that the same bench measures: (1.8 V - 0.855 V) over the 48 kOhm reference string and 16 units is 1.231 uA, times 1122 Ohm is 1.380 mV (test_trim_step). The offset bench calibrated every one of the 40 samples inside the trim range, at codes 23 to 37.

The correlation bench (`benches/correlation.sp` with its post script) moves a 5th-derivative Gaussian pulse against a template that is the same pulse hard-limited to ±300 mV on LO, integrates for 7 ns and compares INTP - INTN, less a rest run, with the numpy correlation of the same samples. TRIM sits at code 32. On our rc netlist (sign-off of cc04b0b) and, for comparison, on the capacitance-only netlist (CI run of 15750f6):

| Corner | Peak delay (10 ps) | Sign-change error (25 ps) | Shape error (10 %) |
|---|---|---|---|
| tt | 47.07 ps (3.40) | 52.19 ps (6.99) | 13.66 % (2.13) |
| ss_hot_rchigh | 39.68 ps (7.46) | 44.39 ps (10.49) | 11.52 % (2.42) |
| ff_cold_rclow | 55.34 ps (0.09) | 61.27 ps (4.73) | 16.09 % (2.76) |

The block inverts: INT falls for a matched pulse, and the post script takes the polarity from its fit (it prints polarity = -1). The integrator's 20 ns leak counts against the block, since numpy integrates ideally. `doc/correlation.svg` plots both curves (`benches/correlation_plot.py`), and `doc/trim.svg` the trim curves and the offsets before and after calibration (`benches/trim_plot.py`).

## How the bandwidth was recovered

The first layout, from the first sizing record (loads of 3 units in series and 12 in parallel, 1 kOhm), reached 0.84 GHz at tt against 1.95 GHz on its schematic, so the layout added about 110 fF of effective capacitance on each output. We removed groups of extracted capacitors from the tt netlist and reran the AC analysis (one run each): without the capacitors on the loads' internal joints the bandwidth rose from 0.84 to 1.10 GHz, without those on OUTP and OUTN to 1.32 GHz, and without any wiring capacitance to 1.70 GHz. Each joint between two load units carried 3 to 4 fF of head metal, and the terminal tracks of the 171 um row coupled to their neighbours by about 19 fF.

Three changes followed. The resistor array lost its dummy track and spaces its tracks, which moved tt from 0.68 to 0.84 GHz on that layout. The sizing now counts 3.5 fF for every joint between load units and 40 fF of output wiring, both measured on that extraction, and searches load targets of 800, 900 and 1000 ohm: at 800 ohm with one unit per string it meets every check, and the new layout reaches 1.30 GHz at tt and 1.09 GHz at its worst corner. The RF path's delay on that extraction was 50 ps against the sizing's 19.6 ps estimate, and each LO gate drives two quads where the estimate counted one, so the sizing now adds 30 ps to the RF path and counts both gates; the gate resistor went from 688 to 871 ohm, and the skew from +9.6 to -1.4 ps at tt.

The sizing's own bandwidth check, with the coefficient applied, misses at ss_cold_rchigh (1.068 against its 1.1 GHz target) and its supply check at ff_hot_rclow (1.351 against 1.3 mA), so a design that meets the bandwidth in the study too needs less output capacitance, as the second layout's extraction showed.

## Wiring resistance

`make rc-extract` writes our own rc netlist, and sign-off judges it (`extracted` in signoff/correlator.toml): Magic's extresist meshes every net but VDD and VSS, the capacitors of the capacitance-only extraction are spread over each mesh, and `python -m mazetta.extraction.reduce` drops the shorted dummies, eliminates the mesh nodes faster than 5 ps and merges the resistors under 1 ohm, which leaves 1,167 nodes of the mesh's 4,287. The temperature study and `make mc` run on it too. Run beside a run on the capacitance-only netlist under the same load, a static run took 1.03 times, a small_signal run 0.86 to 1.25 times and a correlation run 1.21 times the processor time (one run each at tt and ss_cold_rchigh, 2026-12-20). Against Magic's full rc extraction at tt it reads the supply current 2.46 percent high (1.2926 against 1.2616 mA) and at ff_hot_rclow the switched-state gain 0.42 percent low (3.324 against 3.338 V/V), past the 2 and 0.3 percent allowed: the full extraction also has the supplies' wiring, whose drop at the tail mirror lowers the tail current.

`make rc-extract RC_SUPPLIES="VSS VDD"` meshes the supplies too. VSS is Magic's substrate node, and its mesh (80,547 nodes and 138,723 resistors, mostly tap diffusion) would make every run many times as long, so the reduction treats a meshed supply apart. Its sub-ohm metal is never merged, its tap-diffusion resistors of 300 ohm or more that are not needed to keep it connected are pruned, and the nodes that only bodies, gates and capacitor plates touch are eliminated with their pins moved to the nearest node that is left. That leaves 1,535 nodes and 4,020 resistors in all. At tt it reads the supply current 0.19 percent and the output common mode 0.06 percent from Magic's full rc extraction (1.2641 against 1.2616 mA, 1.3322 against 1.3330 V), and unreduced the same mesh matches the full extraction to five digits. At ff_hot_rclow the switched-state gain at 10 MHz reads 3.345 against 3.338 V/V (+0.21 percent), where the netlist without supply resistance reads 3.324 (-0.42 percent). The conversion-gain transient on the full extraction does not finish in an hour, so the switched-state gain stands in for it. On our three netlists the conversion gain is 0.6548 of the switched-state gain to four digits. The cost is 1.1 (small_signal) to 2.2 (static) times the processor time of a run on the netlist without supply resistance (one run each, on a loaded machine), about 80 to 100 minutes more of CI processor time in all, against a budget of 120 that sign-off on the netlist without supply resistance already nearly fills. The static bench's 68 operating points each reorder the larger matrix, which takes most of that time; with KLU in place of Sparse the static run took longer still. Sign-off therefore stays on the netlist without supply resistance, and the miss is listed (extraction:correlator:supplies).
