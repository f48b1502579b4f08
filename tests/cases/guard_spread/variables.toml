# Guard bands of tests/test_guard_spread.py
[guard]
bw = 20.0
cmrr_mismatch = 1.0
cmrr_mismatch_corners = 1.0
