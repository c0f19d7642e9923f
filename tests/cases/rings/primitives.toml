# Stand-ins for the matched primitives: a block of diffusion over its own body tap.
# A case takes the ones it places, unless it draws its own cell of the same name.

[cell.pair_small]
diff = [[0, 0, 4, 2]]
tap = [[0, -0.6, 4, -0.3]]
psdm = [[-0.125, -0.725, 4.125, -0.175]]
cuts = [{ at = [0.3, -0.45], step = [0.34, 0], count = 11 }]

[cell.mirror_small]
diff = [[0, 0, 4, 2]]
tap = [[0, -0.6, 4, -0.3]]
psdm = [[-0.125, -0.725, 4.125, -0.175]]
cuts = [{ at = [0.3, -0.45], step = [0.34, 0], count = 11 }]
