# Twin TIA sizing on SKY130
# Hand point of doc/hand_sizing.md. Widths and lengths in um, w is the total width over nf fingers.

[tia]
wn = 50.0
wp = 100.0
ln = 0.15
lp = 0.15
nf = 8

[csda_pair]
wn = 32.0
wp = 40.0
ln = 0.45
lp = 0.35
nf = 4
vtn = "low"
vtp = "low"

[csda_tail]
wn = 32.0
wp = 24.0
ln = 0.55
lp = 1.2
nf = 4
vtp = "low"

[rf]
piece_w = 2.85
piece_l = 16.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.0
pieces = 1
