# Twin TIA sizing on SKY130 with CSDA pair fingers of 1.05 um, under the 2.05 um (n) and 3.05 um (p) that the layout script can draw
# Widths in um are finger_wn or finger_wp times nf.

[tia]
wn = 1.05
wp = 1.05
ln = 0.15
lp = 0.15
nf = 1

[csda_pair]
wn = 2.1
wp = 2.1
ln = 0.15
lp = 0.15
nf = 2

[csda_tail]
wn = 1.05
wp = 1.05
ln = 0.15
lp = 0.15
nf = 1

[rf]
piece_w = 0.35
piece_l = 1.0
pieces = 1

[rl]
piece_w = 0.35
piece_l = 1.05
pieces = 1
