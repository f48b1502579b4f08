* twin_tia test input, not a design: two ideal inverting amplifiers (gm into 5 kOhm and
* 100 fF) with res_high_po feedback strings; gml and gmd set the gain of each loop
.subckt twin_tia inl ind out vdd vss gml=2e-3 gmd=20e-3
gl tial vss inl vss {gml}
rol tial vss 5k
col tial vss 100f
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=0.35 l=3
gd tiad vss ind vss {gmd}
rod tiad vss 5k
cod tiad vss 100f
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=0.35 l=3
eout out vss tiad tial 1
rvdd vdd vss 1meg
.ends
