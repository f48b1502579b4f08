* twin_tia cmrr bench: differential over common-mode transimpedance at 10 MHz

* Device under test with its supply, load and diodes
xdut inl ind out vdd 0 twin_tia
.include fixture.inc

* Differential drive: light minus dark = 1 A at the diodes
il inl 0 dc 0 ac 0.5 0
id ind 0 dc 0 ac 0.5 180

* Common drive: 1 A through the diffusion pole, copied onto both diodes, off in the first run
isource 0 pole dc 0 ac 0
rpole pole 0 1
cpole pole 0 {1/(2*3.14159265358979*cm_pole_mhz*1e6)}
gl inl 0 pole 0 1
gd ind 0 pole 0 1

.control
ac lin 1 10Meg 10Meg
let zdm = abs(v(out))

* Keep the differential response as a variable, 0 when none was measured. The
* second ac makes a new plot, where the first plot's vectors are out of reach.
set zdm = 0
if zdm > 0
  set zdm = "$&zdm"
end

* Swap the drives on the loaded circuit. alter changes the AC magnitudes in
* place, so the kit's binned devices are not expanded again by a reset.
alter il acmag=0
alter id acmag=0
alter isource acmag=1
ac lin 1 10Meg 10Meg

* Refer to the common current that reaches each diode, v(pole) in A
let zpole = abs(v(pole))
let zcm_found = 0
if zpole > 0
  let zcm = abs(v(out))/zpole
  if zcm > 0
    let zcm_found = 1
  end
end

* Print the ratio only when out responds in both runs. ngspice goes on past a node
* that it lacks and takes every test on the vector it could not make as false.
if $zdm > 0
  if zcm_found > 0
    let cmrrdb = 20*log10($zdm/zcm)
    echo "cmrr_db = $&cmrrdb"
  else
    echo "cmrr_db not printed: out has no common-mode response, or no such node"
  end
else
  echo "cmrr_db not printed: out has no differential response, or no such node"
end
.endc
.end
