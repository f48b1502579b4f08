* Test cell: 1 kOhm from the photocurrents with no pole up to 20 GHz (test input, not a design)
.subckt twin_tia inl ind out vdd vss
vbias bias vss 0.9
vsl inl bias 0
vsd ind bias 0
hl out mid vsl -1k
hd mid vss vsd 1k
.ends
