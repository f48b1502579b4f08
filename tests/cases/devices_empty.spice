* Test cell: a subcircuit with no element (test input, not a design)
.subckt twin_tia inl ind out vdd vss
.ends
