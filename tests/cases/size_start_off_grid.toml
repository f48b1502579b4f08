# Twin TIA start sizing with four values off the sky130 grid (tia.wn, csda_tail.ln, csda_tail.lp, rf.piece_l), for tests/test_resume.py

[tia]
wn = 2.7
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
ln = 0.5
lp = 0.5
nf = 3

[rf]
piece_w = 2.85
piece_l = 8.55
pieces = 2

[rl]
piece_w = 0.35
piece_l = 5.05
pieces = 1
