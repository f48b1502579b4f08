# Small sign-off configuration for tests/test_guard_spread.py
kind = "analog"
kit = "sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_rlow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_rlow"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "bw"
figure = "ac.bw_mhz"
min = 400
at = {temp = [-40, 27]}

[[spec]]
name = "cmrr_mismatch"
figure = "cmrr.cmrr_db"
min = 30
samples = 3
at = {temp = [-40, 27]}
