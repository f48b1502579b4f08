* twin_tia, hand-written in the extracted style: one device line lost its nodes
.subckt twin_tia inl ind out vdd vss
X0 out vdd vdd__label9xt1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 out__label5xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 vdd vdd__label9xt1 100
.ends
