# two diff rectangles in the top cell, the lower left one written first

[cell.block]
diff = [[1, 1, 2, 2], [5, 5, 6, 6]]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }]
