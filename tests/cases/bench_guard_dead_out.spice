* Test cell: output held at 0 V, so no signal and no noise reach it (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 1k
rd ind bias 1k
vbias bias vss 0.9
vout out vss 0
.ends
