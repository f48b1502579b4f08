* twin_tia bench fixture: supply, output load and the two photodiode junctions
vdd vdd 0 {vdd}
cload out 0 {load_ff*1e-15}

* Illuminated (inl) and dark (ind) junctions; the kit's photodiode file comes
* with the sign-off configuration's spice includes
xdl 0 inl photodiode
xdd 0 ind photodiode
