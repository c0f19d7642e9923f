# routing on every metal, every cut, pins, labels and two primitives

[cell.block]
li1 = [[0, 3, 2, 3.3]]
mcon = [[0.5, 3.065, 0.67, 3.235]]
met1 = [[0, 3, 14, 3.3]]
via = [[13.5, 3.075, 13.65, 3.225]]
met2 = [[13.4, 3, 13.8, 8]]
via2 = [[13.45, 7.5, 13.65, 7.7]]
met3 = [[13, 7, 20, 8]]
via3 = [[19.5, 7.4, 19.7, 7.6]]
met4 = [[19, 7, 21, 12]]
via4 = [[19.2, 10.2, 20.8, 11.8]]
met5 = [[18, 10, 30, 13]]
"met1.pin" = [[0, 3, 0.5, 3.3]]
"met2.pin" = [[13.4, 7.5, 13.8, 8]]
"met5.pin" = [[28, 10, 30, 13]]
labels = [
  { layer = "met1", text = "in", at = [0.25, 3.15] },
  { layer = "met2", text = "out", at = [13.6, 7.75] },
  { layer = "met5", text = "vdd", at = [29, 11.5] },
]
refs = [{ cell = "pair_comp", at = [0, 0] }, { cell = "res_small", at = [10, 0] }]
