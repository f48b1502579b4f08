* twin_tia, hand-written in the extracted style: wiring only, no device
.subckt twin_tia inl ind out vdd vss
R0 vdd out 1k
R1 out vss 1k
C0 inl ind 1f
.ends
