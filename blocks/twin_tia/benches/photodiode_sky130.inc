* Photodiode junction on SKY130: n-well to p-substrate, locked finger geometry (um)
.subckt photodiode anode cathode
xjunction anode cathode sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}
.ends photodiode
