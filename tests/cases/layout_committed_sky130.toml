# Twin TIA sizing on SKY130
# Widths and lengths in um, w is the total width over nf fingers.

[tia]
wn = 26.0
wp = 80.0
ln = 0.15
lp = 0.15
nf = 8

[csda_pair]
wn = 39.0
wp = 63.0
ln = 0.15
lp = 0.15
nf = 6

[csda_tail]
wn = 32.0
wp = 160.0
ln = 0.4
lp = 0.3
nf = 8

[rf]
piece_w = 2.85
piece_l = 16.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 16.0
pieces = 1
