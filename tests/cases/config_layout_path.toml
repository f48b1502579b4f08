# Test input: a cell with a GDS, beside another cell without one
[[cell]]
name = "other"
layout = ""

[[cell]]
name = "twin_tia"
layout = "build/gds/twin_tia.gds"
schematic = "blocks/twin_tia/twin_tia_sky130.spice"
