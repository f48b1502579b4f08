# copied from blocks/twin_tia/seed_sg13g2.toml at 9908223, the sizing of tests/cases/matching_signoff_sg13g2_seed.csv

[tia]
wn = 3.82
wp = 6.42
ln = 0.13
lp = 0.13
nf = 2

[csda_pair]
wn = 15.75
wp = 26.46
ln = 0.13
lp = 0.13
nf = 7

[csda_tail]
wn = 25.19
wp = 42.35
ln = 0.5
lp = 0.5
nf = 11

[rf]
piece_w = 1.0
piece_l = 4.2
pieces = 2

[rl]
piece_w = 0.5
piece_l = 2.9
pieces = 1
