* twin_tia, hand-written in the extracted style: an nfet model that the kit lacks, so ngspice fails
.subckt twin_tia inl ind out vdd vss
X0 out vdd vdd__label9xt1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 out vss vss__label6xt1 vss sky130_fd_pr__nfet_nokit w=1 l=0.15
R0 vdd vdd__label9xt1 100
R1 vss__label6xt1 vss 100
R2 inl ind 1k
.ends
