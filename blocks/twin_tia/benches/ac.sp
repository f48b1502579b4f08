* twin_tia ac bench: transimpedance, bandwidth and supply current

* Device under test, diodes and load
xdut inl ind out vdd 0 twin_tia
vdd vdd 0 {vdd}
cload out 0 {load_ff*1e-15}
xdl 0 inl sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}
xdd 0 ind sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l} perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}

* Photocurrent drawn from each cathode, light minus dark = 1 A
il inl 0 dc 0 ac 0.5 0
id ind 0 dc 0 ac 0.5 180

.control
op
let idd = -i(vdd)*1000
echo "idd_ma = $&idd"

ac dec 40 100k 20G

* Project the response on the expected sense, ZT_SENSE of topology.py (+1: out rises with light)
let zt_sense = 1
let zproj = zt_sense*real(v(out))
meas ac zre find zproj at=1e6
let zmag = abs(v(out))
meas ac zref find zmag at=1e6
if zre > 1e-3
  let ztdb = 20*log10(zre)
else
  let ztdb = -60
end
echo "zt_dbohm = $&ztdb"

* Bandwidth: first fall below the 1 MHz level by 3 dB
let zlimit = zref/sqrt(2)
meas ac bw when zmag=zlimit fall=1 from=1e6
let bwmhz = bw/1e6
echo "bw_mhz = $&bwmhz"
.endc
.end
