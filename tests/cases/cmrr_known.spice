* Test cell: differential gain 1 and common-mode gain 0.01 behind 1 kOhm inputs, CMRR 40 dB (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 1k
rd ind bias 1k
vbias bias vss 0.9
edm dm vss ind inl 1
ecml out half inl vss 0.005
ecmd half dm ind vss 0.005
.ends
