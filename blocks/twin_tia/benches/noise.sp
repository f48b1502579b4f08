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

* Print the noise only when some reached the output. ngspice makes a noise output
* node that the circuit lacks, without an error, and integrates exactly 0 there, so
* zero output noise is the test of the node. An op before the noise run would not
* see the node either, and ngspice then stops with a fatal error.
if onoise_total > 0
  if inrms > 0
    echo "in_rms_na = $&inrms"
  else
    echo "in_rms_na not printed: the input-referred noise is not above 0"
  end
else
  echo "in_rms_na not printed: the output noise is not above 0, so the noise node is not in the circuit or nothing reaches it"
end
.endc
.end
