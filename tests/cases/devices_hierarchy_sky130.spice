* Test cell: a CSDA pair placed from its own subcircuit, its n device on nfet_01v8_lvt (test input, not a design)
.subckt pair in drain ps ns vdd vss
xmp drain in ps vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4
xmn drain in ns vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.45 nf=4
.ends pair
.subckt twin_tia inl ind out vdd vss
xpa tial vb ps ns vdd vss pair
xpb tiad out ps ns vdd vss pair
xmnt ns vb vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.55 nf=4
.ends twin_tia
