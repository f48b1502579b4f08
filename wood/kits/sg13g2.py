"""SG13G2 kit adapter"""

import os

NAME = "sg13g2"
NFET = "sg13_lv_nmos"
PFET = "sg13_lv_pmos"
RESISTOR = "rppd"
RESISTOR_W = 0.5
VDD = 1.2
PHOTODIODE = "ddnwpsub"

# Smallest drawn sizes of the low-voltage devices and of rppd (um)
MOS_MIN_L = 0.13
MOS_MIN_FINGER_W = 0.15
RESISTOR_MIN_L = 0.50

# PSP is one model over all sizes, with no bins
BIN_EDGES = {"w": (), "l": ()}

# rppd takes any width from its minimum up
RESISTOR_WIDTHS = None
RESISTOR_MIN_W = 0.50

CORNER_FILES = [
    ("cornerMOSlv.lib", "mos"),
    ("cornerMOShv.lib", "mos"),
    ("cornerRES.lib", "res"),
    ("cornerCAP.lib", "cap"),
    ("cornerHBT.lib", "hbt"),
    ("cornerDIO.lib", "dio"),
]


def model_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def spiceinit():
    """Return the start-up lines that load the kit's compiled MOS models, as signoff does."""
    folder = os.path.join(os.path.dirname(os.path.dirname(model_dir())), "ngspice", "osdi")
    return [f"osdi {os.path.join(folder, name)}" for name in sorted(os.listdir(folder))
            if name.endswith(".osdi")]


def model_includes(process="tt", res="typical", cap="typical", mismatch=False):
    """Return the kit's corner sections one by one, as signoff's run decks list them.

    MISMATCH takes the sections with the mismatch draw, as in signoff's sample runs.
    """
    base = model_dir()
    drawn = "_mismatch" if mismatch else ""
    sections = {
        "mos": f"mos_{process}{drawn}",
        "res": ("res_typ" if res == "typical" else f"res_{res}") + drawn,
        "cap": ("cap_typ" if cap == "typical" else f"cap_{cap}") + drawn,
        "hbt": f"hbt_typ{drawn}",
        "dio": f"dio_{process}",
    }
    lines = [f".lib {os.path.join(base, name)} {sections[kind]}" for name, kind in CORNER_FILES]
    return lines + [f".include {os.path.join(base, 'sg13g2_bondpad.lib')}"]


def fmt(number):
    return f"{number:.6g}"


def mos_line(name, kind, nets, w, l, nf):
    """Return a MOS instance line; sizes in um, w over all fingers."""
    model = NFET if kind == "n" else PFET
    return f"x{name} {' '.join(nets)} {model} w={fmt(w)}u l={fmt(l)}u ng={nf}"


def resistor_line(name, a, b, body, w, l):
    """Return a resistor piece instance line; sizes in um."""
    return f"x{name} {a} {b} {body} {RESISTOR} w={fmt(w)}u l={fmt(l)}u"


def mos_param_line(name, kind, nets, w, l, nf):
    """Return a MOS instance line whose sizes are the named .param values (um)."""
    model = NFET if kind == "n" else PFET
    return f"x{name} {' '.join(nets)} {model} w={{{w}*1e-6}} l={{{l}*1e-6}} ng={{{nf}}}"


def resistor_param_line(name, a, b, body, w, l):
    """Return a resistor piece instance line whose sizes are the named .param values (um)."""
    return f"x{name} {a} {b} {body} {RESISTOR} w={{{w}*1e-6}} l={{{l}*1e-6}}"


def gm_vector(path, kind):
    """Return the ngspice vector of the gm of MOS instance PATH, such as xdut.xmnl."""
    model = NFET if kind == "n" else PFET
    return f"@n.{path}.n{model}[gm]"


# Area model rules

# MOS devices as the SG13_dev nmos and pmos PCells draw them (um), measured
# on Activ and GatPoly of instances made in KLayout. The PCells draw no gate
# contact, so the head comes from the design rules (Cnt.e, Cnt.a, Cnt.d of
# libs.tech/klayout/tech/drc/docs/main_rules.md). tests/test_area.py makes the
# instances again and compares.
AREA_MOS = {
    # Activ and Cont between two gates (two Cnt.f and Cnt.a)
    "sd_strip": 0.38,
    "end_strip": 0.30,
    # The PCells space the gates at the drawn length
    "min_pitch_l": 0.0,
    "gate_head": {"n": 0.37, "p": 0.37},
    # End cap (Gat.c)
    "gate_end": 0.18,
    # Contacts stay on one side, because a 0.30 um pad on every gate at the
    # shortest pitch still leaves Gat.b (0.18 um) between pads
    "both_heads_below_l": 0.0,
}

# rppd pieces as the SG13_dev PCell draws them (um), measured the same way.
# A head runs from PolyRes to the end of GatPoly, and the implant is the
# EXTBlock beyond GatPoly (EXT.a sets its narrowest width).
AREA_RESISTOR = {
    "head": 0.43,
    "implant_across": 0.20,
    "implant_along": 0.18,
    "implant_min_w": 0.31,
}

# Floorplan of the SKY130 twin TIA, with SG13G2 design rules in place of the
# sky130 ones (um). No SG13G2 layout exists yet. The project's own pitches
# (column and channel tracks, rail width, riser clearance, met2 bridge, row
# clearances) are kept from blocks/twin_tia/layout/twin_tia_sky130.tcl,
# because they lie above the SG13G2 metal minimums.
AREA_FLOORPLAN = {
    # Tap ring (Cnt.a and two Cnt.c) and pSD beyond it (pSD.c1)
    "tap_w": 0.30,
    "tap_implant": 0.03,
    # Gate riser between units: twice M1.b and half a Via1 with V1.c
    "riser_gap": 0.57,
    # Outer riser to the ring: half an M1.a line, M1.b, half a via
    "ring_to_riser": 0.365,
    "channel_columns": 3,
    "column_pitch": 0.80,
    # TIA unit to its inner ring: half a tap, pSD.c and pSD.d1
    "tia_inner": 0.36,
    # TIA unit to its outer ring: riser gap, riser clearance, ring_to_riser
    "tia_outer": 0.95,
    # TIA ring to substrate ring: NW.e, NW.f and a tap
    "ring_to_sub": 0.78,
    # Poly to a ring: Gat.d and half a tap
    "ring_clearance": 0.22,
    # Substrate ring above the vdd rail: rail width and M1.b
    "rail_top": 1.48,
    # Met2 bridge over the p ring: bridge, via with its V1.c1 endcap, M1.b
    "row_bridge": 1.875,
    "rail_bottom": 1.22,
    "string_channel": 3.075,
    "row_bottom": 1.00,
    # Pieces stand the PCell's own PSmin (Gat.b) apart
    "res_spacing": 0.18,
    "res_row_side": 0.94,
}

# Devices of the twin TIA as the specification names them
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")
