* Test cell: the tail line cut off inside its parameters (test input, not a design)
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8
xmnt ns vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.55 nf
.ends
