* twin_tia, hand-written in the extracted style: two resistor dividers on the supply terminals
* p device: 1.8 V * 100 / (100 + 900) = 180 mV below vdd at vdd__label9xt1
* n device: 1.8 V * 100 / (1700 + 100) = 100 mV above vss at vss__label6xt2
.subckt twin_tia inl ind out vdd vss
X0 out__label5xt1 vdd vdd__label9xt1 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 out__label5xt2 vss vss__label6xt2 vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X2 inl ind vss sky130_fd_pr__res_high_po_0p35 l=1
R0 vdd vdd__label9xt1 100
R1 vdd__label9xt1 vss 900
R2 vdd vss__label6xt2 1700
R3 vss__label6xt2 vss 100
R4 out__label5xt1 out 1
R5 out__label5xt2 out 1
C0 out vss 1f
.ends
