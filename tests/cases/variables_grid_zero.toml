# SKY130 space whose rf piece_l has a grid of 0.0

[guard]
zt = 1.0
bw = 20.0
noise = 10.0
cmrr = 1.0
cmrr_mismatch = 1.0
cmrr_mismatch_corners = 1.0
pm = 2.0
area = 100.0
gm_rf = 0.0
sense = 0.0

[sky130.tia]
finger_wn = { min = 1.05, max = 1.8, grid = 0.25 }
finger_wp = { min = 1.05, max = 1.8, grid = 0.25 }
ln = { values = [0.15, 0.2] }
lp = { values = [0.15, 0.2] }
nf = { min = 1, max = 4 }

[sky130.csda_pair]
finger_wn = { min = 1.05, max = 1.8, grid = 0.25 }
finger_wp = { min = 1.05, max = 1.8, grid = 0.25 }
ln = { values = [0.15, 0.2] }
lp = { values = [0.15, 0.2] }
nf = { min = 2, max = 4, grid = 2 }

[sky130.csda_tail]
finger_wn = { min = 1.05, max = 1.8, grid = 0.25 }
finger_wp = { min = 1.05, max = 1.8, grid = 0.25 }
ln = { values = [0.15, 0.2] }
lp = { values = [0.15, 0.2] }
nf = { min = 1, max = 4 }

[sky130.rf]
piece_w = { values = [0.35, 2.85] }
piece_l = { min = 1.0, max = 2.0, grid = 0.0 }
pieces = { min = 1, max = 3 }

[sky130.rl]
piece_w = { values = [0.35, 2.85] }
piece_l = { min = 1.0, max = 2.0, grid = 0.25 }
pieces = { min = 1, max = 2 }
