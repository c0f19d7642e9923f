# bottom and left sides only

[cell.ringed]
tap = [[-0.17, -0.17, 6.29, 0.17], [-0.17, 0.17, 0.17, 3.91]]
psdm = [[-0.295, -0.295, 6.415, 0.295], [-0.295, 0.295, 0.295, 3.785]]
refs = [{ cell = "pair_small", at = [1, 1] }]
