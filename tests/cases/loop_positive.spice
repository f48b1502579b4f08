* twin_tia test input, not a design: the cell of loop_behavioural.spice with both
* amplifiers non-inverting, so both loops feed back positively (T near -100 at 1 kHz
* in the dark loop). Each amplifier input is coupled through 1 F into 1 MOhm to keep
* the operating point at zero, since a DC path latches the loop onto a forward-biased
* photodiode.
.subckt twin_tia inl ind out vdd vss gml=2e-3 gmd=20e-3
ccl inl acl 1
rcl acl vss 1meg
gl vss tial acl vss {gml}
rol tial vss 5k
col tial vss 100f
xrfl0 tial rfl_1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrfl1 rfl_1 inl vss sky130_fd_pr__res_high_po w=0.35 l=3
ccd ind acd 1
rcd acd vss 1meg
gd vss tiad acd vss {gmd}
rod tiad vss 5k
cod tiad vss 100f
xrfd0 tiad rfd_1 vss sky130_fd_pr__res_high_po w=0.35 l=3
xrfd1 rfd_1 ind vss sky130_fd_pr__res_high_po w=0.35 l=3
eout out vss tiad tial 1
rvdd vdd vss 1meg
.ends
