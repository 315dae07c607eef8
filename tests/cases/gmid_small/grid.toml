# coarse gm/ID grid for the tests, swept at tt only
width = 5.0
lengths = [0.5, 1.0, 2.0]
temps = [-40, 27]
vsb = [0.0, 0.6]
vds = [0.2, 0.9]
vgs = { start = 0.0, stop = 1.8, step = 0.05 }
