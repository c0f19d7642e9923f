# a ring around a whole block, its hole 6.83 um or more from the devices

[cell.ringed]
tap = [[-6.17, -6.17, 12.29, -5.83], [-6.17, 9.91, 12.29, 10.25], [-6.17, -5.83, -5.83, 9.91], [11.95, -5.83, 12.29, 9.91]]
psdm = [[-6.295, -6.295, 12.415, -5.705], [-6.295, 9.785, 12.415, 10.375], [-6.295, -5.705, -5.705, 9.785], [11.825, -5.705, 12.415, 9.785]]
cuts = [
  { at = [-6, -6], step = [0.34, 0], count = 54 },
  { at = [-6, 10.08], step = [0.34, 0], count = 54 },
]
refs = [{ cell = "pair_small", at = [1, 1] }]
