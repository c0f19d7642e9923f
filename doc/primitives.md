# Primitives

The primitives are drawn by our own templates in `mazetta/tech/sky130`, placed by laygo2 on one placement grid (0.23 um columns, 0.2 um rows) and wired on three routing grids: li1 under met1 through mcon, met1 under met2 through via, and met2 under met3 through via2. Every template is a list of rectangles in integer nm, so geometry tests read it directly, and `export.py` writes a laygo2 design to GDS with one GDS cell per template. The design rules that the templates use are in `rules.py`, named as in the kit's KLayout deck or Magic technology file, and a test compares each value with the deck.

## Transistor unit

A unit is a row of poly fingers over one diffusion, every diffusion region contacted up to a met1 stripe. The finger pitch is the smallest whole number of columns that fits a contact between two gates (0.46 um at L = 0.15 um, 0.69 um at L = 0.3 um). The gate fingers of a unit meet in a poly bar with its contacts either above or below the diffusion, on a gate row that lies on the row grid. The diffusion reaches half a contact past the unit's placement box, so two units placed side by side share one region exactly.

## ABBA pair

The pair is a row of two-finger units (source, drain, source) on one continuous diffusion, with a p-tap strip below. Halves A and B have their gates contacted above and below the diffusion, on met1 rows GA and GB. Sources, drains and dummies reach met2 tracks over the diffusion: DA on the top track, DB on the bottom one and S on all tracks between them. One dummy unit at each end has its drains and sources on S and its gates on the body tap.

| Port | Description |
|---|---|
| DA, DB | drains of the halves, met2 |
| GA, GB | gates of the halves, met1 |
| S | common source, met2 |
| B | body tap, met1 |

Groups of four units alternate ABBA and BAAB (for eight fingers per half, D ABBA BAAB D). Neighbouring units share a source region, which then carries the current of two fingers, while a region next to a dummy carries one. With plain repeated ABBA groups both lightly loaded ends belonged to A, and during design the bench read -746 uV for the RF pair at tt (a first `signoff sim signoff/primitives.toml pair --corner tt`, with the ABBA-repeat order). Alternating the groups gives each half one light end, and the same bench then read 20.6 uV. A four-finger pair has only one group, so both ends still belong to A and it keeps that imbalance.

A pair needs a multiple of four fingers per half and a finger width that leaves three met2 tracks over the diffusion (about 1.5 um or more).

| Cell | Finger width | L | Fingers per half | W per half |
|---|---|---|---|---|
| pair_rf | 9.9 um | 0.15 um | 8 | 79 um |
| pair_quad | 3.0 um | 0.15 um | 8 | 24 um |

Both follow the sizing record, which the correlator is drawn from.

## Offset bench

`benches/pair.sp` holds each half at a fixed drain voltage with a high-gain loop around its gate and forces the same current into both drains, so the gate difference is the pair's systematic offset. The RF pair runs at 0.475 mA and 0.4 V per half, the quad pair at 0.2375 mA and 0.8 V, with source and body at ground. It runs on the extracted netlists with wiring resistance, since a capacitance-only extraction gives exactly zero.

| Cell | tt | ss_hot_rchigh | ff_cold_rclow | Limit |
|---|---|---|---|---|
| pair_rf | 6.1 uV | 5.7 uV | 6.4 uV | 100 uV |
| pair_quad | 4.6 uV | 4.6 uV | 4.6 uV | 100 uV |

These figures come from `signoff run signoff/primitives.toml` on 2026-12-19 (spec.pair_offset, with the signed values offset_rf_signed_uv and offset_quad_signed_uv). Both are positive: half A needs slightly more gate voltage than half B.

## Mirror

The mirror is a row of two-finger units like the pair, with one diode-connected input and one or more outputs. The `fingers` list gives each device's finger count, input first, so `[2, 48]` is a 1:24 mirror. Units are placed about the row centre so that each device's centroid sits on it where the counts allow. A device with an odd number of units needs the centre position, so only one such device can be exactly centred. Source regions go to met2 plates over the diffusion, kept under 3 um wide so the wide-metal spacing rules do not apply, and each drain has its own met2 track. The input's drain reaches the gate row on met1. Fingers too narrow to carry the row's tracks over their diffusion (the DAC's 0.5 um fingers need five) get them under the units instead: the units are raised, each diffusion stripe runs down to its own track on met1, and the dummies take their gate contact on top like the active units and tie the gate to their own source, since their usual route down to the tap would cross the tracks.

| Port | Description |
|---|---|
| IN | input drain and every gate, met2 |
| OUT (or OUT1, OUT2, ...) | output drains, met2 |
| S | common source, met2 |
| B | body tap, met1 |

| Cell | Finger width | L | Fingers | Bench currents |
|---|---|---|---|---|
| mirror_tail | 5.1 um | 0.5 um | 2 in, 48 out | 39.6 uA in, 0.95 mA out |
| mirror_bias | 2.0 um | 1.0 um | 4 in, 16 out | 20 uA in, 80 uA out |
| mirror_dac | 0.5 um | 8.0 um | 2 in, 4, 2 and 2 out | one row of the correlator's DAC sinks |

`benches/mirror.sp` forces the input current and holds each output at the input's drain voltage with a high-gain loop, so the only difference between the devices is their place and their wiring. The tail's single input unit sits in the middle of the row, where the source plate is closest to the S label, so it sees the lowest source potential and the output reads low. On the schematic netlist both mirrors are within 1e-5 percent of the drawn ratio.

## res_xhigh_po array

The array is one row of equal res_xhigh_po units standing upright, with a dummy at each end and a p-tap strip below. Each unit has a contact head at the bottom and the top (0.19 um by 2.0 um slots under li1, mcon and a met1 pad), and the length in the cell list is the model's l, from one contact row to the other. Groups A, B and so on are strings of `series` units, `parallel` strings each. A string starts at the bottom head of its first unit and joins head to head, top and bottom in turn, on met2 tracks that run over and beyond the heads.

Two groups of equal size alternate (ABAB...), and B's strings are laid out from the right, so B is A mirrored about the row centre and both see the same wiring. Other counts are spread over the left half in proportion and mirrored, which centres every group with an even count. A dummy is strapped head to head on met1 and tied down to the substrate tap, so no dummy wire runs along the row. On each side of the row a group's terminal track and its chain track sit next to each other, the groups alternate which comes first, and an empty track separates every two. In the correlator the loads' output tracks had coupled to a dummy track and to each other by about 19 fF each, which this order removes.

| Port | Description |
|---|---|
| A1, A2, B1, B2, ... | the two ends of each group, met2 |
| B | substrate tap and dummies, met1 |

| Cell | Unit | Each group | Drawn |
|---|---|---|---|
| res_load | 5.73 um by 8.99 um | 4 in parallel | 800 ohm |
| res_gate | 5.73 um by 2.38 um | one unit | 871 ohm |
| res_integrator | 0.69 um by 6.34 um | 2 in series | 40.0 kohm |

`benches/resistors.sp` puts the same voltage across both groups of each cell (0.45 V on the loads, as in the block, and 0.15 V per unit in series on the others), so both carry the same current per unit and the body's voltage coefficient drops out of the ratio.

## cap_mim_m3_1 array

The capacitor array is rows of square cap_mim_m3_1 units, one group per row, in a pattern such as ABBA that gives both groups one centroid, inside a ring of dummy units. Each row's bottom plates sit on one met3 strip and its top plates join on met4. Group A leaves the array on the left and B on the right, as mirror images. The dummies are shorted (top plate to bottom plate) and tied to D. Units are 1.48 um apart, the least that keeps a bottom plate clear of the next row's capm.

| Port | Description |
|---|---|
| TA, BA | top and bottom plate of group A |
| TB, BB | top and bottom plate of group B |
| D | dummy units |

| Cell | Unit | Rows | Each group at tt (model) |
|---|---|---|---|
| cap_integrator | 5.44 um | ABBA, 4 columns | 500 fF |
| cap_coupling | 16.87 um | ABBA, 4 columns | 4600 fF |

The dummy ring is 20 of the 36 units in both cells. The coupling array is about 93 um square, the largest cell of the block.

`benches/capacitors.sp` drives one group's top plate at 1 MHz with every other port at AC ground and reads the current out of the same group's bottom plate.

## Inverter

The inverter drives the DAC's steering switches. An nfet over a p-tap and a pfet in its own n-well under an n-tap share one gate row and one drain wire.

| Port | Description |
|---|---|
| A | input |
| Y | output |
| VDD | pfet source and n-tap |
| VSS | nfet source and p-tap |

inverter_dac has an nfet of 0.42 um and a pfet of 0.84 um at 0.15 um.

## Guard rings

A ring is a closed tap band one contact wide, with contacts all round under li1 and met1 rings. A p ring is tap in psdm on the substrate. An n ring is tap in nsdm with an n-well over the ring and everything inside it, for PMOS devices. The `ringed` generator places a listed primitive as a subcell of its own name, draws the ring 0.6 um outside everything the primitive draws, and joins the ring to the primitive's body pin with a met1 strap. The ringed cell keeps the primitive's ports.

| Cell | Inside |
|---|---|
| pair_rf_ring, pair_quad_ring | the ABBA pairs, p ring |
| mirror_tail_ring, mirror_bias_ring | the mirrors, p ring |

The ring check (`make check-rings`, `python -m mazetta.checks.rings`) reads each built GDS with klayout.db, finds every placed pair and mirror by its cell name, and requires a closed ring of the right tap type whose hole reaches no more than 5 um from the instance's diffusion. It projects the ring's contacts onto the ring's centre line, each widened by half of licon.2, and fails a ring that is open, missing, too far or contacted over less than 60 percent of that line. A primitive's own GDS, where it is the top cell, has no instance to judge. The removed_ring fault writes the ringed cells without their rings, and the check then reports each ring as missing.

| Ringed cell | Coverage | Largest gap |
|---|---|---|
| pair_rf_ring | 99.7 % | 0.04 um |
| pair_quad_ring | 98.9 % | 0.10 um |
| mirror_tail_ring | 100.0 % | 0.01 um |
| mirror_bias_ring | 99.5 % | 0.12 um |

These come from `make check-rings` on the build of 2026-12-19. The gaps are at the corners, where the vertical sides' contacts stop short of the horizontal sides' ones.

## Matching figures after extraction

All figures are systematic errors on rc-extracted netlists, from `make signoff` (signoff/primitives.toml) on 2026-12-19, after the resistor arrays lost their dummy track and the cells followed the second sizing record (values in build/signoff/primitives/spec/values.csv). Every cell in the configuration passed drc, lvs, pex and lef in that run.

| Row | Cell | tt | ss_hot_rchigh | ff_cold_rclow | Limit |
|---|---|---|---|---|---|
| mirror ratio error | mirror_tail | 0.189 % | 0.158 % | 0.223 % | 1 % |
| | mirror_bias | 0.088 % | 0.073 % | 0.105 % | 1 % |
| resistor ratio error | res_load | 0.0011 % | 0.0009 % | 0.0013 % | 0.2 % |
| | res_gate | 0.0040 % | 0.0035 % | 0.0046 % | 0.2 % |
| | res_integrator | 0.0001 % | 0.0001 % | 0.0001 % | 0.2 % |
| capacitor ratio error | cap_integrator | 0.036 % | 0.032 % | 0.042 % | 0.5 % |
| | cap_coupling | 0.0008 % | 0.0007 % | 0.0009 % | 0.5 % |

The tail mirror reads low (-0.19 percent at tt), the bias mirror high (+0.09 percent).

## Hand calculations

Each kind of figure is held against a hand calculation by a test that reads the same run's tt log.

| Figure | Hand calculation | Bench at tt | Test |
|---|---|---|---|
| res_load, each group | sheet times squares plus two heads per unit (model card): 800 ohm | 807.5 ohm | within 5 % |
| res_gate, each group | 871 ohm | 882.7 ohm | within 5 % |
| res_integrator, each group | 39.99 kohm | 40.08 kohm | within 5 % |
| cap_integrator, each group | area and perimeter densities of the card | 511.2 fF | within 5 % |
| cap_coupling, each group | area and perimeter densities of the card | 4667.4 fF | within 5 % |
| mirror_tail, mirror_bias | the drawn finger ratio (24, 4) | 23.95, 4.004 | within 1 % |

The resistors read 0.2 to 1.3 percent above the hand figure because the extraction adds the resistance of the contacts and met2 tracks to the model's own heads.
