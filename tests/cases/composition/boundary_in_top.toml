# a prBoundary (235/4) around the block in the top cell, beside the primitives

[cell.block]
boundary = [[-1, -1, 15, 8]]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }, { cell = "res_small", at = [10, 0] }]
