# the rectangles of diff_lower_first, the lower left one written last

[cell.block]
diff = [[5, 5, 6, 6], [1, 1, 2, 2]]
met1 = [[0, 3, 14, 3.3]]
refs = [{ cell = "pair_comp", at = [0, 0] }]
