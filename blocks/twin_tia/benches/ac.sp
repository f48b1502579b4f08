* twin_tia ac bench: transimpedance, bandwidth and supply current

* Device under test with its supply, load and diodes
xdut inl ind out vdd 0 twin_tia
.include fixture.inc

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
