# Twin TIA sizing on SKY130 at the upper bound of every variable of blocks/twin_tia/variables.toml
# Widths in um are finger_wn or finger_wp times nf.

[tia]
wn = 156.8
wp = 316.8
ln = 0.45
lp = 0.45
nf = 16

[csda_pair]
wn = 117.6
wp = 285.6
ln = 0.45
lp = 0.45
nf = 12

[csda_tail]
wn = 156.8
wp = 380.8
ln = 0.9
lp = 0.9
nf = 16

[rf]
piece_w = 5.73
piece_l = 30.0
pieces = 3

[rl]
piece_w = 5.73
piece_l = 19.8
pieces = 2
