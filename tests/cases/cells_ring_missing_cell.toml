kit = "sky130"
[cell.pair_small_ring]
generator = "ringed"
