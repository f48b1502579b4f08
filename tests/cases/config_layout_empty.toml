# Test input: a cell with layout = "", as before the layout is drawn
[[cell]]
name = "other"
layout = "build/gds/other.gds"

[[cell]]
name = "twin_tia"
layout = ""
schematic = "blocks/twin_tia/twin_tia_sg13g2.spice"
