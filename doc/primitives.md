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
| pair_rf | 3.25 um | 0.15 um | 8 | 26 um |
| pair_quad | 6.0 um | 0.3 um | 8 | 48 um |

These are the plan's first estimates; the sizing code will replace them.

## Offset bench

`benches/pair.sp` holds each half at a fixed drain voltage with a high-gain loop around its gate and forces the same current into both drains, so the gate difference is the pair's systematic offset. The RF pair runs at 0.55 mA and 0.4 V per half, the quad pair at 0.275 mA and 0.8 V, with source and body at ground. It runs on the extracted netlists with wiring resistance, since a capacitance-only extraction gives exactly zero.

| Cell | tt | ss_hot_rchigh | ff_cold_rclow | Limit |
|---|---|---|---|---|
| pair_rf | 20.7 uV | 20.6 uV | 21.0 uV | 100 uV |
| pair_quad | 4.2 uV | 4.2 uV | 4.2 uV | 100 uV |

These figures come from `signoff run signoff/primitives.toml` on 2026-12-19 (spec.pair_offset, with the signed values offset_rf_signed_uv and offset_quad_signed_uv). Both are positive: half A needs slightly more gate voltage than half B.
