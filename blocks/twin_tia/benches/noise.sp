* twin_tia noise bench: input-referred noise current from 100 kHz to 400 MHz

* Device under test with its supply, load and diodes
xdut inl ind out vdd 0 twin_tia
.include fixture.inc

* Illuminated diode's photocurrent source is the noise input
il inl 0 dc 0 ac 1

.control
noise v(out) il dec 40 100k 400Meg
setplot noise2
let inrms = inoise_total*1e9
echo "in_rms_na = $&inrms"
.endc
.end
