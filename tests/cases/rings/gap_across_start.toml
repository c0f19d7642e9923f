# cuts k = 59, 0 and 1 (1.02 um across the start of the line) and 30 (0.34 um) left out

[cell.ringed]
tap = [[-0.17, -0.17, 6.29, 0.17], [-0.17, 3.91, 6.29, 4.25], [-0.17, 0.17, 0.17, 3.91], [5.95, 0.17, 6.29, 3.91]]
psdm = [[-0.295, -0.295, 6.415, 0.295], [-0.295, 3.785, 6.415, 4.375], [-0.295, 0.295, 0.295, 3.785], [5.825, 0.295, 6.415, 3.785]]
cuts = [
  { at = [0.68, 0], step = [0.34, 0], count = 16 },
  { at = [6.12, 0], step = [0, 0.34], count = 12 },
  { at = [5.78, 4.08], step = [-0.34, 0], count = 17 },
  { at = [0, 4.08], step = [0, -0.34], count = 11 },
]
refs = [{ cell = "pair_small", at = [1, 1] }]
