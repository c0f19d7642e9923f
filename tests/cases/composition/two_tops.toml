# two blocks in one file, neither placed in the other

[cell.block_a]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }]

[cell.block_b]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "res_small", at = [0, 0] }]
