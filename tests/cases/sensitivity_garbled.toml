# Sizing file for tests/test_sensitivity.py that is not TOML

[tia
wn = 60.0
