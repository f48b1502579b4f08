# Twin TIA sizing on SKY130 at the upper bound of every MOS variable of blocks/twin_tia/variables.toml,
# with the resistor strings of the committed sizing (blocks/twin_tia/sizing_sky130.toml).
# Widths in um are finger width times nf.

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
piece_w = 2.85
piece_l = 17.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.0
pieces = 1
