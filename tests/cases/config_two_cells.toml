# Test input: two cells of one name
[[cell]]
name = "twin_tia"
layout = ""

[[cell]]
name = "twin_tia"
layout = "build/gds/twin_tia.gds"
