# Twin TIA sizing on sky130 as it was before the n and p lengths were separated, one l a MOS group, for tests/test_sizing.py

[tia]
wn = 40.0
wp = 80.0
l = 0.15
nf = 8

[csda_pair]
wn = 20.0
wp = 40.0
l = 0.15
nf = 4

[csda_tail]
wn = 32.0
wp = 64.0
l = 0.5
nf = 8

[rf]
piece_w = 2.85
piece_l = 17.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.0
pieces = 1
