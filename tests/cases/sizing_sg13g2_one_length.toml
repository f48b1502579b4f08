# Twin TIA sizing on sg13g2 as it was before the n and p lengths were separated, one l a MOS group, for tests/test_sizing.py

[tia]
wn = 60.0
wp = 60.0
l = 0.2
nf = 12

[csda_pair]
wn = 70.0
wp = 105.0
l = 0.4
nf = 14

[csda_tail]
wn = 24.0
wp = 36.0
l = 0.13
nf = 4

[rf]
piece_w = 4.0
piece_l = 20.0
pieces = 2

[rl]
piece_w = 0.5
piece_l = 12.0
pieces = 1
