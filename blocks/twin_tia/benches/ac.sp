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

* Print idd only when the cell draws current from the supply
if idd > 0
  echo "idd_ma = $&idd"
else
  echo "idd_ma not printed: the current from the vdd source is not above 0, so the cell is not on it"
end

ac dec 40 100k 20G

* Project the response on the expected sense, ZT_SENSE of topology.py (+1: out rises with light)
let zt_sense = 1
let zproj = zt_sense*real(v(out))
meas ac zre find zproj at=1e6
let zmag = abs(v(out))
meas ac zref find zmag at=1e6

* Print zt only when both measures ran and out responds at all. ngspice goes on
* past a node that it lacks and takes every test on the vector it could not
* make as false, so each figure is printed from a true branch only.
let zt_found = 0
if zref > 0
  if zre > 1e-3
    let ztdb = 20*log10(zre)
    let zt_found = 1
  end
  if zre <= 1e-3
    let ztdb = -60
    let zt_found = 1
  end
end
if zt_found > 0
  echo "zt_dbohm = $&ztdb"
else
  echo "zt_dbohm not printed: out has no response at 1 MHz, or no such node"
end

* Bandwidth: first fall below the 1 MHz level by 3 dB
if zt_found > 0
  let zlimit = zref/sqrt(2)
  meas ac bw when zmag=zlimit fall=1 from=1e6
  if bw > 0
    let bwmhz = bw/1e6
    echo "bw_mhz = $&bwmhz"
  else
    echo "bw_mhz not printed: the response never fell 3 dB below its 1 MHz level by 20 GHz"
  end
else
  echo "bw_mhz not printed: out has no response at 1 MHz, or no such node"
end
.endc
.end
