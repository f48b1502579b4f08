# Twin TIA sizing on SKY130 with separate n and p lengths: the hand point of
# sizing_sky130.toml with every MOS group given unequal ln and lp, all lengths
# off the model bin edges. Widths and lengths in um, w is the total width over nf
# fingers. For tests/test_netlist.py, tests/test_area.py and a layout run.

[tia]
wn = 40.0
wp = 80.0
ln = 0.2
lp = 0.15
nf = 8

[csda_pair]
wn = 20.0
wp = 40.0
ln = 0.3
lp = 0.15
nf = 4

[csda_tail]
wn = 32.0
wp = 64.0
ln = 0.55
lp = 0.45
nf = 8

[rf]
piece_w = 2.85
piece_l = 17.0
pieces = 2

[rl]
piece_w = 0.35
piece_l = 6.0
pieces = 1
