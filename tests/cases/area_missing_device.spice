* twin_tia with the tail nfet mnt left out, a test input for tests/test_area.py: twin_tia_sky130.spice without the line of mnt
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=8 ad=4.03 pd=28.48 as=5.0375 ps=35.6
xmpl tial inl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=12.4 pd=82.48 as=15.5 ps=103.1
xmnd tiad ind vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=8 ad=4.03 pd=28.48 as=5.0375 ps=35.6
xmpd tiad ind vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=12.4 pd=82.48 as=15.5 ps=103.1
xmpt ps vb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=8 ad=24.8 pd=162.48 as=31 ps=203.1
xmpa vb tial ps vdd sky130_fd_pr__pfet_01v8 w=63 l=0.15 nf=6 ad=9.765 pd=64.86 as=13.02 ps=86.48
xmpb out tiad ps vdd sky130_fd_pr__pfet_01v8 w=63 l=0.15 nf=6 ad=9.765 pd=64.86 as=13.02 ps=86.48
xmna vb tial ns vss sky130_fd_pr__nfet_01v8 w=39 l=0.15 nf=6 ad=6.045 pd=40.86 as=8.06 ps=54.48
xmnb out tiad ns vss sky130_fd_pr__nfet_01v8 w=39 l=0.15 nf=6 ad=6.045 pd=40.86 as=8.06 ps=54.48
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=2.85 l=16
xrl0 vb out vss sky130_fd_pr__res_high_po w=0.35 l=16
xrfx0 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfx1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=16
.ends
