# Generated from blocks/twin_tia/sizing_sky130.toml by space.indexes_of on variables.toml (commit 167165c): the hand point moved to the nearest grid values, off the model bin edges
# The SKY130 sizing of tests/fixtures/signoff_cmrr_samples_sky130.csv, with its one length a group written as ln and lp. Widths and lengths in um.

[tia]
wn = 40.4
wp = 80.4
ln = 0.15
lp = 0.15
nf = 8

[csda_pair]
wn = 20.2
wp = 40.2
ln = 0.15
lp = 0.15
nf = 4

[csda_tail]
wn = 32.4
wp = 64.4
ln = 0.45
lp = 0.45
nf = 8

[rf]
piece_w = 2.85
piece_l = 17.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.05
pieces = 1
