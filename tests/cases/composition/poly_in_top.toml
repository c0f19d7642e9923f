# one poly gate strip in the top cell, beside the primitives

[cell.block]
poly = [[5, 4.8, 5.15, 6.2]]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }, { cell = "res_small", at = [10, 0] }]
