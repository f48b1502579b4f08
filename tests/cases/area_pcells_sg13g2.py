# Area model cases, SG13_dev PCells

import os
import sys

base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(base, "python"))
sys.path.append(os.path.join(base, "python", "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)


def number(value):
    return f"{value:g}".replace(".", "p")


def mos_case(kind, finger_w, l, ng):
    name = f"{kind}_wf{number(finger_w)}_l{number(l)}_ng{ng}"
    device = "nmos" if kind == "n" else "pmos"
    return name, device, {"w": f"{finger_w * ng:g}u", "l": f"{l:g}u", "ng": ng}


# Build the MOS grid, a two-finger nmos at 0.15 um and the narrow-finger step
CASES = [mos_case(kind, finger_w, l, ng)
         for kind in ("n", "p") for ng in (1, 2, 4) for finger_w in (1.0, 2.5)
         for l in (0.13, 0.5)]
CASES += [mos_case("n", 2.5, 0.15, 2)]
CASES += [mos_case(kind, finger_w, 0.13, 2) for kind in ("n", "p") for finger_w in (0.3, 0.29)]
CASES += [
    ("r_w1_l10", "rppd", {"w": "1u", "l": "10u"}),
    ("r_w0p5_l2", "rppd", {"w": "0.5u", "l": "2u"}),
]

# Make one top cell a case, and write them where -rd output=PATH says
if "output" not in globals():
    sys.exit("area cases: run with klayout -b -rd output=PATH")
layout = pya.Layout()
for name, device, parameters in CASES:
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"area cases: SG13_dev has no PCell {device}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    print(f"area case {name}: {device} {parameters}")
layout.write(output)
