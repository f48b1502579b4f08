# copied from blocks/twin_tia/sizing_sky130.toml at 9908223, the sizing of tests/cases/matching_signoff_sky130_hand.csv
# and the fixed sizing of the hand sums in tests/test_area.py and tests/test_layout_cli.py

[tia]
wn = 40.0
wp = 80.0
ln = 0.15
lp = 0.15
nf = 8

[csda_pair]
wn = 20.0
wp = 40.0
ln = 0.15
lp = 0.15
nf = 4

[csda_tail]
wn = 32.0
wp = 64.0
ln = 0.5
lp = 0.5
nf = 8

[rf]
piece_w = 2.85
piece_l = 17.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.0
pieces = 1
