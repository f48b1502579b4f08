* twin_tia bench fixture: supply, output load and the two photodiode junctions
vdd vdd 0 {vdd}
cload out 0 {load_ff*1e-15}

* Illuminated (inl) and dark (ind) junctions of the locked pd2nw geometry
xdl 0 inl sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}
xdd 0 ind sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}
