# Guard ring cases

Each case describes one small layout for the ring check. The test writes it to GDS (dbu
1 nm) and runs the check with `cells.toml` as the cell list. Lengths are in um.

A `[cell.NAME]` table holds rectangles as `[x0, y0, x1, y1]` under a layer name of the
sky130 layer map (`tap`, `psdm`, `nsdm`, `nwell`, `diff`), rows of licon cuts under `cuts`
(`at` is the centre of the first 0.17 um cut, `step` the offset to the next) and cell
references under `refs` (`at`, optional `rotation` in degrees and `mirror` about the x axis,
applied before the rotation). Cells that a case places but does not draw come from
`primitives.toml`, where `pair_small` and `mirror_small` are a 4 by 2 um diffusion block
with a body tap below it. `include` adds such cells with no reference to them.

Most cases use the same ring, a p-tap band 0.34 um wide whose centre line is the rectangle
(0, 0)-(6.12, 4.08), 20.4 um around, with the primitive placed at (1, 1). Its cuts sit on
the centre line every 0.34 um, so each one contacts 0.34 um of the line and the full ring
holds 60 of them. Cut k (counting anticlockwise from the lower left corner) is centred at
0.34 k um along the line.

| Case | Cuts or change | Expected |
|------|----------------|----------|
| closed | all 60 | pass, 100 %, gap 0 |
| coverage_under | k = 0 to 34 | fail, 58.3 %, gap 8.5 um |
| coverage_limit | k = 0 to 35 | pass, 60.0 % |
| coverage_over | k = 0 to 36 | pass, 61.7 % |
| gap_larger_first | all but k = 5 to 7 and 40 to 41 | pass, gap 1.02 um |
| gap_larger_last | all but k = 5 to 6 and 40 to 42 | pass, gap 1.02 um |
| gap_across_start | all but k = 59, 0, 1 and 30 | pass, gap 1.02 um |
| no_licon | none | fail, 0 %, gap 20.4 um |
| no_diff | pair_small drawn with no diff | fail, no devices |
| open | 0.5 um gap in the right side | ring open |
| three_sides | top side left out | ring open |
| two_sides | bottom and left sides only | ring missing |
| missing | no ring | ring missing |
| wrong_type | n-tap ring in n-well | ring missing |
| inside_primitive | the ring is drawn in the primitive | ring missing |
| outer_only | a block ring 6.83 um or more from the devices | ring too far |
| outer_and_inner | that block ring and the full ring | pass, 100 % |
| edge_5um | wide ring, hole edge exactly 5 um from the devices | pass |
| edge_past_5um | the same, 5.05 um | ring too far |
| not_rectangular | the full ring with a tap stub outside | fail, not rectangular |
| rotated | mirror_small turned by 90 degrees in an upright ring | pass, 100 % |
| nested_mirrored | pair_small in a block mirrored about the x axis | pass, 100 % |
| primitive_alone | pair_small as the top cell | pass, nothing to judge |
| unmatched | a res_small cell in the ring | pass, nothing to judge |
