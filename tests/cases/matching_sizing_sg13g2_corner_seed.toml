# Copy of blocks/twin_tia/seed_sg13g2.toml at 4920cb2 (the corner-aware seed), the sizing of matching_signoff_sg13g2_corner_seed.csv

[tia]
wn = 9.28
wp = 33.52
ln = 0.5
lp = 0.2
nf = 4

[csda_pair]
wn = 20.25
wp = 73.17
ln = 0.5
lp = 0.2
nf = 9

[csda_tail]
wn = 6.06
wp = 21.87
ln = 0.13
lp = 0.13
nf = 3

[rf]
piece_w = 3.25
piece_l = 11.0
pieces = 2

[rl]
piece_w = 0.5
piece_l = 14.91
pieces = 1
