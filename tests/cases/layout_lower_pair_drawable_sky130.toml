# Twin TIA sizing on SKY130 at the lower bound of every variable of blocks/twin_tia/variables.toml,
# with the CSDA pair fingers widened to 2.05 um (n) and 3.05 um (p), the least on the
# variables' grid that the layout script routes its three pair tracks over.
# Widths in um are finger width times nf.

[tia]
wn = 1.05
wp = 1.05
ln = 0.15
lp = 0.15
nf = 1

[csda_pair]
wn = 4.1
wp = 6.1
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
