* twin_tia, extracted by Magic
.subckt twin_tia inl ind out vdd vss
X0 tial__1 inl__1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
X1 tial__2 inl__1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
X2 tial__1 inl__1 vdd vdd sky13
