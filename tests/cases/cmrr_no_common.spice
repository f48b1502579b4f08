* Test cell: out follows the difference of the inputs only, so the common drive gives exactly 0 (test input, not a design)
.subckt twin_tia inl ind out vdd vss
rl inl bias 1k
rd ind bias 1k
vbias bias vss 0.9
eout out vss inl ind 1
.ends
