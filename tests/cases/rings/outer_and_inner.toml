# the block ring of outer_only and the closed ring of closed

[cell.ringed]
tap = [
  [-0.17, -0.17, 6.29, 0.17], [-0.17, 3.91, 6.29, 4.25], [-0.17, 0.17, 0.17, 3.91], [5.95, 0.17, 6.29, 3.91],
  [-6.17, -6.17, 12.29, -5.83], [-6.17, 9.91, 12.29, 10.25], [-6.17, -5.83, -5.83, 9.91], [11.95, -5.83, 12.29, 9.91],
]
psdm = [
  [-0.295, -0.295, 6.415, 0.295], [-0.295, 3.785, 6.415, 4.375], [-0.295, 0.295, 0.295, 3.785], [5.825, 0.295, 6.415, 3.785],
  [-6.295, -6.295, 12.415, -5.705], [-6.295, 9.785, 12.415, 10.375], [-6.295, -5.705, -5.705, 9.785], [11.825, -5.705, 12.415, 9.785],
]
cuts = [
  { at = [0, 0], step = [0.34, 0], count = 18 },
  { at = [6.12, 0], step = [0, 0.34], count = 12 },
  { at = [6.12, 4.08], step = [-0.34, 0], count = 18 },
  { at = [0, 4.08], step = [0, -0.34], count = 12 },
  { at = [-6, -6], step = [0.34, 0], count = 54 },
  { at = [-6, 10.08], step = [0.34, 0], count = 54 },
]
refs = [{ cell = "pair_small", at = [1, 1] }]
