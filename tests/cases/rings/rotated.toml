# mirror_small turned by 90 degrees, so only its turned box fits the upright ring

[cell.ringed]
tap = [[-0.17, -0.17, 4.25, 0.17], [-0.17, 5.95, 4.25, 6.29], [-0.17, 0.17, 0.17, 5.95], [3.91, 0.17, 4.25, 5.95]]
psdm = [[-0.295, -0.295, 4.375, 0.295], [-0.295, 5.825, 4.375, 6.415], [-0.295, 0.295, 0.295, 5.825], [3.785, 0.295, 4.375, 5.825]]
cuts = [
  { at = [0, 0], step = [0.34, 0], count = 12 },
  { at = [4.08, 0], step = [0, 0.34], count = 18 },
  { at = [4.08, 6.12], step = [-0.34, 0], count = 12 },
  { at = [0, 6.12], step = [0, -0.34], count = 18 },
]
refs = [{ cell = "mirror_small", at = [3, 1], rotation = 90 }]
