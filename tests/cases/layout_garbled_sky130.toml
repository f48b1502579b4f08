# Garbled sizing for tests/test_layout_cli.py: the first table header is not closed

[tia
wn = 40.0
