# Twin TIA start sizing with three values off the sky130 grid (tia.wn, csda_tail.l, rf.piece_l), for tests/test_resume.py

[tia]
wn = 2.7
wp = 14.3
l = 0.15
nf = 1

[csda_pair]
wn = 7.6
wp = 40.6
l = 0.15
nf = 2

[csda_tail]
wn = 12.15
wp = 64.65
l = 0.5
nf = 3

[rf]
piece_w = 2.85
piece_l = 8.55
pieces = 2

[rl]
piece_w = 0.35
piece_l = 5.05
pieces = 1
