* twin_tia, hand-written in the extracted style: two p devices, 90 mV and 180 mV below vdd
.subckt twin_tia inl ind out vdd vss
X0 out vdd vdd__label9xt1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 out vdd vdd__label9xt2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 vdd vdd__label9xt1 100
R1 vdd__label9xt1 vss 1900
R2 vdd vdd__label9xt2 100
R3 vdd__label9xt2 vss 900
R4 inl ind 1k
.ends
