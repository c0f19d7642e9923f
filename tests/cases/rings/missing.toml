# pair_small placed with no ring

[cell.ringed]
refs = [{ cell = "pair_small", at = [1, 1] }]
