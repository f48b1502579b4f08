# Test input: a layout that is a number, not a path
[[cell]]
name = "twin_tia"
layout = 0
