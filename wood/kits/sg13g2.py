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


def model_includes(process="tt", res="typical", cap="typical"):
    """Return the kit's corner sections one by one, as signoff's run decks list them."""
    base = model_dir()
    sections = {
        "mos": f"mos_{process}",
        "res": "res_typ" if res == "typical" else f"res_{res}",
        "cap": "cap_typ" if cap == "typical" else f"cap_{cap}",
        "hbt": "hbt_typ",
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
