# pair_comp one level down, in a wrapper that is not a primitive

[cell.block]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "wrapper", at = [2, 0] }]

[cell.wrapper]
refs = [{ cell = "pair_comp", at = [0, 0] }]
