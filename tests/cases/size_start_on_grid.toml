# Twin TIA start sizing on the sky130 grid of variables.toml, for tests/test_resume.py

[tia]
wn = 2.8
wp = 14.3
ln = 0.15
lp = 0.15
nf = 1

[csda_pair]
wn = 7.6
wp = 40.6
ln = 0.15
lp = 0.15
nf = 2

[csda_tail]
wn = 12.15
wp = 64.65
ln = 0.45
lp = 0.45
nf = 3

[rf]
piece_w = 2.85
piece_l = 8.5
pieces = 2

[rl]
piece_w = 0.35
piece_l = 5.05
pieces = 1
