"""Device characterisation runs for the seed"""

import math
import os

import numpy as np

from wood import kits
from wood.spice import deck, wrdata

# Small-signal figures come from one AC point, low enough that every
# capacitance current is far below the conductance currents' resolution
FREQUENCY = 1e6


class CharacteriseError(Exception):
    pass


def bias_points(kind, vdd, points):
    """Return the gate and drain voltages of each (vgs, vds) point of a device."""
    if kind == "n":
        return [(vgs, vds) for vgs, vds in points]
    return [(vdd - vgs, vdd - vds) for vgs, vds in points]


def device_deck(kit_name, header, kind, w, l, nf, points, vdd):
    """Return a deck that biases one device a point, in two copies.

    Copy g takes the AC drive on its gate and copy d on its drain, so a single
    AC run gives gm, cgg, gds, cdd and cgd at every point at once.
    """
    kit = kits.load(kit_name)
    lines = ["* device characterisation", header, f"vsupply s 0 {vdd}"]
    rail = "0" if kind == "n" else "s"
    for index, (gate, drain) in enumerate(bias_points(kind, vdd, points)):
        for copy in ("g", "d"):
            tag = f"{copy}{index}"
            lines += [
                f"vg{tag} g{tag} 0 dc {gate:.6f} ac {1 if copy == 'g' else 0}",
                f"vd{tag} d{tag} 0 dc {drain:.6f} ac {1 if copy == 'd' else 0}",
                kit.mos_line(f"m{tag}", kind, [f"d{tag}", f"g{tag}", rail, rail], w, l, nf),
            ]

    # Print the DC current, then the AC currents at one frequency
    omega = 2 * math.pi * FREQUENCY
    lines += [".control", "op"]
    for index in range(len(points)):
        lines += [f"let id{index} = abs(i(vdg{index}))", f'echo "id{index} = $&id{index}"']
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in range(len(points)):
        lines += [
            f"let gm{index} = abs(real(i(vdg{index})))",
            f"let cgg{index} = abs(imag(i(vgg{index})))/{omega:.9g}",
            f"let gds{index} = abs(real(i(vdd{index})))",
            f"let cdd{index} = abs(imag(i(vdd{index})))/{omega:.9g}",
            f"let cgd{index} = abs(imag(i(vgd{index})))/{omega:.9g}",
        ]
        for name in ("gm", "cgg", "gds", "cdd", "cgd"):
            lines.append(f'echo "{name}{index} = $&{name}{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device(kit_name, corner, temp, kind, w, l, nf, points, folder):
    """Return the figures of one device at each (vgs, vds) point, per um of width."""
    header = deck.header(kit_name, corner, temp)
    text = device_deck(kit_name, header, kind, w, l, nf, points, corner["vdd"])
    try:
        figures = deck.run(text, folder, f"device_{kind}", deck.spiceinit(kit_name))
    except deck.DeckError as error:
        raise CharacteriseError(str(error))
    rows = []
    for index, (vgs, vds) in enumerate(points):
        row = {"vgs": vgs, "vds": vds}
        for name in ("id", "gm", "cgg", "gds", "cdd", "cgd"):
            key = f"{name}{index}"
            if key not in figures or not math.isfinite(figures[key]):
                raise CharacteriseError(f"the {kind} device run printed no {key} ({folder})")
            row[name] = figures[key] / w
        rows.append(row)
    return rows


def table_lines(rows, kind):
    """Return a markdown table of a sweep: current density, gm/Id, gm, gds, cgg, fT."""
    lines = [
        f"| Vgs ({kind}) | Id/W | gm/Id | gm/W | gds/W | cgg/W | fT |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        efficiency = row["gm"] / row["id"] if row["id"] > 0 else float("nan")
        transit = row["gm"] / (2 * math.pi * row["cgg"]) if row["cgg"] > 0 else float("nan")
        lines.append(
            f"| {row['vgs']:.3f} V | {row['id'] * 1e6:.3g} uA/um | {efficiency:.3g} /V"
            f" | {row['gm'] * 1e6:.3g} uS/um | {row['gds'] * 1e6:.3g} uS/um"
            f" | {row['cgg'] * 1e15:.3g} fF/um | {transit / 1e9:.3g} GHz |")
    return lines


def resistor_deck(kit_name, header, width, lengths):
    """Return a deck that measures one resistor piece of each length at DC."""
    kit = kits.load(kit_name)
    lines = ["* resistor characterisation", header]
    for index, length in enumerate(lengths):
        lines += [f"v{index} a{index} 0 dc 1",
                  kit.resistor_line(f"r{index}", f"a{index}", "0", "0", width, length)]
    lines += [".control", "op"]
    for index in range(len(lengths)):
        lines += [f"let r{index} = 1/abs(i(v{index}))", f'echo "r{index} = $&r{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor(kit_name, corner, temp, width, folder, lengths=(5.0, 20.0)):
    """Return the head resistance (both ends) and the sheet resistance of a piece width."""
    header = deck.header(kit_name, corner, temp)
    try:
        figures = deck.run(resistor_deck(kit_name, header, width, lengths), folder,
                           "resistor", deck.spiceinit(kit_name))
    except deck.DeckError as error:
        raise CharacteriseError(str(error))
    values = []
    for index in range(len(lengths)):
        value = figures.get(f"r{index}")
        if value is None or not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"the resistor run printed no r{index} ({folder})")
        values.append(value)
    sheet = (values[1] - values[0]) / (lengths[1] - lengths[0]) * width
    head = values[0] - sheet * lengths[0] / width
    if sheet <= 0:
        raise CharacteriseError(f"the resistor run gave a sheet resistance of {sheet:.4g} Ohm")
    return {"head": head, "sheet": sheet, "width": width}


def run_folder(base, name):
    path = os.path.join(base, name)
    os.makedirs(path, exist_ok=True)
    return path


def figures_of(text, folder, name, kit_name, expected):
    """Run a deck and return the expected figures, each finite."""
    try:
        figures = deck.run(text, folder, name, deck.spiceinit(kit_name))
    except deck.DeckError as error:
        raise CharacteriseError(str(error))
    for key in expected:
        if key not in figures or not math.isfinite(figures[key]):
            raise CharacteriseError(f"the {name} run printed no {key} ({folder})")
    return figures


def trip_point(kit_name, corner, temp, wn, wp, l, nf, folder):
    """Return the trip point of an inverter with its input tied to its output."""
    kit = kits.load(kit_name)
    text = "\n".join([
        "* inverter trip point",
        deck.header(kit_name, corner, temp),
        "vdd vdd 0 {vdd}",
        kit.mos_line("mn", "n", ["x", "x", "0", "0"], wn, l, nf),
        kit.mos_line("mp", "p", ["x", "x", "vdd", "vdd"], wp, l, nf),
        ".control", "op", "let trip = v(x)", 'echo "trip = $&trip"', ".endc", ".end", ""])
    return figures_of(text, folder, "trip", kit_name, ["trip"])["trip"]


CSDA_DEVICES = [
    ("mpt", "p", ["ps", "vb", "vdd", "vdd"], "tail_p", "tail"),
    ("mpa", "p", ["vb", "tial", "ps", "vdd"], "pair_p", "pair"),
    ("mpb", "p", ["out", "tiad", "ps", "vdd"], "pair_p", "pair"),
    ("mna", "n", ["vb", "tial", "ns", "0"], "pair_n", "pair"),
    ("mnb", "n", ["out", "tiad", "ns", "0"], "pair_n", "pair"),
    ("mnt", "n", ["ns", "vb", "0", "0"], "tail_n", "tail"),
]


def csda_lines(kit, widths, lengths, suffix, nf=2):
    """Return the six CSDA devices with every inner net given a suffix."""
    lines = []
    for name, kind, nets, width, group in CSDA_DEVICES:
        renamed = [net if net in ("0", "vdd") else f"{net}{suffix}" for net in nets]
        lines.append(kit.mos_line(f"{name}{suffix}", kind, renamed, widths[width],
                                  lengths[group], nf))
    return lines


def csda_ports(kit_name, corner, temp, widths, lengths, level, folder):
    """Return the operating point and the two-port of a CSDA at its nodes vb and out.

    The first run finds the operating point with both inputs at LEVEL and the
    outputs joined by a 10 kOhm bench resistor, which carries no current while
    the inputs are equal. The second holds vb and out at those voltages in three
    copies of the circuit, driven in turn at tial, at tiad, at vb and at out,
    and reads the currents into the circuit at vb and out, as conductance and
    capacitance at FREQUENCY.
    """
    kit = kits.load(kit_name)
    header = deck.header(kit_name, corner, temp)
    lines = ["* CSDA operating point", header, "vdd vdd 0 {vdd}",
             f"vl tial0 0 {level:.6f}", f"vd tiad0 0 {level:.6f}", "rload vb0 out0 10k"]
    lines += csda_lines(kit, widths, lengths, "0")
    names = ["vb", "ps", "ns", "out"]
    lines += [".control", "op"]
    for name in names:
        lines += [f"let {name}_v = v({name}0)", f'echo "{name} = $&{name}_v"']
    lines += ["let idd = abs(i(vdd))", 'echo "idd = $&idd"', ".endc", ".end", ""]
    op = figures_of("\n".join(lines), folder, "csda_op", kit_name, names + ["idd"])

    # Four driven copies: tial, tiad, vb, out
    omega = 2 * math.pi * FREQUENCY
    lines = ["* CSDA two-port", header, "vdd vdd 0 {vdd}"]
    drives = {"l": (1, 0, 0, 0), "d": (0, 1, 0, 0), "b": (0, 0, 1, 0), "o": (0, 0, 0, 1)}
    for tag, (light_ac, dark_ac, vb_ac, out_ac) in drives.items():
        lines += [
            f"vlight{tag} tial{tag} 0 dc {level:.6f} ac {light_ac}",
            f"vdark{tag} tiad{tag} 0 dc {level:.6f} ac {dark_ac}",
            f"vhold_b{tag} vb{tag} 0 dc {op['vb']:.6f} ac {vb_ac}",
            f"vhold_o{tag} out{tag} 0 dc {op['out']:.6f} ac {out_ac}",
        ]
        lines += csda_lines(kit, widths, lengths, tag)
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    keys = []
    for tag in drives:
        for node in ("b", "o"):
            key = f"{node}{tag}"
            keys += [f"g_{key}", f"c_{key}"]
            lines += [f"let g_{key} = -real(i(vhold_{key}))",
                      f"let c_{key} = -imag(i(vhold_{key}))/{omega:.9g}",
                      f'echo "g_{key} = $&g_{key}"', f'echo "c_{key} = $&c_{key}"']
    lines += [".endc", ".end", ""]
    ac = figures_of("\n".join(lines), folder, "csda_ac", kit_name, keys)

    # Rows are the nodes vb and out; columns the drives tial, tiad, vb and out
    def matrix(prefix):
        return [[ac[f"{prefix}_{node}{tag}"] for tag in drives] for node in ("b", "o")]

    return {"op": op, "g": matrix("g"), "c": matrix("c")}


def tail_voltages(kit_name, corner, temp, cell, folder):
    """Return the tails' drain-source voltages and the trip point of a whole cell."""
    text = "\n".join([
        "* tail voltages", deck.header(kit_name, corner, temp), cell,
        "xdut inl ind out vdd 0 twin_tia", "vdd vdd 0 {vdd}",
        ".control", "op",
        "let vds_p = v(vdd) - v(xdut.ps)", 'echo "vds_pt = $&vds_p"',
        "let vds_n = v(xdut.ns)", 'echo "vds_nt = $&vds_n"',
        "let vb_v = v(xdut.vb)", 'echo "vb = $&vb_v"',
        "let trip_v = v(inl)", 'echo "trip = $&trip_v"',
        ".endc", ".end", ""])
    return figures_of(text, folder, "tails", kit_name, ["vds_pt", "vds_nt", "vb", "trip"])


def tia_bandwidth(kit_name, corner, temp, sizing, block, folder, base=None):
    """Return the bandwidth and low-frequency transimpedance of one TIA on its photodiode."""
    kit = kits.load(kit_name)
    tia, rf = sizing["tia"], sizing["rf"]
    count = int(rf["pieces"])
    nets = ["out"] + [f"r{index}" for index in range(1, count)] + ["in"]
    lines = ["* one TIA on its photodiode", deck.header(kit_name, corner, temp, block, base),
             "vdd vdd 0 {vdd}", "xpd 0 in photodiode", "iin in 0 dc 0 ac 1",
             kit.mos_line("mn", "n", ["out", "in", "0", "0"], tia["wn"], tia["ln"], tia["nf"]),
             kit.mos_line("mp", "p", ["out", "in", "vdd", "vdd"], tia["wp"], tia["lp"], tia["nf"])]
    lines += [kit.resistor_line(f"rf{index}", nets[index], nets[index + 1], "0",
                                rf["piece_w"], rf["piece_l"]) for index in range(count)]
    lines += [".control", "ac dec 40 100k 100G",
              "let z = abs(v(out))", "meas ac zlow find z at=1e6",
              "let zlimit = zlow/sqrt(2)", "meas ac bw when z=zlimit fall=1 from=1e6",
              "let bwmhz = bw/1e6", 'echo "bw_mhz = $&bwmhz"',
              "let ztdb = 20*log10(zlow)", 'echo "zt_dbohm = $&ztdb"', ".endc", ".end", ""]
    return figures_of("\n".join(lines), folder, "tia", kit_name, ["bw_mhz", "zt_dbohm"])


def drain_noise(kit_name, corner, temp, kind, w, l, nf, point, folder, decades=(1e5, 1e9)):
    """Return the frequencies and the drain noise current density (A^2/Hz per um) at a bias.

    The drain is held at its bias through a noiseless 1 Ohm resistor, so the
    output noise voltage over the drain impedance, both from ngspice, is the
    device's own noise current with its flicker part.
    """
    kit = kits.load(kit_name)
    vdd = corner["vdd"]
    (gate, drain), = bias_points(kind, vdd, [point])
    rail = "0" if kind == "n" else "s"
    element = kit.mos_line("m1", kind, ["d", "g", rail, rail], w, l, nf)
    frequency, density = noise_current(kit_name, corner, temp, element, gate, drain, folder,
                                       f"noise_{kind}", decades)
    return frequency, density / w


def noise_current(kit_name, corner, temp, element, gate, drain, folder, name,
                  decades=(1e5, 1e9)):
    """Return the frequencies and the noise current density (A^2/Hz) of an element into node d.

    ELEMENT is any instance between d and the gate node g or a rail (0, or s at vdd).
    """
    low, high = decades
    sweep = f"dec 10 {low:g} {high:g}"
    text = "\n".join([
        "* drain noise", deck.header(kit_name, corner, temp), f"vsupply s 0 {corner['vdd']}",
        f"vg g 0 dc {gate:.6f}", f"vbias b 0 dc {drain:.6f}", "rhold b d 1 noisy=0",
        "iprobe 0 d dc 0 ac 1", element,
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"ac {sweep}", "let zmag = abs(v(d))", f"wrdata {name}_impedance.txt zmag",
        f"noise v(d) iprobe {sweep}", "setplot noise1",
        f"wrdata {name}_spectrum.txt onoise_spectrum",
        ".endc", ".end", ""])
    try:
        deck.run(text, folder, name, deck.spiceinit(kit_name))
        impedance = wrdata.read(os.path.join(folder, f"{name}_impedance.txt"),
                                ["frequency", "zmag"])
        spectrum = wrdata.read(os.path.join(folder, f"{name}_spectrum.txt"),
                               ["frequency", "onoise_spectrum"])
    except (deck.DeckError, wrdata.WrdataError) as error:
        raise CharacteriseError(str(error))

    # Bring the impedance onto the noise run's own frequencies
    frequency = spectrum[:, 0]
    if frequency[0] < impedance[0, 0] * 0.99 or frequency[-1] > impedance[-1, 0] * 1.01:
        raise CharacteriseError(f"the noise and impedance runs in {folder} differ in range")
    magnitude = np.interp(np.log(frequency), np.log(impedance[:, 0]), impedance[:, 1])
    return frequency, (spectrum[:, 1] / magnitude) ** 2
