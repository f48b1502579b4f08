# Test input: a cell that gives no layout key, so the default layout stands
[[cell]]
name = "twin_tia"
schematic = "blocks/twin_tia/twin_tia_sky130.spice"
