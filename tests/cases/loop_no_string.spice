* twin_tia test input, not a design: the illuminated Rf string ends on vb, so no string
* runs from tial to inl
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
xmpl tial inl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8
xmnd tiad ind vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
xmpd tiad ind vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8
xmpt ps vb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8
xmpa vb tial ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
xmpb out tiad ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
xmna vb tial ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
xmnb out tiad ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
xmnt ns vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfl1 rfl_1 vb vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=2.85 l=17
xrl0 vb out vss sky130_fd_pr__res_high_po w=0.35 l=6
.ends
