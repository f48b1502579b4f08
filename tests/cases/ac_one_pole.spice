* Test cell: 1 kOhm transimpedance with one pole of 1 kOhm and 0.5305 pF at the output (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 100
rd ind bias 100
vbias bias vss 0.9
e1 x vss ind inl 10
rpole x out 1k
cpole out vss 0.5305p
.ends
