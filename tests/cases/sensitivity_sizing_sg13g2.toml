# Hand point of blocks/twin_tia/sizing_sg13g2.toml at commit 24b5158, the sizing of sensitivity_signoff_cmrr_tt_sg13g2.txt
# Hand point of doc/twin_tia_sg13g2_signoff.md. wood size will start from seed_sg13g2.toml, the seed of wood seed --kit sg13g2.
# Widths and lengths in um, w is the total width over nf fingers.

[tia]
wn = 60.0
wp = 60.0
ln = 0.2
lp = 0.2
nf = 12

[csda_pair]
wn = 70.0
wp = 105.0
ln = 0.4
lp = 0.4
nf = 14

[csda_tail]
wn = 24.0
wp = 36.0
ln = 0.13
lp = 0.13
nf = 4

[rf]
piece_w = 4.0
piece_l = 20.0
pieces = 2

[rl]
piece_w = 0.5
piece_l = 12.0
pieces = 1
