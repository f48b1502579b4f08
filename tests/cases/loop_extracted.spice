* twin_tia, extracted by Magic
* Test input in the style of signoff's rc extraction, written by hand, not a layout:
* renumbered devices, fingers as parallel devices, net pieces NET__N, wire resistors,
* and string nodes with Magic's own names. The rfl string is listed from inl to tial.
.subckt twin_tia inl ind out vdd vss
X0 tial__1 inl__1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
X1 tial__2 inl__1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
X2 tial__1 inl__1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
X3 tial__2 inl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
X4 tiad__1 ind__1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
X5 tiad ind__1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
X6 tiad__1 ind vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
X7 tiad ind__1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
X8 ps vb__1 vdd__1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4
X9 ps vb__1 vdd__1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4
X10 vb tial__3 ps vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
X11 vb tial__3 ps vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
X12 out__1 tiad__2 ps vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
X13 out__1 tiad__2 ps vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
X14 vb tial__3 ns vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
X15 vb tial__3 ns vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
X16 out__1 tiad__2 ns vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
X17 out__1 tiad__2 ns vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
X18 ns vb__1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
X19 ns vb__1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
X20 vss vss vss sky130_fd_pr__res_high_po_0p35 l=3
X21 inl__2 a_n212_1044#__a_n212_1044n1 vss sky130_fd_pr__res_high_po_0p35 l=3
X22 a_n212_1044# tial__4 vss sky130_fd_pr__res_high_po_0p35 l=3
X23 tiad__3 m1_388_1102# vss sky130_fd_pr__res_high_po w=0.35 l=3
X24 poly_400_1102 ind__2 vss sky130_fd_pr__res_high_po w=0.35 l=3
X25 vss vss vss sky130_fd_pr__res_high_po_0p35 l=3
X26 vb__2 out__2 vss sky130_fd_pr__res_high_po_0p35 l=4
Rw0 tial tial__1 3.21
Rw1 tial__1 tial__2 1.87
Rw2 tial tial__3 6.4
Rw3 tial__3 tial__4 14.2
Rw4 a_n212_1044# a_n212_1044#__a_n212_1044n1 22.5
Rw5 inl inl__1 2.05
Rw6 inl__1 inl__2 9.7
Rw7 tiad tiad__1 1.93
Rw8 tiad tiad__2 6.1
Rw9 tiad__2 tiad__3 13.8
Rw10 m1_388_1102# poly_400_1102 31.5
Rw11 ind ind__1 2.2
Rw12 ind__1 ind__2 9.4
Rw13 vb vb__1 4.4
Rw14 vb vb__2 7.9
Rw15 out out__1 3.3
Rw16 out__1 out__2 8.1
Rw17 vdd vdd__1 0.9
Cw0 inl vss 2.1e-15
Cw1 tial vss 3.4e-15
Cw2 a_n212_1044# tial__4 0.8e-15
Cw3 a_n212_1044#__a_n212_1044n1 vss 1.1e-15
Cw4 tiad vss 3.3e-15
Cw5 m1_388_1102# vss 1.2e-15
Cw6 tial tiad 0.4e-15
Cw7 out vss 1.6e-15
Cw8 a_10_20# vss 0.1e-15
Rfloat0 a_10_20# 0 1e15
.ends twin_tia
