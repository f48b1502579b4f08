* One TIA as its small-signal model with noise sources of known density (test input, not a design)
* The test puts the .param line of gm, ro, rf, cin, rn and gd under this title.
* gm and ro are noiseless controlled sources and rf is a plain resistor (4kT/rf).
* The drain noise is the thermal noise of rn at an open node, copied into out by gd,
* so its density is gd^2 4kT rn and it loads nothing.
iin 0 in dc 0 ac 1
cin in 0 {cin}
rf in out {rf}
ggm out 0 in 0 {gm}
gro out 0 out 0 {1/ro}
rn n 0 {rn}
gnoise out 0 n 0 {gd}
.options temp=27 tnom=27
.control
noise v(out) iin dec 10 100k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata seed_noise_spectrum.txt inoise_spectrum
.endc
.end
