"""Mismatch of the twin TIA from Pelgrom's law"""

import argparse
import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass, field

import numpy as np

from wood import block as blocks
from wood import kits
from wood.optimise import space
from wood.spice import batch, deck

# Characterisation sizes (um): total width, length and fingers of each MOS pair,
# width and length of each resistor piece. SKY130 sizes stay off the bin edges.
SIZES = {
    "sky130": {
        "n": [(2.0, 0.15, 1), (8.0, 0.3, 2), (24.0, 0.45, 4), (64.0, 0.15, 8), (80.0, 0.4, 10)],
        "p": [(2.0, 0.15, 1), (8.0, 0.2, 2), (24.0, 0.45, 4), (64.0, 0.3, 8), (120.0, 0.4, 12)],
        "r": [(0.35, 2.0), (0.69, 6.0), (1.41, 10.0), (2.85, 17.0), (5.73, 30.0)],
    },
    "sg13g2": {
        "n": [(1.0, 0.13, 1), (6.0, 0.2, 2), (20.0, 0.3, 4), (60.0, 0.2, 12), (80.0, 0.4, 8)],
        "p": [(2.0, 0.13, 1), (8.0, 0.2, 2), (30.0, 0.3, 6), (60.0, 0.13, 12), (105.0, 0.4, 14)],
        "r": [(0.5, 2.0), (1.0, 5.0), (2.0, 10.0), (4.0, 20.0), (5.0, 30.0)],
    },
}

# Drain current of a diode-connected pair device, per square (A), between the
# densities of the CSDA pairs and the TIA inverters of both hand points
DENSITY = {"n": 2e-6, "p": 1e-6}

SAMPLES = 100
TEMP = 27.0
RESISTOR_VOLTS = 0.1

# Sensitivity steps: a gate offset (V) and a series resistor (Ohm) on top of the
# string's own 1 mOhm one
GATE_STEP = 2e-3
SERIES_NOMINAL = 1e-3
SERIES_STEP = 1.0

# Monte Carlo of the linear model
DRAWS = 30000
SET_SIZE = 30
SEED = 1

# Model groups and their sizing keys
MOS_KINDS = ("n", "p")
LENGTH_KEYS = ("l", "ln", "lp")

# Groups that the matching step may grow. The tails and RL keep their sizes, since
# the tails' bias and the CSDA gain hang on them.
GROWN = ("tia", "csda_pair", "rf")
WIDTH_KEYS = {"wn": "finger_wn", "wp": "finger_wp"}


class MatchingError(Exception):
    pass


# Pelgrom's law

def pelgrom_sigma(coefficient, w, l):
    """Return the sigma of the difference of a pair, coefficient / sqrt(W L)."""
    if not (w > 0 and l > 0):
        raise MatchingError(f"a pair of {w!r} by {l!r} um has no area")
    return coefficient / math.sqrt(w * l)


def device_sigma(coefficient, area):
    """Return the sigma of one device of a pair: the pair's over sqrt(2)."""
    if not area > 0:
        raise MatchingError(f"a device of {area!r} um2 has no area")
    return coefficient / math.sqrt(2 * area)


def fit(points):
    """Fit sigma = A / sqrt(W L) through the origin by least squares.

    POINTS are (w, l, sigma). Return A and the residual of every point.
    """
    if len(points) < 2:
        raise MatchingError(f"a fit needs two points or more, not {len(points)}")
    inverse, sigmas = [], []
    for w, l, sigma in points:
        if not (math.isfinite(sigma) and sigma > 0):
            raise MatchingError(f"the point {w:g} by {l:g} um has sigma {sigma!r}")
        inverse.append(1 / math.sqrt(w * l))
        sigmas.append(sigma)
    inverse, sigmas = np.array(inverse), np.array(sigmas)
    coefficient = float(inverse @ sigmas / (inverse @ inverse))
    return coefficient, [float(value) for value in sigmas - coefficient * inverse]


# Characterisation

def characterise_deck(kit_name, sizes, samples):
    """Return a deck of every pair at once, run at each mismatch seed in turn.

    Each MOS device is diode-connected on a current source, so it sits in
    saturation at DENSITY times its W/L, and the two gate voltages of a pair are
    subtracted. Each resistor piece has RESISTOR_VOLTS across it.
    """
    kit = kits.load(kit_name)
    corner = deck.corners("twin_tia", kit_name)["tt"]
    lines = ["* pair mismatch characterisation",
             deck.header(kit_name, corner, TEMP, mismatch=True),
             f"vsupply s 0 {corner['vdd']}"]

    # MOS pairs
    for kind in MOS_KINDS:
        for index, (w, l, nf) in enumerate(sizes[kind]):
            current = DENSITY[kind] * w / l
            for copy in ("a", "b"):
                node = f"d{kind}{index}{copy}"
                if kind == "n":
                    lines += [f"i{node} 0 {node} dc {current:.6g}",
                              kit.mos_line(f"m{node}", "n", [node, node, "0", "0"], w, l, nf)]
                else:
                    lines += [f"i{node} {node} 0 dc {current:.6g}",
                              kit.mos_line(f"m{node}", "p", [node, node, "s", "s"], w, l, nf)]

    # Resistor pairs
    for index, (w, l) in enumerate(sizes["r"]):
        for copy in ("a", "b"):
            node = f"r{index}{copy}"
            lines += [f"v{node} {node} 0 dc {RESISTOR_VOLTS}",
                      kit.resistor_line(f"r{node}", node, "0", "0", w, l)]

    # Each sample seeds the draw before its reset, as the batch runner does
    lines.append(".control")
    for sample in range(1, samples + 1):
        lines += [f"setseed {sample}", "reset", "op"]
        for kind in MOS_KINDS:
            for index in range(len(sizes[kind])):
                name = f"dv{kind}{index}_{sample}"
                lines += [f"let {name} = v(d{kind}{index}a) - v(d{kind}{index}b)",
                          f'echo "{name} = $&{name}"']
        for index in range(len(sizes["r"])):
            name = f"dr{index}_{sample}"
            lines += [f"let {name} = 2*(i(vr{index}b) - i(vr{index}a))"
                      f"/(i(vr{index}a) + i(vr{index}b))",
                      f'echo "{name} = $&{name}"']
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(kit_name, folder, samples=SAMPLES, sizes=None):
    """Run the pairs and fit the kit's coefficients; return the matching table."""
    kits.load(kit_name)
    sizes = sizes or SIZES[kit_name]
    text = characterise_deck(kit_name, sizes, samples)
    try:
        figures = deck.run(text, folder, "pairs", deck.spiceinit(kit_name))
    except deck.DeckError as error:
        raise MatchingError(str(error))
    where = os.path.join(folder, "pairs.sp")

    def spread(prefix, scale):
        values = []
        for sample in range(1, samples + 1):
            key = f"{prefix}_{sample}"
            if key not in figures or not math.isfinite(figures[key]):
                raise MatchingError(f"the pair run printed no {key} ({where})")
            values.append(figures[key])
        sigma = float(np.std(values, ddof=1)) * scale
        if not sigma > 0:
            raise MatchingError(f"{prefix} does not vary over {samples} samples, so the"
                                f" kit's mismatch is off ({where})")
        return sigma

    table = {"samples": samples, "temp": TEMP,
             "density_ua": {kind: DENSITY[kind] * 1e6 for kind in MOS_KINDS}}
    for kind in MOS_KINDS:
        points = [(w, l, spread(f"dv{kind}{index}", 1e3))
                  for index, (w, l, _nf) in enumerate(sizes[kind])]
        coefficient, residuals = fit(points)
        table[kind] = {"a": coefficient, "points": [
            {"w": w, "l": l, "nf": nf, "sigma": sigma, "residual": residual}
            for (w, l, nf), (_w, _l, sigma), residual in zip(sizes[kind], points, residuals)]}
    points = [(w, l, spread(f"dr{index}", 100)) for index, (w, l) in enumerate(sizes["r"])]
    coefficient, residuals = fit(points)
    table["r"] = {"a": coefficient, "points": [
        {"w": w, "l": l, "sigma": sigma, "residual": residual}
        for (w, l, sigma), residual in zip(points, residuals)]}
    return table


def characterise_lines(table):
    """Return the printed fit of each pair type with its residuals."""
    lines = []
    names = {"n": ("nfet", "A_VT", "mV um", "mV"), "p": ("pfet", "A_VT", "mV um", "mV"),
             "r": ("resistor", "A_R", "% um", "%")}
    for kind in ("n", "p", "r"):
        device, symbol, unit, sigma_unit = names[kind]
        entry = table[kind]
        lines.append(f"{device}: {symbol} = {entry['a']:.4g} {unit}")
        for point in entry["points"]:
            lines.append(f"  {point['w']:g} x {point['l']:g} um: sigma {point['sigma']:.4g}"
                         f" {sigma_unit}, fit {point['sigma'] - point['residual']:.4g},"
                         f" residual {point['residual']:+.3g}")
    return lines


def coefficient_path(kit_name, block="twin_tia", base=None):
    return os.path.join(blocks.block_dir(block, base), f"matching_{kit_name}.toml")


def write_coefficients(kit_name, table, path):
    """Write the matching file of a kit, with the points behind each coefficient."""
    sections = {"n": "nfet", "p": "pfet", "r": "resistor"}
    lines = [
        f"# Generated by python3 -m wood.matching characterise --kit {kit_name}; run it again"
        f" rather than edit",
        f"# Pairs at tt, {table['temp']:g} C with the kit's mismatch models, seeds 1 to"
        f" {table['samples']}. MOS sigma is the gate voltage difference of two"
        f" diode-connected devices at the density below (uA per square), resistor sigma is"
        f" dR/R of two pieces.",
        "",
        f"samples = {table['samples']}",
        f"temp = {table['temp']:g}",
        f"density_n_ua = {table['density_ua']['n']:g}",
        f"density_p_ua = {table['density_ua']['p']:g}",
    ]
    for kind in ("n", "p", "r"):
        entry = table[kind]
        unit = "a_r_pct_um" if kind == "r" else "a_vt_mv_um"
        sigma = "sigma_pct" if kind == "r" else "sigma_mv"
        lines += ["", f"[{sections[kind]}]", f"{unit} = {entry['a']:.5g}", "points = ["]
        for point in entry["points"]:
            size = f"w = {point['w']:g}, l = {point['l']:g}"
            if "nf" in point:
                size += f", nf = {point['nf']}"
            lines.append(f"  {{ {size}, {sigma} = {point['sigma']:.5g},"
                         f" residual = {point['residual']:.4g} }},")
        lines.append("]")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def load_coefficients(kit_name, block="twin_tia", base=None):
    """Return A_VT of n and p devices (mV um) and A_R (% um) from the kit's matching file."""
    kits.load(kit_name)
    path = coefficient_path(kit_name, block, base)
    return read_coefficients(path, os.path.relpath(path, base or blocks.root()), kit_name)


def read_coefficients(path, shown=None, kit_name="KIT"):
    """Return the coefficients of one matching file, or raise MatchingError with one line."""
    shown = shown or path
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise MatchingError(f"no matching file {shown}; run python3 -m wood.matching"
                            f" characterise --kit {kit_name}")
    except OSError as error:
        raise MatchingError(f"can't read {shown}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MatchingError(f"garbled matching file {shown}: {str(error).splitlines()[0]}")
    found = {}
    for kind, section, key in (("n", "nfet", "a_vt_mv_um"), ("p", "pfet", "a_vt_mv_um"),
                               ("r", "resistor", "a_r_pct_um")):
        table = data.get(section)
        if table is not None and not isinstance(table, dict):
            raise MatchingError(f"{shown}: {section} is not a table")
        value = table.get(key) if table is not None else None
        if type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
            raise MatchingError(f"{shown}: {section}.{key} is {value!r}, not a coefficient"
                                f" above 0")
        found[kind] = float(value)
    return found


# Sensitivity of the cmrr bench to each mismatch term

@dataclass
class Term:
    """One mismatch term: a device's gate offset (V) or a string's dR/R."""
    name: str
    group: str
    kind: str
    area: float
    sigma: float
    common: complex
    differential: complex

    @property
    def label(self):
        return "gate offset" if self.kind in MOS_KINDS else "dR/R"


@dataclass
class Model:
    """The cmrr bench's transimpedances at 10 MHz, linear in every mismatch term."""
    common: complex
    differential: complex
    terms: list = field(default_factory=list)
    group_areas: dict = field(default_factory=dict)


def cell_lines(kit, topology, sizing):
    """Return the cell with a source in series with every gate and a resistor in every string."""
    lines = [f".subckt {topology.NAME} {' '.join(topology.PORTS)}"]
    for device in blocks.mosfets(topology, sizing):
        name = device["name"]
        lines.append(f"vos_{name} g_{name} {device['gate']} dc 0")
        nets = [device["drain"], f"g_{name}", device["source"], device["body"]]
        lines.append(kit.mos_line(name, device["type"], nets, device["w"], device["l"],
                                  device["nf"]))
    for piece in blocks.string_pieces(topology, sizing, kit.RESISTOR_W):
        start = piece["a"]
        if not piece["dummy"] and piece["name"] == f"{piece['string']}0":
            start = f"s_{piece['string']}"
            lines.append(f"rser_{piece['string']} {piece['a']} {start} {SERIES_NOMINAL}")
        lines.append(kit.resistor_line(piece["name"], start, piece["b"],
                                       topology.RESISTOR_BODY, piece["w"], piece["l"]))
    lines.append(".ends")

    # A copy of each string on its own, to read its resistance
    for name, _first, _last, _group in topology.STRINGS:
        pieces = [piece for piece in blocks.string_pieces(topology, sizing, kit.RESISTOR_W)
                  if piece["string"] == name and not piece["dummy"]]
        nets = [f"m_{name}_{index}" for index in range(len(pieces))] + ["0"]
        lines.append(f"vmeas_{name} {nets[0]} 0 dc {RESISTOR_VOLTS}")
        for index, piece in enumerate(pieces):
            lines.append(kit.resistor_line(f"m{piece['name']}", nets[index], nets[index + 1],
                                           "0", piece["w"], piece["l"]))
    return lines


def run_lines(tag):
    """Return the control lines of both drives of the cmrr bench, printed as TAG."""
    lines = ["alter il acmag=0.5", "alter id acmag=0.5", "alter isource acmag=0",
             "ac lin 1 10Meg 10Meg"]
    for part in ("real", "imag"):
        name = f"dm_{part}_{tag}"
        lines += [f"let {name} = {part}(v(out))", f'echo "{name} = $&{name}"']
    lines += ["alter il acmag=0", "alter id acmag=0", "alter isource acmag=1",
              "ac lin 1 10Meg 10Meg"]
    for part in ("real", "imag"):
        name = f"cm_{part}_{tag}"
        lines += [f"let {name} = {part}(v(out)/v(pole))", f'echo "{name} = $&{name}"']
    return lines + ["destroy all"]


def sensitivity_deck(kit_name, sizing, block="twin_tia", base=None):
    """Return the deck that steps every gate offset and string resistance in turn."""
    kit = kits.load(kit_name)
    topology = blocks.load_topology(block, base)
    corner = deck.corners(block, kit_name, base)["tt"]
    benches = os.path.join(blocks.block_dir(block, base), "benches")
    with open(os.path.join(benches, "cmrr.sp")) as handle:
        circuit, _control, _defaults = batch.bench_parts(handle.read())
    circuit = circuit.split("\n", 1)[1]
    circuit = deck.INCLUDE.sub(
        lambda match: f'.include "{os.path.join(benches, match.group(1))}"', circuit)

    # Tight tolerances, so that a 2 mV gate step moves the operating point cleanly
    lines = ["* twin TIA cmrr sensitivity to mismatch",
             deck.header(kit_name, corner, TEMP, block, base),
             ".option reltol=1e-5"]
    lines += cell_lines(kit, topology, sizing)
    lines += [circuit, ".control", "op"]
    for name, _first, _last, _group in topology.STRINGS:
        lines += [f"let r_{name} = {RESISTOR_VOLTS}/abs(i(vmeas_{name}))",
                  f'echo "r_{name} = $&r_{name}"']
    lines += run_lines("nominal")
    for device in blocks.mosfets(topology, sizing):
        source = f"v.xdut.vos_{device['name']}"
        for sign, tag in ((1, "up"), (-1, "down")):
            lines.append(f"alter {source} dc={sign * GATE_STEP:g}")
            lines += run_lines(f"{device['name']}_{tag}")
        lines.append(f"alter {source} dc=0")
    for name, _first, _last, _group in topology.STRINGS:
        lines.append(f"alter r.xdut.rser_{name} resistance={SERIES_NOMINAL + SERIES_STEP:g}")
        lines += run_lines(f"{name}_up")
        lines.append(f"alter r.xdut.rser_{name} resistance={SERIES_NOMINAL:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def response(figures, tag, folder):
    """Return the differential and common transimpedances printed as TAG."""
    values = {}
    for key in ("dm_real", "dm_imag", "cm_real", "cm_imag"):
        name = f"{key}_{tag}"
        if name not in figures or not math.isfinite(figures[name]):
            raise MatchingError(f"the sensitivity run printed no {name} ({folder})")
        values[key] = figures[name]
    return (complex(values["dm_real"], values["dm_imag"]),
            complex(values["cm_real"], values["cm_imag"]))


def group_areas(topology, sizing, kit):
    """Return the gate or body area of each sizing group (um2), dummies included."""
    areas = {}
    for device in blocks.mosfets(topology, sizing):
        areas[device["group"]] = areas.get(device["group"], 0.0) + device["w"] * device["l"]
    for piece in blocks.string_pieces(topology, sizing, kit.RESISTOR_W):
        areas[piece["group"]] = areas.get(piece["group"], 0.0) + piece["w"] * piece["l"]
    return areas


def model(kit_name, sizing, folder, coefficients=None, block="twin_tia", base=None):
    """Simulate the sensitivities of a sizing and return its linear mismatch model."""
    kit = kits.load(kit_name)
    coefficients = coefficients or load_coefficients(kit_name, block, base)
    topology = blocks.load_topology(block, base)
    blocks.check_sizing(sizing, kit, "the sizing")
    text = sensitivity_deck(kit_name, sizing, block, base)
    try:
        figures = deck.run(text, folder, "sensitivity", deck.spiceinit(kit_name))
    except deck.DeckError as error:
        raise MatchingError(str(error))
    differential, common = response(figures, "nominal", folder)
    if differential == 0 or common == 0:
        raise MatchingError(f"the nominal cmrr bench has no response at out ({folder})")

    # Gate offsets, by central differences
    terms = []
    for device in blocks.mosfets(topology, sizing):
        up = response(figures, f"{device['name']}_up", folder)
        down = response(figures, f"{device['name']}_down", folder)
        area = device["w"] * device["l"]
        sigma = device_sigma(coefficients[device["type"]], area) * 1e-3
        terms.append(Term(device["name"], device["group"], device["type"], area, sigma,
                          (up[1] - down[1]) / (2 * GATE_STEP),
                          (up[0] - down[0]) / (2 * GATE_STEP)))

    # String resistance, one-sided: the strings carry no DC current
    pieces = list(blocks.string_pieces(topology, sizing, kit.RESISTOR_W))
    for name, _first, _last, group in topology.STRINGS:
        resistance = figures.get(f"r_{name}")
        if resistance is None or not (math.isfinite(resistance) and resistance > 0):
            raise MatchingError(f"the sensitivity run printed no r_{name} ({folder})")
        up = response(figures, f"{name}_up", folder)
        scale = resistance / SERIES_STEP
        area = sum(piece["w"] * piece["l"] for piece in pieces
                   if piece["string"] == name and not piece["dummy"])
        sigma = device_sigma(coefficients["r"], area) * 1e-2
        terms.append(Term(name, group, "r", area, sigma, (up[1] - common) * scale,
                          (up[0] - differential) * scale))
    return Model(common, differential, terms, group_areas(topology, sizing, kit))


# Prediction

def cmrr_draws(model_, scales=None, draws=DRAWS, seed=SEED):
    """Return cmrr (dB) of the linear model at DRAWS fixed-seed mismatch draws.

    SCALES multiplies the sigma of each term.
    """
    sigmas = np.array([term.sigma for term in model_.terms])
    if scales is not None:
        sigmas = sigmas * np.asarray(scales)

    # Give each term its column of draws by name, so that the order of the terms moves nothing
    normal = np.random.default_rng(seed).standard_normal((draws, len(model_.terms)))
    ranks = sorted(range(len(model_.terms)), key=lambda index: model_.terms[index].name)
    columns = np.empty(len(ranks), dtype=int)
    columns[ranks] = np.arange(len(ranks))
    offsets = normal[:, columns] * sigmas
    common = model_.common + offsets @ np.array([term.common for term in model_.terms])
    differential = model_.differential + offsets @ np.array(
        [term.differential for term in model_.terms])
    return 20 * np.log10(np.abs(differential) / np.abs(common))


def worst_of(values, size=SET_SIZE):
    """Return the mean over sets of SIZE draws of the least value in each set."""
    values = np.asarray(values, dtype=float)
    sets = len(values) // size
    if sets < 1:
        raise MatchingError(f"{len(values)} draws make no set of {size}")
    return float(np.mean(np.min(values[:sets * size].reshape(sets, size), axis=1)))


@dataclass
class Prediction:
    nominal: float
    mean: float
    sigma: float
    worst: float
    shares: list


def predict(model_, scales=None):
    """Return the nominal, mean, sigma and worst of 30 of cmrr, and each term's share."""
    values = cmrr_draws(model_, scales)
    sigmas = np.array([term.sigma for term in model_.terms])
    if scales is not None:
        sigmas = sigmas * np.asarray(scales)
    powers = np.array([abs(term.common) ** 2 for term in model_.terms]) * sigmas ** 2
    total = powers.sum()
    shares = list(powers / total) if total > 0 else [0.0] * len(powers)
    nominal = 20 * math.log10(abs(model_.differential) / abs(model_.common))
    return Prediction(nominal, float(np.mean(values)), float(np.std(values, ddof=1)),
                      worst_of(values), shares)


def term_lines(model_, prediction, scales=None):
    """Return a markdown table of the terms: sigma, sensitivity and share of the variance."""
    lines = ["| Term | Group | Kind | Sigma | abs(dZcm/dx) | Share |",
             "|---|---|---|---|---|---|"]
    for index, term in enumerate(model_.terms):
        sigma = term.sigma * (scales[index] if scales is not None else 1)
        if term.kind in MOS_KINDS:
            shown, unit = f"{sigma * 1e3:.3g} mV", "Ohm/mV"
            slope = abs(term.common) * 1e-3
        else:
            shown, unit = f"{sigma * 100:.3g} %", "Ohm/%"
            slope = abs(term.common) * 1e-2
        lines.append(f"| {term.name} | {term.group} | {term.label} | {shown}"
                     f" | {slope:.4g} {unit} | {prediction.shares[index] * 100:.1f} % |")
    return lines


def summary_lines(prediction):
    return [f"cmrr at tt, {TEMP:g} C: nominal {prediction.nominal:.2f} dB,"
            f" mean {prediction.mean:.2f} dB, sigma {prediction.sigma:.3f} dB,"
            f" worst of {SET_SIZE} {prediction.worst:.2f} dB"]


# Allocation

def group_variances(model_):
    """Return the mismatch power of Zcm of each group (Ohm2) at its present area."""
    found = {}
    for term in model_.terms:
        found[term.group] = found.get(term.group, 0.0) + abs(term.common) ** 2 * term.sigma ** 2
    return found


def spread_areas(weights, areas, budget, caps=None):
    """Return the least total area whose power sum(c^2 / A) is BUDGET, each group within bounds.

    WEIGHTS holds c of each group (Ohm um), AREAS the present areas, which are
    the lower bounds, and CAPS the largest areas the grids allow. A free group
    takes A = c sum(c) / S^2 (Lagrange). A group that would leave its bounds is
    held at the bound it passed, and the rest share what is left of the budget.
    Return None when the budget cannot be met.
    """
    caps = caps or {}
    held = {group: areas[group] for group, weight in weights.items() if weight <= 0}
    while True:
        left = budget - sum(weights[group] ** 2 / area for group, area in held.items())
        free = [group for group in weights if group not in held]
        if not free:
            return dict(held) if left >= -1e-12 * budget else None
        if left <= 0:
            return None
        total = sum(weights[group] for group in free)
        found = {group: weights[group] * total / left for group in free}
        passed = {}
        for group in free:
            if found[group] < areas[group]:
                passed[group] = areas[group]
            elif found[group] > caps.get(group, math.inf):
                passed[group] = caps[group]
        if not passed:
            return {**held, **found}
        held.update(passed)


def scales_for(model_, areas):
    """Return each term's sigma factor for new group areas."""
    return [math.sqrt(model_.group_areas[term.group] / areas[term.group])
            for term in model_.terms]


def grid_variables(kit_name, block="twin_tia", base=None):
    """Return the grid values of each variable, by group and key."""
    try:
        variables = space.load(block, kit_name, base)
    except space.SpaceError as error:
        raise MatchingError(str(error))
    found = {}
    for variable in variables:
        found.setdefault(variable.group, {})[variable.key] = variable.values
    return found


def grid_up(values, number, where):
    """Return the least grid value at or above NUMBER, or the largest with a note."""
    for value in values:
        if value >= number - 1e-9:
            return value, None
    return values[-1], f"{where} held at the grid's {values[-1]:g} um (wanted {number:.4g})"


def grid_near(values, number):
    return min(values, key=lambda value: (abs(value - number), value))


def largest_factor(sizing, group, grids):
    """Return the largest common scale of a group's widths and lengths that its grids allow."""
    table = sizing[group]
    options = grids.get(group, {})
    factors = []
    if "piece_w" in table:
        factors.append(max(options.get("piece_w", (table["piece_w"],))) / table["piece_w"])
        return min(factors)
    for key, finger_key in WIDTH_KEYS.items():
        if key in table and finger_key in options:
            factors.append(max(options[finger_key]) * table.get("nf", 1) / table[key])
    for key in LENGTH_KEYS:
        if key in table:
            values = options.get(key, options.get("l"))
            if values:
                factors.append(max(values) / table[key])
    return max(1.0, min(factors)) if factors else 1.0


def grow(sizing, group, factor, grids, kit):
    """Scale a group's widths and lengths by FACTOR on the kit's grids; return the notes."""
    table = sizing[group]
    options = grids.get(group, {})
    notes = []
    if "piece_w" in table:
        width, note = grid_up(options.get("piece_w", (table["piece_w"],)),
                              table["piece_w"] * factor, f"{group}.piece_w")
        notes += [note] if note else []
        length = table["piece_l"] * width / table["piece_w"]
        if "piece_l" in options:
            length = grid_near(options["piece_l"], length)
        table["piece_w"], table["piece_l"] = width, length
        return notes
    for key, finger_key in WIDTH_KEYS.items():
        if key in table:
            fingers = table.get("nf", 1)
            finger, note = grid_up(options.get(finger_key, (table[key] / fingers,)),
                                   table[key] / fingers * factor, f"{group}.{finger_key}")
            notes += [note] if note else []
            table[key] = round(finger * fingers, space.DIGITS)
    for key in LENGTH_KEYS:
        if key in table:
            values = options.get(key, options.get("l", (table[key] * factor,)))
            length, note = grid_up(values, table[key] * factor, f"{group}.{key}")
            notes += [note] if note else []
            table[key] = length
    return notes


@dataclass
class Allocation:
    sizing: dict
    before: Prediction
    after: Prediction
    areas: dict
    wanted: dict
    new_areas: dict
    notes: list
    model: Model
    rounds: int = 0


def allocate(kit_name, sizing, target_db, model_=None, folder=None, block="twin_tia",
             base=None, rounds=4, groups=GROWN):
    """Return the sizing of least area whose predicted worst of 30 reaches TARGET_DB.

    MODEL_ is the linear model of SIZING, simulated in FOLDER when not given. Each
    round holds the model's sensitivities while the areas grow. With a FOLDER the
    grown sizing is simulated again, because wider Rf pieces and longer tails also
    move the nominal common-mode response, and a sizing that falls short starts
    the next round, up to ROUNDS rounds.
    """
    if model_ is None:
        if folder is None:
            raise MatchingError("allocate needs a model or a run folder")
        model_ = model(kit_name, sizing, os.path.join(folder, "round_0"), block=block,
                       base=base)
    result = allocate_once(kit_name, sizing, target_db, model_, block, base, groups)
    if folder is None:
        return result
    first = result
    for number in range(1, rounds + 1):
        if result.sizing == sizing:
            break
        checked = model(kit_name, result.sizing, os.path.join(folder, f"round_{number}"),
                        block=block, base=base)
        result.after = predict(checked)
        result.rounds = number
        if result.after.worst >= target_db:
            break
        if number == rounds:
            result.notes.append(f"the rounds ran out after {rounds}, with the grown sizing"
                                f" simulated again at {result.after.worst:.2f} dB against the"
                                f" target of {target_db:g} dB")
            break
        sizing = result.sizing
        try:
            grown = allocate_once(kit_name, sizing, target_db, checked, block, base, groups)
        except MatchingError as error:
            # Keep the last round's sizing, simulated again, when the next cannot reach further
            result.notes.append(f"round {number + 1} stopped, on the grown sizing simulated"
                                f" again: {error}")
            break
        result = grown
    result.before, result.areas, result.model = first.before, first.areas, first.model
    return result


def reachable(model_, sizing, grids, groups=GROWN):
    """Return the predicted worst of 30 with every grown group at its largest size."""
    caps = {group: area * (largest_factor(sizing, group, grids) ** 2 if group in groups else 1.0)
            for group, area in model_.group_areas.items()}
    return worst_of(cmrr_draws(model_, scales_for(model_, caps)))


def allocate_once(kit_name, sizing, target_db, model_, block="twin_tia", base=None,
                  groups=GROWN, steps=60):
    """Return one round of allocation on a linear model whose sensitivities are held."""
    kit = kits.load(kit_name)
    topology = blocks.load_topology(block, base)
    grids = grid_variables(kit_name, block, base)
    before = predict(model_)
    areas = dict(model_.group_areas)
    powers = group_variances(model_)
    weights = {group: math.sqrt(power * areas[group]) for group, power in powers.items()}
    present = sum(powers.values())
    caps = {group: areas[group] * (largest_factor(sizing, group, grids) ** 2
                                   if group in groups else 1.0) for group in weights}

    def worst_at(budget):
        found = spread_areas(weights, {group: areas[group] for group in weights}, budget, caps)
        if found is None:
            return None, None
        found = {**areas, **found}
        return worst_of(cmrr_draws(model_, scales_for(model_, found))), found

    # Bisect the power budget on a log scale
    wanted = dict(areas)
    if before.worst < target_db:
        if before.nominal <= target_db:
            raise MatchingError(f"the target {target_db:g} dB is out of reach: cmrr is"
                                f" {before.nominal:.2f} dB with no mismatch")
        least = sum(weights[group] ** 2 / caps[group] for group in weights)
        largest = {**areas, **caps}
        reached = reachable(model_, sizing, grids, groups)
        if reached < target_db:
            raise MatchingError(f"the target {target_db:g} dB is out of reach on the grids:"
                                f" every group at its largest size gives {reached:.2f} dB")
        low, high, wanted = math.log(least * (1 + 1e-6)), math.log(present), largest
        for _ in range(steps):
            middle = (low + high) / 2
            reached, found = worst_at(math.exp(middle))
            if reached is not None and reached >= target_db:
                low, wanted = middle, found
            else:
                high = middle

    # Round each grown group onto the kit's grids
    grown = {group: {key: value for key, value in table.items()}
             for group, table in sizing.items()}
    notes = []
    for group in wanted:
        factor = math.sqrt(wanted[group] / areas[group])
        if factor > 1 + 1e-9:
            notes += grow(grown, group, factor, grids, kit)
    blocks.check_sizing(grown, kit, "the allocated sizing")
    new_areas = group_areas(topology, grown, kit)
    after = predict(model_, scales_for(model_, new_areas))
    return Allocation(grown, before, after, areas, wanted, new_areas, notes, model_)


def allocation_lines(result, target_db):
    """Return the seed report's lines of an allocation: terms, then groups."""
    lines = [f"Mismatch terms of cmrr at tt, {TEMP:g} C, before the matching step:", ""]
    lines += term_lines(result.model, result.before)
    lines += ["", f"Group areas for a predicted worst of {SET_SIZE} of {target_db:g} dB:", "",
              "| Group | Area before | Lagrange area | Area on the grid |",
              "|---|---|---|---|"]
    for group in sorted(result.areas):
        lines.append(f"| {group} | {result.areas[group]:.2f} um2"
                     f" | {result.wanted.get(group, result.areas[group]):.2f} um2"
                     f" | {result.new_areas[group]:.2f} um2 |")
    lines += ["", "| cmrr at tt, 27 C | Nominal | Mean | Sigma | Worst of 30 |",
              "|---|---|---|---|---|"]
    after = f"after, simulated again (rounds: {result.rounds})" if result.rounds else "after"
    for name, prediction in (("before", result.before), (after, result.after)):
        lines.append(f"| {name} | {prediction.nominal:.2f} dB | {prediction.mean:.2f} dB"
                     f" | {prediction.sigma:.3f} dB | {prediction.worst:.2f} dB |")
    if result.notes:
        lines += [""] + [f"Note: {note}." for note in result.notes]
    return lines


def sizing_text(sizing, source):
    lines = [f"# Twin TIA sizing, generated by python3 -m wood.matching allocate from {source}",
             "# Widths and lengths in um, w is the total width over nf fingers."]
    for group, table in sizing.items():
        lines += ["", f"[{group}]"]
        lines += [f"{key} = {value}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


# Command line

def read_sizing(path, kit_name):
    try:
        return blocks.read_sizing(path, kits.load(kit_name))
    except blocks.BlockError as error:
        raise MatchingError(str(error))


def command(args):
    kits.load(args.kit)
    folder = args.work or os.path.join(blocks.root(), "build", "matching", args.kit)
    started = time.monotonic()
    if args.action == "characterise":
        path = coefficient_path(args.kit, args.block)
        print(f"characterising {SAMPLES} pair samples on {args.kit}", flush=True)
        table = characterise(args.kit, folder)
        for line in characterise_lines(table):
            print(line)
        write_coefficients(args.kit, table, path)
        print(f"wrote {os.path.relpath(path)} in {time.monotonic() - started:.1f} s")
        return 0

    sizing_path = args.sizing or os.path.join(blocks.block_dir(args.block),
                                              f"sizing_{args.kit}.toml")
    sizing = read_sizing(sizing_path, args.kit)
    print(f"simulating the sensitivities of {os.path.relpath(sizing_path)}", flush=True)
    found = model(args.kit, sizing, folder, block=args.block)
    if args.action == "predict":
        prediction = predict(found)
        for line in term_lines(found, prediction) + summary_lines(prediction):
            print(line)
        print(f"predicted in {time.monotonic() - started:.1f} s")
        return 0

    result = allocate(args.kit, sizing, args.target, found, folder, args.block)
    for line in allocation_lines(result, args.target):
        print(line)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(sizing_text(result.sizing, os.path.relpath(sizing_path)))
        print(f"wrote {args.output}")
    print(f"allocated in {time.monotonic() - started:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.matching")
    parser.add_argument("action", choices=("characterise", "predict", "allocate"))
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--sizing", help="sizing file (default: the block's sizing_KIT.toml)")
    parser.add_argument("--target", type=float, default=31.0,
                        help="worst of 30 samples to reach, dB (allocate)")
    parser.add_argument("--output", help="where allocate writes the new sizing")
    parser.add_argument("--work", help="run folder (default: build/matching/KIT)")
    args = parser.parse_args(argv)
    try:
        return command(args)
    except (MatchingError, kits.KitError, blocks.BlockError, deck.DeckError) as error:
        print(f"wood.matching: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
