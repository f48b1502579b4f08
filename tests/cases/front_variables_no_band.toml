# Variables file for tests/test_sizing_front.py whose [guard] lacks the mismatch band

[guard]
bw = 70.0
cmrr_mismatch = 1.5
