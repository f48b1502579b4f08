* Test cell: twin_tia_sky130.spice on the named devices only, one line continued (test input, not a design)
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8
xmpl tial inl vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=8
xmnd tiad ind vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8
xmpd tiad ind vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=8
xmpt ps vb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.2 nf=4
xmpa vb tial ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4
xmpb out tiad ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4
xmna vb tial ns vss
+ sky130_fd_pr__nfet_01v8 w=32 l=0.45 nf=4
xmnb out tiad ns vss sky130_fd_pr__nfet_01v8 w=32 l=0.45 nf=4
xmnt ns vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.55 nf=4
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=2.85 l=16
xrl0 vb out vss sky130_fd_pr__res_high_po w=0.35 l=6
.ends
