* Test cell: one noisy 1 kOhm resistor at inl, a noiseless one at ind, ideal gain (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 1k
rd ind bias 1k noisy=0
vbias bias vss 0.9
e1 out vss ind inl 1
.ends
