# a hand-drawn cell that the cell list does not name, beside a primitive

[cell.block]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }, { cell = "custom", at = [10, 0] }]

[cell.custom]
diff = [[0, 0, 2, 2]]
poly = [[0.9, -0.2, 1.05, 2.2]]
