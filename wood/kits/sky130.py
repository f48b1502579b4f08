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


def model_includes(process="tt", res="typical", cap="typical"):
    """Return the kit's model files one by one, as signoff's run decks list them."""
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
        ".param MC_MM_SWITCH=0",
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
