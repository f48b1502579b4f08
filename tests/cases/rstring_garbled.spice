* Test cell: cut off before its .ends (test input, not a design)
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrfl0 tial inl vss sky130_fd_pr__res_high_po w=0.35 l=2
