* Test cell in the extracted style: renumbered fingers, every fixed-width res_high_po cell, wire R and C (test input, not a design)
.subckt twin_tia inl ind out vdd vss
X0 tial__label0xt10 inl__label3xt11 vdd__label9xt15 vdd__label9xt14 sky130_fd_pr__pfet_01v8 ad=2.0625 pd=12.83 as=2.0625 ps=12.83 w=12.5 l=0.15
X1 vss__label6xt40 inl__label3xt4 tial__label0xt15 vss__label6xt39 sky130_fd_pr__nfet_01v8 ad=1.03125 pd=6.58 as=1.03125 ps=6.58 w=6.25 l=0.15
X2 inl__label3xt0 net_n6_42_n42_345__a_n1284_n8469t0 vss__label6xt0 sky130_fd_pr__res_high_po_2p85 l=16
X3 tial__label0xt16 net_n6_42_n42_345 vss__label6xt14 sky130_fd_pr__res_high_po_0p35 l=6
X4 vb__label2xt1 out__label5xt5 vss__label6xt9 sky130_fd_pr__res_high_po_0p69 l=6
X5 vss__label6xt2 vss__label6xt3 vss__label6xt1 sky130_fd_pr__res_high_po_1p41 l=6
X6 vss__label6xt7 vss__label6xt8 vss__label6xt6 sky130_fd_pr__res_high_po_5p73 l=6
Rw0 tial__label0xn1 tial__label0xt10 40.7153
Rw1 tial__label0xn1 tial__label0xt15 41.1145
Rw2 tial__label0xn1 tial__label0xt16 243.727
Rw3 inl__label3xn1 inl__label3xt11 12.5
Cw0 inl__label3xn1 tial__label0xn1 6.42953e-16
Cw1 vdd__label9xn498 vss 1.64991e-14
.ends twin_tia
