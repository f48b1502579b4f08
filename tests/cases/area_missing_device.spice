* twin_tia with the tail nfet mnt left out, a test input for tests/test_area.py: twin_tia_sky130.spice without the line of mnt
.subckt twin_tia inl ind out vdd vss
xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=7.75 pd=52.48 as=9.6875 ps=65.6
xmpl tial inl vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=8 ad=15.5 pd=102.48 as=19.375 ps=128.1
xmnd tiad ind vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=8 ad=7.75 pd=52.48 as=9.6875 ps=65.6
xmpd tiad ind vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=8 ad=15.5 pd=102.48 as=19.375 ps=128.1
xmpt ps vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.2 nf=4 ad=3.72 pd=25.24 as=5.58 ps=37.86
xmpa vb tial ps vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.2 pd=41.24 as=9.3 ps=61.86
xmpb out tiad ps vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.2 pd=41.24 as=9.3 ps=61.86
xmna vb tial ns vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.45 nf=4 ad=4.96 pd=33.24 as=7.44 ps=49.86
xmnb out tiad ns vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.45 nf=4 ad=4.96 pd=33.24 as=7.44 ps=49.86
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=2.85 l=16
xrl0 vb out vss sky130_fd_pr__res_high_po w=0.35 l=6
xrfx0 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=16
xrfx1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=16
.ends
