# a wide closed ring, its hole edge 5 um left of the devices

[cell.ringed]
tap = [[-0.17, -0.17, 10.37, 0.17], [-0.17, 3.91, 10.37, 4.25], [-0.17, 0.17, 0.17, 3.91], [10.03, 0.17, 10.37, 3.91]]
psdm = [[-0.295, -0.295, 10.495, 0.295], [-0.295, 3.785, 10.495, 4.375], [-0.295, 0.295, 0.295, 3.785], [9.905, 0.295, 10.495, 3.785]]
cuts = [
  { at = [0, 0], step = [0.34, 0], count = 30 },
  { at = [10.2, 0], step = [0, 0.34], count = 12 },
  { at = [10.2, 4.08], step = [-0.34, 0], count = 30 },
  { at = [0, 4.08], step = [0, -0.34], count = 12 },
]
refs = [{ cell = "pair_small", at = [5.17, 1] }]
