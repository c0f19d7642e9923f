# one nfet (1 um by 0.15 um) whose drain runs 100 um along met1, 0.14 um wide, to the label OUT,
# with its bulk tapped to VSS

[cell.wire]
diff = [[0, 0, 1.15, 1]]
nsdm = [[-0.2, -0.2, 1.35, 1.2]]
poly = [[0.5, -0.2, 0.65, 1.2], [0.4, 1.2, 0.75, 1.6]]
npc = [[0.35, 1.2, 0.8, 1.65]]
tap = [[-1.5, 0, -0.8, 1]]
psdm = [[-1.7, -0.2, -0.6, 1.2]]
licon1 = [[0.1, 0.415, 0.27, 0.585], [0.88, 0.415, 1.05, 0.585], [0.49, 1.315, 0.66, 1.485],
          [-1.235, 0.415, -1.065, 0.585]]
li1 = [[0.05, 0.3, 0.32, 0.7], [0.83, 0.3, 1.1, 0.7], [0.4, 1.25, 0.75, 1.55], [-1.3, 0.3, -1.0, 0.7]]
mcon = [[0.1, 0.415, 0.27, 0.585], [0.88, 0.415, 1.05, 0.585], [0.49, 1.315, 0.66, 1.485],
        [-1.235, 0.415, -1.065, 0.585]]
met1 = [[-1.3, 0.3, 0.32, 0.7], [0.83, 0.3, 1.1, 0.7], [0.4, 1.25, 0.75, 1.65], [1.1, 0.43, 101.1, 0.57]]
labels = [
  { layer = "met1", text = "OUT", at = [101, 0.5] },
  { layer = "met1", text = "IN", at = [0.575, 1.4] },
  { layer = "met1", text = "VSS", at = [-1.1, 0.5] },
]
