* An extracted netlist whose cell is named flat, as Magic writes it before signoff renames the ports
.subckt flat label3x label4x label5x label9x label6x
X0 label5x label3x label6x label6x sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 label5x label3x label9x label9x sky130_fd_pr__pfet_01v8 w=10 l=0.15
.ends flat
