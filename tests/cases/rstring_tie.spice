* Test cell in the extracted style with no bare tial net, so three of its pieces tie on name length (test input, not a design)
.subckt twin_tia inl ind out vdd vss
X0 tial__1 inl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 tial__2 a_10_20# vss sky130_fd_pr__res_high_po_0p35 l=2
X2 a_10_20# inl__1 vss sky130_fd_pr__res_high_po_0p35 l=2
R0 tial__0 tial__1 5
R1 tial__1 tial__2 5
R2 inl inl__1 10
C0 tial__0 vss 1f
.ends
