* Test cell: an Rf string with a gap between its pieces (test input, not a design)
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrfl1 rfl_2 inl vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends
