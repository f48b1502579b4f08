# Deliberately bad seed spec: no shape table for sky130
# Twin TIA seed targets
#
# The rows' limits, corners and load come from the locked limits of each kit.
# This file holds only the seed's own choices: how far inside each limit the
# seed aims at tt, 27 C, and the device shapes it starts from.

block = "twin_tia"

# Margins at tt, 27 C
[guard]
zt_db = 10.0        # transimpedance above the zt row
stage_bw = 2.0      # each stage's pole over the bw row, so two poles in cascade keep 1.29 x
noise = 0.8         # share of the noise row that the seed may use
tail_headroom = 0.1
gm_rf_weak = 4.0
bw_weak = 1.25
cmrr_db = 3.0
cmrr_mismatch_db = 1.5

# Split of the transimpedance between Rf and the CSDA
[split]
csda_gain = 2.0

# Device shapes (um)
[shape.nokit]
finger_w = 5.0
lengths = [0.15, 0.2, 0.3, 0.4, 0.45]
tail_ratios = [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.6]
rf_piece_w = 2.85
rf_pieces = 2
rl_piece_w = 0.35
rl_max_piece_l = 20.0

[shape.sg13g2]
finger_w = 2.5
lengths = [0.13, 0.2, 0.3, 0.4, 0.5]
tail_ratios = [0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.6]
rf_piece_w = 1.0
rf_pieces = 2
rl_piece_w = 0.5
rl_max_piece_l = 20.0
