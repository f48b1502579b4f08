* Test cell: ideal transimpedance of 1 kOhm in the opposite sense (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 1k
rd ind bias 1k
vbias bias vss 0.9
e1 out vss inl ind 1
.ends
