# Area model cases, SG13_dev PCells

import os
import sys

base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(base, "python"))
sys.path.append(os.path.join(base, "python", "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

CASES = [
    ("n_l0p5_ng1", "nmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    ("n_l0p5_ng3", "nmos", {"w": "3u", "l": "0.5u", "ng": 3}),
    ("n_l0p13_ng2", "nmos", {"w": "2u", "l": "0.13u", "ng": 2}),
    ("n_l0p13_ng4", "nmos", {"w": "4u", "l": "0.13u", "ng": 4}),
    ("p_l0p5_ng1", "pmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    ("p_l0p5_ng3", "pmos", {"w": "3u", "l": "0.5u", "ng": 3}),
    ("p_l0p13_ng2", "pmos", {"w": "2u", "l": "0.13u", "ng": 2}),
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
