"""SKY130 kit adapter"""

import os

NAME = "sky130"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_W = 0.35
VDD = 1.8
PHOTODIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"

# Smallest drawn sizes that the kit's device generators accept (um)
MOS_MIN_L = 0.15
MOS_MIN_FINGER_W = 0.42
RESISTOR_MIN_L = 0.50

# Edges of the nfet_01v8 and pfet_01v8 model bins (um): finger width, length
BIN_EDGES = {"w": (0.42, 0.55, 1.0, 3.0, 5.0, 7.0), "l": (0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)}

# Widths of the res_high_po pieces that the kit models and draws (um)
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_MIN_W = RESISTOR_WIDTHS[0]

# Source and drain diffusion between gates as Magic's generator draws it (um)
DIFF_REGION = 0.31

# GDS layers (layer, datatype)
LAYERS = {
    "tap": (65, 44), "diff": (65, 20), "psdm": (94, 20), "nsdm": (93, 44), "nwell": (64, 20),
    "poly": (66, 20), "poly_res": (66, 13), "diff_res": (65, 13), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
}
MET1_TEXT = ((68, 5), (68, 16), (68, 20))

# Tap ring contact strips start this far from each corner of the ring's centre
# line (um), which the layout script draws and the guard-ring check allows for
RING_CONTACT_INSET = 0.3

PARAMETER_FILES = {"nom": "nom", "typical": "nom", "high": "high", "low": "low"}


def model_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "combined")


def spiceinit():
    """Return the start-up lines that the models need: none on SKY130."""
    return []


def model_includes(process="tt", res="typical", cap="typical", mismatch=False):
    """Return the kit's model files one by one, as signoff's run decks list them.

    MISMATCH turns on the models' own mismatch draw, as in signoff's sample runs.
    """
    base = model_dir()
    res_file = PARAMETER_FILES[res]
    cap_file = PARAMETER_FILES[cap]
    names = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_file}.spice",
        f"continuous/parameters_cap_{cap_file}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    switches = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    return switches + [f".include {os.path.join(base, name)}" for name in names]


def fmt(number):
    return f"{number:.6g}"


def diffusion(width, fingers):
    """Return ad, pd, as, ps of a multi-finger device with sources at both ends."""
    finger = width / fingers
    area, perimeter = finger * DIFF_REGION, 2 * (finger + DIFF_REGION)
    drains = (fingers + 1) // 2 if fingers % 2 else fingers // 2
    sources = fingers + 1 - drains
    return drains * area, drains * perimeter, sources * area, sources * perimeter


def mos_line(name, kind, nets, w, l, nf):
    """Return a MOS instance line; sizes in um, w over all fingers."""
    model = NFET if kind == "n" else PFET
    drain_area, drain_perimeter, source_area, source_perimeter = diffusion(w, nf)
    return (f"x{name} {' '.join(nets)} {model} w={fmt(w)} l={fmt(l)} nf={nf}"
            f" ad={fmt(drain_area)} pd={fmt(drain_perimeter)}"
            f" as={fmt(source_area)} ps={fmt(source_perimeter)}")


def resistor_line(name, a, b, body, w, l):
    """Return a resistor piece instance line; sizes in um."""
    return f"x{name} {a} {b} {body} {RESISTOR} w={fmt(w)} l={fmt(l)}"


def mos_param_line(name, kind, nets, w, l, nf):
    """Return a MOS instance line whose sizes are the named .param values (um)."""
    model = NFET if kind == "n" else PFET
    finger = f"({w}/{nf})"
    drains = f"floor(({nf}+1)/2)"
    sources = f"({nf}+1-{drains})"
    area, perimeter = f"{finger}*{DIFF_REGION}", f"2*({finger}+{DIFF_REGION})"
    return (f"x{name} {' '.join(nets)} {model} w={{{w}}} l={{{l}}} nf={{{nf}}}"
            f" ad={{{drains}*{area}}} pd={{{drains}*{perimeter}}}"
            f" as={{{sources}*{area}}} ps={{{sources}*{perimeter}}}")


def resistor_param_line(name, a, b, body, w, l):
    """Return a resistor piece instance line whose sizes are the named .param values (um)."""
    return f"x{name} {a} {b} {body} {RESISTOR} w={{{w}}} l={{{l}}}"


def gm_vector(path, kind):
    """Return the ngspice vector of the gm of MOS instance PATH, such as xdut.xmnl."""
    model = NFET if kind == "n" else PFET
    return f"@m.{path}.m{model}[gm]"



# Area model rules

# MOS devices as Magic's sky130 generators draw them with guard 0 (um),
# measured on the diff and poly of their GDS output. tests/test_area.py draws
# them again and compares.
AREA_MOS = {
    # Diffusion and contact between two gates (twice gate_to_diffcont)
    "sd_strip": 0.29,
    "end_strip": 0.29,
    # Multi-finger devices are drawn at min_effl at least, each half of it
    # rounded up to the 0.005 um grid
    "min_pitch_l": 0.19,
    # Poly beyond the diffusion under the gate contacts
    "gate_head": {"n": 0.44, "p": 0.485},
    "gate_end": 0.13,
    # Multi-finger gates below min_allc get contacts on both sides
    "both_heads_below_l": 0.26,
}

# res_high_po pieces as the generators draw them (um), measured the same way.
# A head runs from the body's end to the end of the poly, and the implant is
# the rpm beyond the poly.
AREA_RESISTOR = {
    "head": 2.08,
    "implant_across": 0.20,
    "implant_along": 0.20,
    "implant_min_w": 1.27,
}

# Floorplan of blocks/twin_tia/layout/twin_tia_sky130.tcl (um), from that
# script's spacings and Magic's sky130 ruleset. Rings are counted on their
# centre lines. The spacings are taken from the drawn diffusion, while the
# script places units by their contact strips 0.03 um inside it, so the model
# runs about 0.06 um wide for each unit.
AREA_FLOORPLAN = {
    # Tap ring (contact_size and two diff_surround) and psdm beyond it
    "tap_w": 0.29,
    "tap_implant": 0.125,
    # Gate riser between units (twice gap_line)
    "riser_gap": 0.57,
    # Outer riser to the ring (ring_pitch)
    "ring_to_riser": 0.40,
    # Drops of out, vb and the TIA output between the rings
    "channel_columns": 3,
    "column_pitch": 0.80,
    # TIA unit to its inner ring (half a tap, tap_to_diff)
    "tia_inner": 0.485,
    # TIA unit to its outer ring (gap_line, riser_clear, ring_pitch)
    "tia_outer": 0.985,
    # TIA ring to substrate ring (well_over_tap, well_to_ptap, a tap)
    "ring_to_sub": 0.81,
    # Poly to a ring (tap_to_poly, half a tap)
    "ring_clearance": 0.405,
    # Substrate ring above the vdd rail (rail_w, mmetal_spacing)
    "rail_top": 1.44,
    # Gate risers hop the p ring's bottom side in met2, so the n row starts
    # bridge_down, via_reach and mmetal_spacing below it, less 0.05 um overlap
    "row_bridge": 1.85,
    # vss rail under the n row, less half the ring metal
    "rail_bottom": 1.17,
    # Four tracks at channel_pitch above the resistor row, with clearances
    "string_channel": 3.05,
    "row_bottom": 1.00,
    # Pieces stand res_spacing apart
    "res_spacing": 0.48,
    # Side riser 0.60 um beyond the row, half a line, mmetal_spacing, half the
    # ring metal
    "res_row_side": 1.00,
}

# Devices of the twin TIA as the specification names them, with the fixed-width
# res_high_po cells that the layout draws and extraction writes
DEVICES = (
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69",
    "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__res_high_po_2p85",
    "sky130_fd_pr__res_high_po_5p73",
)
