# closed p ring with no licon cut

[cell.ringed]
tap = [[-0.17, -0.17, 6.29, 0.17], [-0.17, 3.91, 6.29, 4.25], [-0.17, 0.17, 0.17, 3.91], [5.95, 0.17, 6.29, 3.91]]
psdm = [[-0.295, -0.295, 6.415, 0.295], [-0.295, 3.785, 6.415, 4.375], [-0.295, 0.295, 0.295, 3.785], [5.825, 0.295, 6.415, 3.785]]
refs = [{ cell = "pair_small", at = [1, 1] }]
