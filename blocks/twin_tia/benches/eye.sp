* twin_tia eye bench: PRBS7 photocurrent at bit_rate_mbps, out written for wood.benches.eye

* Device under test with its supply, load and diodes
xdut inl ind out vdd 0 twin_tia
.include fixture.inc

* PRBS7 bits on node bits, 1 V for a 1 bit
.include prbs7.inc

* Fast photocurrent, drawn from inl alone
gfast inl 0 bits 0 {eye_fast_ua*1e-6}

* Slow photocurrent: the same bits through the diffusion pole, drawn from both diodes alike
gpole 0 pole bits 0 1
rpole pole 0 1
cpole pole 0 {1/(2*3.14159265358979*cm_pole_mhz*1e6)}
gslowl inl 0 pole 0 {eye_slow_ua*1e-6}
gslowd ind 0 pole 0 {eye_slow_ua*1e-6}

* Run three PRBS periods and four bits more. The first two periods settle the slow
* pole, and the four bits leave room for the sampling phase search after the last period.
.param eye_periods=3
.param eye_ui={1/(bit_rate_mbps*1e6)}
.tran {eye_ui/40} {(eye_periods*127+4)*eye_ui} 0 {eye_ui/40}

.control
run
set wr_singlescale
set wr_vecnames
wrdata eye_out.txt v(out)
.endc
.end
