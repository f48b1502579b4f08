* twin_tia with the tail nfet mnt left out, a test input for tests/test_area.py: twin_tia_sky130.spice without the line of mnt
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.2 pd=42.48 as=7.75 ps=53.1
xmpl tial inl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=12.4 pd=82.48 as=15.5 ps=103.1
xmnd tiad ind vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.2 pd=42.48 as=7.75 ps=53.1
xmpd tiad ind vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=12.4 pd=82.48 as=15.5 ps=103.1
xmpt ps vb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.92 pd=66.48 as=12.4 ps=83.1
xmpa vb tial ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=6.2 pd=41.24 as=9.3 ps=61.86
xmpb out tiad ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=6.2 pd=41.24 as=9.3 ps=61.86
xmna vb tial ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.1 pd=21.24 as=4.65 ps=31.86
xmnb out tiad ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.1 pd=21.24 as=4.65 ps=31.86
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=2.85 l=17
xrl0 vb out vss sky130_fd_pr__res_high_po w=0.35 l=6
xrfx0 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=17
xrfx1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=17
.ends
