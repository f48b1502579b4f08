# Twin TIA space with a negative cmrr screening band
#
# Each variable is a key of the sizing file, given as a range with a grid or
# as a list of values. A MOS width is searched as the width of one finger
# (finger_wn, finger_wp), so that every point is drawn on the layout grid, and
# the sizing file gets wn = finger_wn * nf. Sizes in um.
#
# SKY130 widths and lengths stay off the edges of the kit's model bins (finger
# widths 1, 3, 5 and 7 um, lengths 0.18, 0.25, 0.5 and 1 um). A size on an edge
# picks its bin by the last bit of the number, and a .param expression and a
# written number can land in different bins there (vth0 moved by 33 mV at ss, -40 C).

# Guard bands, in the unit of each row. A constraint holds when the worst
# figure clears the row's limit by its guard band, and the limit itself never
# moves. A row named X_tt_ff (the tt and ff part of row X) takes the band of X
# unless it has a key of its own. Every scored row must have a band, so a
# misspelt key stops wood size with the name of the row it leaves bare. A key
# that names no row of a kit is allowed (cmrr_mismatch_corners is a SKY130 row).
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

# Screening bands, in the unit of each row, for the rows scored at the 25
# nominal points. wood size runs a trial's mismatch samples only when the
# worst figure of every such row misses its limit by no more than its band.
# A trial screened out is infeasible already, so the samples would decide
# nothing. The bands are what one sizing step can be expected to win back:
# 3 dB of zt or cmrr, 20 % of the bw, noise and gm_rf limits, and 10 deg of
# phase margin. A transimpedance of the wrong sense is never within reach.
# A row named X_tt_ff takes the band of X unless it has a key of its own.
[screen]
zt = 3.0
bw = 80.0
noise = 50.0
cmrr = -3.0
pm = 10.0
gm_rf = 0.6
sense = 0.0

[sky130.tia]
finger_wn = { min = 1.05, max = 9.8, grid = 0.25 }
finger_wp = { min = 1.05, max = 19.8, grid = 0.25 }
ln = { values = [0.15, 0.2, 0.3, 0.35, 0.4, 0.45] }
lp = { values = [0.15, 0.2, 0.3, 0.35, 0.4, 0.45] }
nf = { min = 1, max = 16 }

[sky130.csda_pair]
finger_wn = { min = 1.05, max = 9.8, grid = 0.25 }
finger_wp = { min = 1.05, max = 23.8, grid = 0.25 }
ln = { values = [0.15, 0.2, 0.3, 0.35, 0.4, 0.45] }
lp = { values = [0.15, 0.2, 0.3, 0.35, 0.4, 0.45] }
nf = { min = 2, max = 12, grid = 2 }

[sky130.csda_tail]
finger_wn = { min = 1.05, max = 9.8, grid = 0.25 }
finger_wp = { min = 1.05, max = 23.8, grid = 0.25 }
ln = { values = [0.15, 0.2, 0.3, 0.35, 0.4, 0.45, 0.55, 0.6, 0.7, 0.8, 0.9] }
lp = { values = [0.15, 0.2, 0.3, 0.35, 0.4, 0.45, 0.55, 0.6, 0.7, 0.8, 0.9] }
nf = { min = 1, max = 16 }

[sky130.rf]
piece_w = { values = [0.35, 0.69, 1.41, 2.85, 5.73] }
piece_l = { min = 1.0, max = 30.0, grid = 0.25 }
pieces = { min = 1, max = 3 }

[sky130.rl]
piece_w = { values = [0.35, 0.69, 1.41, 2.85, 5.73] }
piece_l = { min = 1.05, max = 19.8, grid = 0.25 }
pieces = { min = 1, max = 2 }

[sg13g2.tia]
finger_wn = { min = 0.5, max = 10.0, grid = 0.25 }
finger_wp = { min = 0.5, max = 10.0, grid = 0.25 }
ln = { min = 0.13, max = 0.5, grid = 0.01 }
lp = { min = 0.13, max = 0.5, grid = 0.01 }
nf = { min = 1, max = 16 }

[sg13g2.csda_pair]
finger_wn = { min = 0.5, max = 10.0, grid = 0.25 }
finger_wp = { min = 0.5, max = 15.0, grid = 0.25 }
ln = { min = 0.13, max = 0.5, grid = 0.01 }
lp = { min = 0.13, max = 0.5, grid = 0.01 }
nf = { min = 2, max = 16, grid = 2 }

[sg13g2.csda_tail]
finger_wn = { min = 0.5, max = 10.0, grid = 0.25 }
finger_wp = { min = 0.5, max = 15.0, grid = 0.25 }
ln = { min = 0.13, max = 1.0, grid = 0.01 }
lp = { min = 0.13, max = 1.0, grid = 0.01 }
nf = { min = 1, max = 16 }

[sg13g2.rf]
piece_w = { min = 0.5, max = 5.0, grid = 0.25 }
piece_l = { min = 1.0, max = 30.0, grid = 0.25 }
pieces = { min = 1, max = 3 }

[sg13g2.rl]
piece_w = { min = 0.5, max = 2.0, grid = 0.25 }
piece_l = { min = 1.0, max = 20.0, grid = 0.25 }
pieces = { min = 1, max = 2 }
