# pair_comp as an array of 3 columns and 2 rows, and one cap_small

[cell.block]
met1 = [[0, 3, 14, 3.3]]
refs = [
  { cell = "pair_comp", at = [0, 0], count = [3, 2], pitch = [5, 4] },
  { cell = "cap_small", at = [20, 0] },
]
