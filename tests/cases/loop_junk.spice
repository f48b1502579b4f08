* twin_tia test input, not a design: a line that no SPICE reader takes
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
xmpl tial inl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8
%% tial rfl_1 4k7 ##
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=2.85 l=17
.ends
