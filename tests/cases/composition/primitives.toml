# Stand-ins for the primitives: a few device shapes under a met1 pin.
# A case takes the ones it places, unless it draws its own cell of the same name.

[cell.pair_comp]
diff = [[0, 0, 4, 2]]
poly = [[1, -0.2, 1.15, 2.2]]
tap = [[0, -0.6, 4, -0.3]]
psdm = [[-0.125, -0.725, 4.125, -0.175]]
li1 = [[0, -0.6, 4, -0.3]]
mcon = [[0.3, -0.535, 0.47, -0.365]]
met1 = [[0, -0.6, 4, -0.3]]
"met1.pin" = [[0, -0.6, 0.5, -0.3]]

[cell.res_small]
poly = [[0, 0, 0.69, 6.34]]
urpm = [[-0.2, 0.5, 0.89, 5.84]]
polyres = [[0, 0.5, 0.69, 5.84]]
psdm = [[-0.2, -0.2, 0.89, 6.54]]
li1 = [[0, 0, 0.69, 0.4], [0, 5.94, 0.69, 6.34]]

[cell.cap_small]
capm = [[0, 0, 5.44, 5.44]]
met3 = [[-0.5, -0.5, 5.94, 5.94]]
via3 = [[2.6, 2.6, 2.8, 2.8]]
met4 = [[0, 0, 5.44, 5.44]]
