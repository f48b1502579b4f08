* Test cell in the extracted style: wire R and C, no device (test input, not a design)
.subckt twin_tia inl ind out vdd vss
Rw0 inl__label3xn1 inl 12.5
Rw1 out__label5xn1 out 40.7
Cw0 inl__label3xn1 vss 6.4e-16
.ends twin_tia
