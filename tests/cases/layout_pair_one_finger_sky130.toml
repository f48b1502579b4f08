# Committed SKY130 sizing with csda_pair.nf = 1, which the checker of wood.block passes
# but the common-centroid CSDA pair cannot be drawn with.

[tia]
wn = 40.0
wp = 80.0
ln = 0.15
lp = 0.15
nf = 8

[csda_pair]
wn = 5.0
wp = 10.0
ln = 0.15
lp = 0.15
nf = 1

[csda_tail]
wn = 32.0
wp = 64.0
ln = 0.5
lp = 0.5
nf = 8

[rf]
piece_w = 2.85
piece_l = 17.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.0
pieces = 1
