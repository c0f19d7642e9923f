# one diff rectangle in the top cell, beside the primitives

[cell.block]
diff = [[5, 5, 6, 6]]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }, { cell = "res_small", at = [10, 0] }]
