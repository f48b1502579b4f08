* Test cell: ideal transimpedance of 1 kOhm with a null at low frequency (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 1k
rd ind bias 1k
vbias bias vss 0.9
e1 out vss ind inl 1e-9
.ends
