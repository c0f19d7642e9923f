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
| XRF | corr_rf_ring (ABBA pair of short fingers contacted at both ends, sizes in doc/sizing.rst, in a p-tap ring) | SP, GRP, SN, GRN, TAIL |
| XQP, XQN | corr_quad_ring (8 fingers of 3.0 um per device) | OUTP/OUTN by GP and GN from SP (XQP) and SN (XQN), crossed |
| XTAIL | corr_tail_ring (mirror, 2 and 132 fingers of 2.6 um by 0.5 um, 20 uA in, 1.32 mA out) | IBIAS, TAIL |
| XLOAD | corr_loads (A and B, 4 units of 5.73 um by 8.99 um in parallel each, 800 ohm) | VDD to OUTP and OUTN |
| XGR | corr_gate_res (917 ohm) | LOP to GP, LON to GN |
| XCC, XRB | corr_cpl_cap (5.2 pF each), corr_rf_bias | RFP/RFN to GRP/GRN, RFCM to GRP/GRN |
| XRRT, XDRF, XRRB | RF replica: resistor, diode, resistor | RFCM |
| XRLT, XDLO, XRLB | LO replica | LOCM |
| XIR, XIC | corr_int_res, corr_int_cap | OUTP/OUTN to INTP/INTN, INTP/INTN to VSS |
| XDINV, XTG | inverter, transmission gate | DUMP opens INTP to INTN |
| XDAC | corr_dac_ring (one mirror array of 0.5 um by 8 um fingers in 16 rows, inside one p-tap ring) | DACG; B5 to B0 on OUT1 to OUT6, the unit that is off on OUT7 (VSS) |
| XDR0, XDR1 | corr_dac_res (14 load units in series each, 89.6 kOhm in all) | VDD to DACG |
| XI0 to XI5 | corr_dac_inv | TRIMk to TKBk |
| XSP0 to XSP4, XSN0 to XSN4 | corr_dac_sw (transmission gate of 0.42 um devices, its pfet held off) | Bk to OUTP while TRIMk is high, to OUTN while it is low |
| XSP5, XSN5 | corr_dac_sw_msb (the same with two fingers) | B5 likewise |

## Trim DAC

The DAC moves one unit current, about 0.71 uA at tt, from one output to the other for each code. Its reference is a res_xhigh_po string of 28 load units in two arrays (89.6 kOhm) from VDD into the 16 diode-connected reference units, so the unit current is (VDD - VGS) over the string and 16, and the step is a ratio of the same resistor times a diode drop: (1.8 - 0.776 V) / 89.6 kOhm / 16 is 0.714 uA at tt, times the 1182 Ohm of differential resistance at rest that the static bench measures is 0.844 mV, against 0.840 mV on the bench's sweep at rest (test_trim_step; make signoff-correlator of 8535be4, 2026-12-20). That keeps the step within 0.75 to 0.91 mV at rest and 1.06 to 1.13 mV in the switched state over the nine corners, where a fixed current would follow the loads' 1.7 to 1 spread. At rest each output sees the load beside the drains of two quads, so the differential resistance is below twice the load's. In the switched state the RF pair holds the quads' sources, so the step is larger there: 1.11 mV at tt against 0.84 mV at rest. The static bench therefore sweeps the 64 codes on the mean of the two switched LO states, the state that the loop and the integrator see, in one dc sweep of the code, and prints the sweep at rest beside it under rest_ names. The trim rows take the switched sweep. The sizing now sizes the step on the switched state: the largest step in the 80 mismatch samples is 1.39 mV (ss_cold_rchigh sample 2) against the 2 mV row, and the range 32.7 mV at ss_cold_rclow against 30. The first layout's DAC, sized on the step at rest, reached 2.011 mV in mismatch samples on the capacitance-only netlist. The calibration loop uses the switched step for its first guess.

The calibration loop (`python -m mazetta.calibration`, one ngspice session per sample) trims the mean output with the template clock running and RF quiet, because that is what the integrator accumulates. It starts with a successive approximation on the mean of the two switched LO states, two operating points per code. That mean misses part of the offset: at the edges both quads of a pair conduct, which carries about a fifth of the offset at rest into the running mean, so sample 35 at tt reads -5.9 mV with the template running at the code where its switched-state mean is zero. The loop therefore reads the running mean at code 32, which is also the untrimmed figure, moves the approximation's code by the difference it finds there, and walks from that code on running means until the sign changes, keeping the smaller of the two codes that bracket the change. Each running mean comes from a transient of 1.75 template periods at 20 ps steps, averaged over the last period, with OUTP, OUTN, INTP and INTN started at the switched-state levels plus the difference seen at the last code read. Without that start the integrator's 20 ns leak would take over 100 ns to settle. These short transients agree within 0.011 mV with references run for 150 periods from the plain operating point (seeds 1, 35 and 40 at tt and seed 35 at ss_hot_rclow and ss_cold_rchigh, `python -m mazetta.calibration.template`), and a sample takes about 8 s of one core with two or three transients.

The 63 bit units and the 16 reference units are rows of one mirror cell, drawn as the sizing record's unit of two 0.5 um by 8 um fingers. Each of the 16 rows holds one reference unit (the diode), two units of bit 5, one of bit 4 and one shared unit. The shared units give bits 3 to 0 and one unit that is off, spread over the rows so that each bit's centroid sits on the middle row; bit 0 and the off unit take the two middle rows. Alternate rows are mirrored, which puts bit 4 and the shared unit on alternate sides of the centre. The fingers are too narrow to carry the row's five met2 tracks over their diffusion, so the mirror primitive runs them under the units and extends each stripe down to its track on met1.

Each bit's switch pair is two transmission-gate primitives of 0.42 um devices, driven by TRIMk and its inverse on the nfets, with each pfet's gate on VDD. The primitives have no lone NMOS switch at that width, and a conducting pfet would join the sink array's wiring (up to 16 rows of it on bit 5) straight to the output: with both devices switched, the bandwidth fell to 0.39 GHz at ff_hot_rchigh. With the pfet held off, the nfet sits in saturation as the sink's cascode and the output sees only its drain. The MSB's switch has two fingers: on one, its VGS at 32 units held B5 so low that the MSB sinks' channel-length modulation took 0.43 mV off the 31 to 32 step at ss_hot_rclow, and one mismatch sample there kept only 0.29 mV of it.

The DAC's switch row and the longer output trunks that reach it added about 15 fF to each output (58.5 against 43.5 fF of extracted wiring), which took the worst bandwidth to 0.96 GHz on the second sizing record. The sizing now counts 60 fF of output wiring and may choose loads of 700 and 750 Ohm. It chose 750 Ohm loads with a fixed 1.26 mA tail (none of it tracking 1/Rload), which meets the bandwidth at every corner again and raises the worst gain (see Results).

## Layout

The block is drawn compact around its outputs. From the top, the rows are the integrator capacitors, the DAC's reference resistor in two arrays, the DAC's sink array, the loads, one strip with everything else on OUTP and OUTN, the DAC's inverters, the gate resistors, the RF pair, the tail mirror, the bias and replica cells, and the coupling capacitors. The strip holds the six OUTP switches, the two quad pairs with the integrator resistors between them, and the six OUTN switches, so the outputs' trunks run in the gap between the loads and the strip and each spans only its own side of the strip. Both sides of the strip hold the same cells, so the quad pairs are mirror images about the block's axis. Each inverter sits in the row below, half a switch pitch to the right of the OUTN switch that it drives, where its columns pass between the switches' columns. The loads' two groups are drawn turned by half a turn about the row's centre, so OUTP leaves the load array at the top and OUTN at the bottom and the two never run side by side; in the first layout their tracks coupled by 7.5 fF.

The RF pair has short gate fingers, each contacted above and below the diffusion. Above it A's pads sit on A's met2 row and B's jog up to B's, below it the other way round, and met1 columns beyond the dummies join each half's two rows. A first trial of the old 13.1 um fingers contacted at one end put 2.23 kOhm of poly behind each, and with rc on the gate nets the bandwidth at ss_cold_rchigh fell by 15 percent.

The DAC's 80 units (16 reference, 63 bit units and one that is off) form one mirror array in 16 rows inside one ring. Every row holds the same number of reference units, which ties each row's gates to DACG through its own diode, and the other units fill point-symmetric pairs of slots about the array's centre, so every bit but bit 0 has its centroid there. Each net leaves every row on its own met2 track to a met1 column beyond the rows' ends. `make check-rings` finds the array, like every pair and mirror, inside its ring.

Every net is routed by one met4 trunk that spans only its own pins, with a met3 column from each pin's via stack. Each supply has a trunk for the DAC's array and resistor, one for the inverters, one for the switch strip, one for the capacitors and one for the core, joined by a met3 strap past the block's edge. A column meets its trunk beside the capacitors' top plates, never over one. A via3 on a plate contacts the plate rather than the met3 under it, which had joined the integrator capacitor's dummy ring to VSS only through the dummies' top plates, and the LEF check did not count that metal as VSS.

The block is 51,633 um2 as signoff measures it (`signoff run signoff/correlator.toml --only drc,lvs,pex,lef`). The outputs carry 42.4 fF (OUTP) and 44.6 fF (OUTN) of extracted wiring (`make check-wiring`), against 58.9 and 62.6 fF on the first layout and the 15 fF that the bandwidth budget asks; about 14 fF of it couples to the quad sources.

Sign-off judges the block on our own rc netlist (`make rc-extract`). On it the bandwidth at ss_cold_rchigh is 1.0834 GHz against 1.1000 GHz with capacitance only, a loss of 1.5 percent to wiring resistance (`signoff sim signoff/correlator.toml small_signal --corner ss_cold_rchigh`, with and without `-D extracted=`); the first layout lost 15.6 percent there (0.8435 against 0.9997 GHz).

## Results

From `make signoff-correlator` of commit 6856b7f with the locked file of 2026-12-21, which judges the correlation rows at all nine corners, and `make temperature-study` of commit 8535be4 on 2026-12-20 (both the layout of this note): signoff/correlator.toml on our own reduced rc netlist of the compact layout (build/signoff/correlator/spec/values.csv; the rows of this table read as on 8535be4), and the temperature study on the same netlist at the hot and cold corners with the loads' coefficient applied (doc/temperature_study.rst):

| Row | Limit | Sign-off worst | Temperature study worst |
|---|---|---|---|
| gain | 2.0 V/V | 2.522 V/V at ff_hot_rclow | 2.29 V/V at ff_hot_rclow |
| linear_range | 100 mVpp | 205.1 mVpp at ss_cold_rchigh | 200.4 mVpp at ss_cold_rchigh |
| supply_current | 1.5 mA | 1.333 mA at ff_hot_rclow | 1.345 mA at ff_hot_rclow |
| rf_bandwidth | 1.0 GHz | 1.083 GHz at ss_cold_rchigh | 0.977 GHz at ss_cold_rchigh (listed) |
| trim_range_up, trim_range_down | 30 mV | 32.7 and 33.8 mV at ss_cold_rclow | 32.9 and 34.0 mV at ss_cold_rclow |
| trim_step | 2 mV | 1.133 mV at ff_hot_rchigh | 1.132 mV at ff_hot_rchigh |
| trim_monotonic | 0.3 mV | 1.03 mV at ss_cold_rclow | 1.03 mV at ss_hot_rclow |
| trim rows in 40 mismatch samples at two corners | as above | largest step 1.391 mV, smallest monotonic step 0.746 mV, range 32.8 and 33.9 mV, all at ss_cold_rchigh | |
| trimmed_offset, trimmed_offset_worst | 5 mV | 1.01 mV in 3 sigma, 0.53 mV at worst (40 samples at tt) | 1.06 mV in 3 sigma, 0.52 mV at worst (20 samples at each of two corners) |
| untrimmed_offset (stretch) | 15 mV | 3 sigma from -17.36 to +16.31 mV (missed) | 21.5 mV in 3 sigma (missed) |
| noise_figure (stretch) | 15 dB | 10.27 dB at ss_hot_rclow | 10.31 dB at ss_hot_rclow |
| area (stretch) | 10,000 um2 | 51,633 um2 (missed) | |

All five faults are caught on this netlist, long_quad_device among them (make signoff-correlator of 8535be4).

The path skew (RF-to-OUT against LO-to-OUT group delay at 0.7 GHz) on the same netlist reads +5.97 ps at tt, +2.74 ps at ss_hot_rchigh and +8.93 ps at ff_cold_rclow, past the 5 ps budget at tt and ff_cold_rclow (listed in test_path_skew_within_budget); elsewhere it runs from -1.45 ps (ff_cold_rchigh) to +15.8 ps (ss_hot_rclow).

test_trim_step holds the static bench's step at rest at tt to the hand step, the unit current through the reference string times the differential resistance at rest that the same bench measures. The offset bench calibrated every one of the 40 samples inside the trim range, at codes 20 to 43.

The correlation bench (`benches/correlation.sp` with its post script) moves a 5th-derivative Gaussian pulse against a template that is the same pulse hard-limited to ±300 mV on LO, integrates for 7 ns and compares INTP - INTN, less a rest run, with the numpy correlation of the same samples. TRIM sits at code 32. Sign-off judges its three rows at all nine corners (make signoff-correlator of 6856b7f, 2026-12-21); the last column is `make temperature-correlation` of the same day, the same bench at the hot and cold corners with the loads' coefficient applied (doc/temperature_correlation.rst). The peak delay is signed, positive where the pulse reaches the pins after the template:

| Corner | Peak delay (10 ps) | Sign-change error (25 ps) | Shape error (10 %) | With the loads' coefficient: peak, sign change, shape |
|---|---|---|---|---|
| tt | +4.87 ps | 8.77 ps | 2.29 % | not run (the study runs the hot and cold corners) |
| ss_hot_rclow | -4.86 ps | 8.54 ps | 3.26 % | -9.56 ps, 13.53 ps, 4.39 % |
| ss_hot_rchigh | +11.18 ps (listed) | 14.69 ps | 3.33 % | +2.83 ps, 6.17 ps, 1.89 % |
| ss_cold_rclow | -4.40 ps | 8.77 ps | 3.17 % | -0.30 ps, 4.82 ps, 2.53 % |
| ss_cold_rchigh | +10.72 ps (listed) | 15.25 ps | 3.23 % | +17.52 ps (listed), 21.98 ps, 4.92 % |
| ff_hot_rclow | -1.95 ps | 5.46 ps | 2.84 % | -6.53 ps, 10.34 ps, 3.78 % |
| ff_hot_rchigh | +13.73 ps (listed) | 17.25 ps | 3.97 % | +5.54 ps, 8.94 ps, 2.20 % |
| ff_cold_rclow | -1.55 ps | 5.96 ps | 2.80 % | +2.48 ps, 7.09 ps, 2.47 % |
| ff_cold_rchigh | +13.28 ps (listed) | 17.81 ps | 3.86 % | +19.98 ps (listed), 24.38 ps, 5.58 % |

The peak misses at the four high-resistance corners in sign-off (13.73 ps at ff_hot_rchigh at worst) and at the two cold high-resistance corners with the coefficient (19.98 ps at ff_cold_rchigh at worst), both listed; the sign-change and shape rows hold at every corner in both runs, the sign change by 0.62 ps at ff_cold_rchigh with the coefficient. The quad gate resistors' delay moves with the resistor corner and with temperature, so the peaks spread over 18.59 ps in sign-off and 29.54 ps with the coefficient, against the 20 ps between the row's bounds.

The block inverts: INT falls for a matched pulse, and the post script takes the polarity from its fit (it prints polarity = -1). The integrator's 20 ns leak counts against the block, since numpy integrates ideally. `doc/correlation.svg` plots both curves (`benches/correlation_plot.py`), and `doc/trim.svg` the trim curves and the offsets before and after calibration (`benches/trim_plot.py`).

## Integrator reset

DUMP shorts INTP to INTN through the dump transmission gate. `benches/dump_reset.sp`, which is not a sign-off bench, integrates the correlation bench's pulse at zero delay over the same 7 ns window, raises DUMP at the end of the window and reads INTP - INTN, less a rest run, against its value at that moment. It was run by hand on 2026-12-21 in two ways: once at each corner on the header and our rc netlist of the sign-off run's static bench, which leave out the loads' temperature coefficient, and once at the hot and cold corners on the same netlist with the coefficient applied as the temperature study applies it (`python -m mazetta.studies.temperature --netlist build/extracted/correlator_rc.spice --limits signoff/correlator.limits.toml --pending signoff/pending --bench dump_reset=benches/dump_reset.sp --out build/studies/dump_reset --report build/studies/dump_reset/report.rst --jobs 8`, with ngspice-45):

| Corner | Integrated value | Left after 1 ns | Left after 3 ns | Under 1 percent after |
|---|---|---|---|---|
| tt | -13.47 mV | 19.0 % | 0.50 % | 2.62 ns |
| ss_hot_rclow | -12.15 mV | 13.1 % | 0.14 % | 2.12 ns |
| ss_hot_rchigh | -9.67 mV | 29.6 % | 1.82 % | 3.44 ns |
| ss_cold_rclow | -17.30 mV | 18.6 % | 0.43 % | 2.56 ns |
| ss_cold_rchigh | -13.98 mV | 49.3 % | 10.03 % | 5.92 ns |
| ff_hot_rclow | -11.42 mV | 6.8 % | 0.03 % | 1.66 ns |
| ff_hot_rchigh | -9.00 mV | 17.8 % | 0.43 % | 2.54 ns |
| ff_cold_rclow | -16.59 mV | 9.4 % | 0.07 % | 1.88 ns |
| ff_cold_rchigh | -13.26 mV | 29.6 % | 2.11 % | 3.58 ns |
| ss_cold_rchigh, with the coefficient | -13.74 mV | 64.4 % | 23.9 % | 9.46 ns |

With the coefficient the other seven hot and cold corners take 1.58 to 4.76 ns, so the reset is slowest at ss_cold_rchigh there too. The coefficient raises the loads by 11.7 percent at -40 C and res high, which lowers the integrator's common mode with DUMP high from 1.226 to 1.164 V (an operating point at ss_cold_rchigh, run by hand); there both devices of the dump gate sit near threshold. So the datasheet asks for DUMP high for at least 10 ns, which leaves 0.76 percent of the integrated value at ss_cold_rchigh with the coefficient. Between INTP and INTN the closed switch reads 1,841 ohm at tt and 3,806 ohm at ss_cold_rchigh on the sign-off run's header, and 6,168 ohm at ss_cold_rchigh with the coefficient on the study's header (operating points of the same netlist); with the two 0.5 pF integrator capacitors in series that gives 1 percent after 2.13, 4.40 and 7.14 ns by hand, and the transient takes 1.23, 1.35 and 1.33 times as long; the hand figure leaves out the wiring and the capacitors' plate capacitance (test_dump_time_against_the_switch_resistance holds the datasheet's time to the hand figure at ss_cold_rchigh with the coefficient).

## How the bandwidth was recovered

The first layout, from the first sizing record (loads of 3 units in series and 12 in parallel, 1 kOhm), reached 0.84 GHz at tt against 1.95 GHz on its schematic, so the layout added about 110 fF of effective capacitance on each output. We removed groups of extracted capacitors from the tt netlist and reran the AC analysis (one run each): without the capacitors on the loads' internal joints the bandwidth rose from 0.84 to 1.10 GHz, without those on OUTP and OUTN to 1.32 GHz, and without any wiring capacitance to 1.70 GHz. Each joint between two load units carried 3 to 4 fF of head metal, and the terminal tracks of the 171 um row coupled to their neighbours by about 19 fF.

Three changes followed. The resistor array lost its dummy track and spaces its tracks, which moved tt from 0.68 to 0.84 GHz on that layout. The sizing now counts 3.5 fF for every joint between load units and 40 fF of output wiring, both measured on that extraction, and searches load targets of 800, 900 and 1000 ohm: at 800 ohm with one unit per string it meets every check, and the new layout reaches 1.30 GHz at tt and 1.09 GHz at its worst corner. The RF path's delay on that extraction was 50 ps against the sizing's 19.6 ps estimate, and each LO gate drives two quads where the estimate counted one, so the sizing now adds 30 ps to the RF path and counts both gates; the gate resistor went from 688 to 871 ohm, and the skew from +9.6 to -1.4 ps at tt.

The sizing's own bandwidth check, with the coefficient applied, misses at ss_cold_rchigh (1.068 against its 1.1 GHz target) and its supply check at ff_hot_rclow (1.351 against 1.3 mA), so a design that meets the bandwidth in the study too needs less output capacitance, as the second layout's extraction showed.

## Wiring resistance

`make rc-extract` writes our own rc netlist: Magic's extresist meshes every net but VDD and VSS, the capacitors of the capacitance-only extraction are spread over each mesh, and `python -m mazetta.extraction.reduce` drops the shorted dummies, eliminates the mesh nodes faster than 5 ps and merges the resistors under 1 ohm, which leaves 1,277 nodes of the compact layout's 3,644. Sign-off, the temperature study and `make mc` run on it. The spec group on it took 30 minutes of wall time and 84 of processor time at `-j 3`. Run beside a run on the capacitance-only netlist of the first layout under the same load, a static run took 1.03 times, a small_signal run 0.86 to 1.25 times and a correlation run 1.21 times the processor time (one run each at tt and ss_cold_rchigh, 2026-12-20). Its supplies have capacitance only. On the first layout it read the supply current at tt 2.46 percent above Magic's full rc extraction (1.2926 against 1.2616 mA) and the switched-state gain at ff_hot_rclow 0.42 percent below it (3.324 against 3.338 V/V), past the 2 and 0.3 percent allowed, because the full extraction also has the supplies' wiring, whose drop at the tail mirror lowers the tail current (extraction:correlator:supplies).

On the compact layout the loss to wiring resistance is spread over the nets. With rc on one group of nets at a time (`python -m mazetta.extraction.rc --resistive NET ...`, then the reduction, and the signed-off small_signal deck at ss_cold_rchigh, one run each, 2026-12-20), the bandwidth reads:

| Nets with wiring resistance | rf_bw_ghz | path_skew_ps |
|---|---|---|
| none (capacitance only) | 1.1004 | -5.54 |
| grp, grn (RF gates) | 1.1083 | -1.66 |
| OUTP, OUTN | 1.1218 | -10.70 |
| sp, sn, tail | 1.1267 | -7.75 |
| gp, gn (quad gates) | 1.1343 | -15.55 |
| every signal net (the sign-off netlist) | 1.0837 | -1.25 |

Each group alone raises the bandwidth a little: its resistance parts the capacitance that couples to it from the capacitance that the outputs see. All together they take 1.5 percent, against the 15 percent that rc on grp and grn alone took on the first layout.

`make rc-extract RC_SUPPLIES="VSS VDD"` meshes the supplies too. VSS is Magic's substrate node, and its mesh (80,547 nodes and 138,723 resistors, mostly tap diffusion) would make every run many times as long, so the reduction treats a meshed supply apart. Its sub-ohm metal is never merged, its tap-diffusion resistors of 300 ohm or more that are not needed to keep it connected are pruned, and the nodes that only bodies, gates and capacitor plates touch are eliminated with their pins moved to the nearest node that is left. That leaves 1,535 nodes and 4,020 resistors in all. At tt it reads the supply current 0.19 percent and the output common mode 0.06 percent from Magic's full rc extraction (1.2641 against 1.2616 mA, 1.3322 against 1.3330 V), and unreduced the same mesh matches the full extraction to five digits. At ff_hot_rclow the switched-state gain at 10 MHz reads 3.345 against 3.338 V/V (+0.21 percent), where the netlist without supply resistance reads 3.324 (-0.42 percent). The conversion-gain transient on the full extraction does not finish in an hour, so the switched-state gain stands in for it. On our three netlists the conversion gain is 0.6548 of the switched-state gain to four digits. The cost is 1.1 (small_signal) to 2.2 (static) times the processor time of a run on the netlist without supply resistance (one run each, on a loaded machine), about 80 to 100 minutes more of CI processor time in all, against a budget of 120 that sign-off on the netlist without supply resistance already nearly fills. The static bench's 68 operating points each reorder the larger matrix, which takes most of that time; with KLU in place of Sparse the static run took 114 s against 51 s. Sign-off therefore stays on the netlist without supply resistance, and the miss is listed. These figures are the first layout's; the compact layout has not been measured this way.

