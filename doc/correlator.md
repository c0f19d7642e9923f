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
| XRF | corr_rf_ring (ABBA pair in a p-tap ring) | SP, GRP, SN, GRN, TAIL |
| XQP, XQN | corr_quad_ring | OUTP/OUTN by GP and GN from SP (XQP) and SN (XQN), crossed |
| XTAIL | corr_tail_ring (mirror, 2 and 46 fingers of 5.25 um by 0.5 um) | IBIAS, TAIL |
| XRT | corr_tail_res | VDD to IBIAS, the share of the tail that tracks 1/Rload |
| XLOAD | corr_loads (A and B, 3 in series and 12 in parallel) | VDD to OUTP and OUTN |
| XGR | corr_gate_res | LOP to GP, LON to GN |
| XCC, XRB | corr_cpl_cap, corr_rf_bias | RFP/RFN to GRP/GRN, RFCM to GRP/GRN |
| XRRT, XDRF, XRRB | RF replica: resistor, diode, resistor | RFCM |
| XRLT, XDLO, XRLB | LO replica | LOCM |
| XIR, XIC | corr_int_res, corr_int_cap | OUTP/OUTN to INTP/INTN, INTP/INTN to VSS |
| XDINV, XTG | inverter, transmission gate | DUMP opens INTP to INTN |

## Layout

The cells sit in rows centred on x = 0, from the top: the integrator capacitors, the integrator resistors with the dump switch and its inverter, the loads, the gate resistors, the two quad pairs (XQN mirrored), the RF pair, the tail mirror, the bias and replica cells, and the coupling capacitors. Every net is wired the same way. Each pin of a cell gets a via stack up to met3 at a site on its own wire (or on a short extension of a narrow wire past its end) that keeps its spacing from the cell's other metal, and a met3 column runs from there to the net's met4 trunk. Trunks lie between the two capacitor arrays, which are the only cells that draw met3 and met4, so columns and trunks pass over every other cell. Nets of the small cells are routed first, since their pins have few sites, and the supplies last. The top cell holds only these wires, vias and labels; `make check-composition` holds it to that, and `make check-rings` finds the six placed pairs, mirrors and diodes inside their rings.

The block is 175 um by 208 um (36,452 um2 as signoff measures it), far over the 10,000 um2 stretch row. The single row of 74 load units (171 um) sets the width and the two capacitor arrays, each with a ring of 20 dummy units around 16 active ones, most of the height.

## Results

From `make signoff` on 2026-12-19 (signoff/correlator.toml, capacitance-only extraction; build/signoff/correlator/spec/values.csv), with `make temperature-study` for the hot and cold corners with the loads' coefficient applied:

| Row | Limit | Sign-off worst | Temperature study worst |
|---|---|---|---|
| supply_current | 1.5 mA | 1.137 mA at ff_hot_rclow | 1.213 mA at ff_hot_rclow |
| rf_bandwidth | 1.0 GHz | 0.709 GHz at ss_cold_rchigh (0.836 at tt) | 0.634 GHz at ss_cold_rchigh |
| noise_figure (stretch) | 15 dB | 11.69 dB at ss_hot_rchigh | 11.59 dB at ss_hot_rchigh |
| area (stretch) | 10,000 um2 | 36,452 um2 | |

The path skew (RF-to-OUT against LO-to-OUT group delay at 0.7 GHz) reads +9.1 ps at tt, +4.9 ps at ss_hot_rchigh and +14.9 ps at ff_cold_rclow, against a 5 ps budget.

## What limits the bandwidth

The schematic reaches 1.95 GHz at tt and the extracted layout 0.84 GHz, so the layout adds about 110 fF of effective capacitance on each output. We removed groups of extracted capacitors from the tt netlist and reran the AC analysis (one run each, 2026-12-19): without the capacitors on the loads' internal joints the bandwidth rose from 0.84 to 1.10 GHz, without those on OUTP and OUTN to 1.32 GHz, and without any wiring capacitance to 1.70 GHz. Each joint between two load units carries 3 to 4 fF of head metal, and the terminal tracks of the 171 um row couple to their neighbours. Two changes to the array are in: dummies no longer have a track of their own (they are strapped to the substrate tap), and an empty track separates every two tracks, which together moved tt from 0.68 to 0.84 GHz. A load of one unit per string (no joints) and an output wiring allowance that matches the extraction are the next step in the sizing.

The first sign-off run used rc extraction: 0.650 GHz at tt against 0.677 GHz with capacitance only, on the layout before the two changes above. It took 5 minutes per small_signal run and about a minute per static run, which CI cannot afford for nine corners and 80 mismatch samples, so the block is signed off on capacitance-only extraction.
