# Twin TIA sizing on SKY130
# Widths and lengths in um, w is the total width over nf fingers.

[tia]
wn = 30.8
wp = 83.2
ln = 0.15
lp = 0.15
nf = 8

[csda_pair]
wn = 51.9
wp = 71.4
ln = 0.15
lp = 0.15
nf = 6

[csda_tail]
wn = 25.8
wp = 115.5
ln = 0.6
lp = 0.23
nf = 6

[rf]
piece_w = 2.85
piece_l = 15.5
pieces = 2

[rl]
piece_w = 0.35
piece_l = 10.0
pieces = 1
