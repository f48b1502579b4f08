# Test input: a configuration cut off in the middle of a table
[[cell]
name = "twin_tia
