# a top cell with routing and no primitive

[cell.block]
met1 = [[0, 3, 14, 3.3]]
"met1.pin" = [[0, 3, 0.5, 3.3]]
