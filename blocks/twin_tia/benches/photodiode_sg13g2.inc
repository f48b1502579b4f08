* Photodiode junction on SG13G2: the n-well to substrate junction of ddnwpsub,
* the kit's nearest model, one instance a finger
.subckt photodiode anode cathode
xjunction cathode anode ddnwpsub l={pd_finger_l*1e-6} w={pd_finger_w*1e-6} mf={pd_fingers}
.ends photodiode
