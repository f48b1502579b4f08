* twin_tia noise bench: input-referred noise current from 100 kHz to 400 MHz

* Device under test, diodes and load
xdut inl ind out vdd 0 twin_tia
vdd vdd 0 {vdd}
cload out 0 {load_ff*1e-15}
xdl 0 inl sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}
xdd 0 ind sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}

* Illuminated diode's photocurrent source is the noise input
il inl 0 dc 0 ac 1

.control
noise v(out) il dec 40 100k 400Meg
setplot noise2
let inrms = inoise_total*1e9
echo "in_rms_na = $&inrms"
.endc
.end
