"""Twin inverter TIA with CSDA"""

NAME = "twin_tia"
PORTS = ["inl", "ind", "out", "vdd", "vss"]

# Expected sense of the transimpedance: out rises when photocurrent is drawn
# from inl into the illuminated diode (cathode to anode). In voltage terms the
# path inl -> out inverts, since each TIA inverts and the CSDA does not.
ZT_SENSE = +1

# Inner nets that the layout labels, so that benches can reach them after extraction
INNER_NETS = ["tial", "tiad", "vb", "ps", "ns"]

# MOS devices: name, type, drain, gate, source, body, sizing group
MOSFETS = [
    ("mnl", "n", "tial", "inl", "vss", "vss", "tia"),
    ("mpl", "p", "tial", "inl", "vdd", "vdd", "tia"),
    ("mnd", "n", "tiad", "ind", "vss", "vss", "tia"),
    ("mpd", "p", "tiad", "ind", "vdd", "vdd", "tia"),
    ("mpt", "p", "ps", "vb", "vdd", "vdd", "csda_tail"),
    ("mpa", "p", "vb", "tial", "ps", "vdd", "csda_pair"),
    ("mpb", "p", "out", "tiad", "ps", "vdd", "csda_pair"),
    ("mna", "n", "vb", "tial", "ns", "vss", "csda_pair"),
    ("mnb", "n", "out", "tiad", "ns", "vss", "csda_pair"),
    ("mnt", "n", "ns", "vb", "vss", "vss", "csda_tail"),
]

# Resistor strings: name, first net, last net, sizing group. The first net of
# an Rf string is the inverter end, where the loop bench breaks the loop.
STRINGS = [
    ("rfl", "tial", "inl", "rf"),
    ("rfd", "tiad", "ind", "rf"),
    ("rl", "vb", "out", "rl"),
]

# Dummy pieces beside the two Rf strings, one at each end of the pair, both
# terminals on vss
DUMMIES = [("rfx", "rf", 2)]

# Net of the resistor body terminal
RESISTOR_BODY = "vss"
