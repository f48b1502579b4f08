# Test input: cell given as a string, not as [[cell]] tables
cell = "twin_tia"
