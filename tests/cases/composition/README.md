# Composition cases

Each case describes one small layout for the composition check. The test writes it to GDS
(dbu 1 nm) and runs the check with `cells.toml` as the cell list. Lengths are in um.

The format is the one of the guard ring cases. A `[cell.NAME]` table holds rectangles as
`[x0, y0, x1, y1]` under a layer name of the sky130 layer map (`diff`, `met1`, `via4`),
or under `NAME.pin` and `NAME.label` for the pin and label shapes of a routing layer.
`labels` holds texts (`layer`, `text`, `at`) on the label layer of a routing layer, and
`refs` holds cell references (`at`, optional `rotation` and `mirror`, and `count` and
`pitch` for an array of columns and rows). Cells that a case places but does not draw come
from `primitives.toml`, where `pair_comp`, `res_small` and `cap_small` hold a few device
shapes each. A cell that no other cell places is a top cell.

The cell list `cells.toml` gives real parameters, so the test of a ringed primitive builds
`pair_comp_ring` with the generators and places it in a block of its own.

| Case | Top cell | Expected |
|------|----------|----------|
| clean | li1 to met5, mcon to via4, pins, labels, pair_comp and res_small | pass |
| diff_in_top | one diff rectangle | fail, device layer |
| poly_in_top | one poly strip | fail, device layer |
| capm_in_top | one capm plate | fail, device layer |
| urpm_in_top | one urpm (79/20) marker | fail, device layer |
| boundary_in_top | a prBoundary (235/4) | fail, device layer |
| diff_lower_first | two diff rectangles, the lower left one first | fail, at 1,1 |
| diff_lower_last | the same, the lower left one last | fail, at 1,1 |
| unlisted_child | pair_comp and a hand-drawn cell | fail, not a primitive |
| nested | pair_comp inside a wrapper cell | fail, not a primitive |
| two_tops | two top cells | fail without `--top`, pass with it |
| routing_only | met1 and no primitive | fail, no primitive placed |
| arrayed | pair_comp as a 3 by 2 array and cap_small | pass, 7 instances |
