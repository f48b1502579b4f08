"""Equation seeds of the twin TIA"""

import argparse
import math
import os
import sys
import tomllib

import numpy as np

from wood import block as blocks
from wood import area, characterise, kits, matching, photodiode
from wood.spice import deck, netlist

BOLTZMANN = 1.380649e-23
NOISE_BAND = (100e3, 400e6)

GUARD_KEYS = {"zt_db", "stage_bw", "noise", "tail_headroom", "gm_rf_weak", "bw_weak",
              "cmrr_db", "cmrr_mismatch_db"}
SPLIT_KEYS = {"csda_gain"}
SHAPE_KEYS = {"finger_w", "rf_piece_w", "rf_pieces", "rl_piece_w", "rl_max_piece_l"}
LIST_KEYS = {"lengths", "tail_ratios"}

# Corner and temperature at which the stack is tightest, and the slow corner whose
# high resistors cost the most bandwidth
WEAK_CORNER = "ss_rlow"
WEAK_TEMP = -40
SLOW_CORNER = "ss_rhigh"

# Width grid of the written sizing (um)
GRID = 0.01

# Widest CSDA scale over the unit that the noise search tries
WIDEST = 1e3

# Highest CSDA pole that the pole search returns (Hz)
POLE_BOUND = 1e12


class SeedError(Exception):
    pass


def load_spec(path, kit_name):
    """Read a seed spec and return its guard, split and the kit's shape tables."""
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except FileNotFoundError:
        raise SeedError(f"no spec file {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise SeedError(f"can't read the spec {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise SeedError(f"garbled spec {path}: {error}")

    known = {"block", "guard", "split", "shape"}
    for key in spec:
        if key not in known:
            raise SeedError(f"{path}: unknown key '{key}'")
    tables = {}
    for name, keys in (("guard", GUARD_KEYS), ("split", SPLIT_KEYS)):
        tables[name] = table(spec, name, keys, path)
    shapes = spec.get("shape", {})
    if not isinstance(shapes, dict) or kit_name not in shapes:
        raise SeedError(f"{path}: no [shape.{kit_name}] table")
    shape = dict(shapes[kit_name]) if isinstance(shapes[kit_name], dict) else {}
    lists = {key: shape.pop(key, None) for key in LIST_KEYS}
    tables["shape"] = table({kit_name: shape}, kit_name, SHAPE_KEYS, path, f"shape.{kit_name}")
    for key, values in lists.items():
        if (not isinstance(values, list) or not values
                or any(type(value) not in (int, float) or not math.isfinite(value) or value <= 0
                       for value in values)):
            raise SeedError(f"{path}: shape.{kit_name}.{key} must be a list of finite numbers"
                            f" above 0, not {values!r}")
        tables["shape"][key] = sorted(float(value) for value in values)
    tables["block"] = spec.get("block")
    if tables["block"] is not None and not isinstance(tables["block"], str):
        raise SeedError(f"{path}: block = {tables['block']!r} is not a name")
    if tables["shape"]["rf_pieces"] != int(tables["shape"]["rf_pieces"]):
        raise SeedError(f"{path}: shape.{kit_name}.rf_pieces must be a whole number")
    return tables


def table(spec, name, keys, path, shown=None):
    """Return one table of numbers, each finite and above 0, with exactly the given keys."""
    shown = shown or name
    found = spec.get(name)
    if not isinstance(found, dict):
        raise SeedError(f"{path}: no [{shown}] table")
    missing = sorted(keys - set(found))
    if missing:
        raise SeedError(f"{path}: [{shown}] has no {', '.join(missing)}")
    for key, number in found.items():
        if key not in keys:
            raise SeedError(f"{path}: [{shown}] has an unknown key '{key}'")
        if type(number) not in (int, float) or not math.isfinite(number) or number <= 0:
            raise SeedError(f"{path}: {shown}.{key} = {number!r} must be a finite number above 0")
    return dict(found)


def locked_rows(block, kit_name, base=None):
    """Return the zt, bw and noise limits and the load of the locked limits."""
    path = os.path.join(base or blocks.root(), "signoff", f"{block}_{kit_name}.limits.toml")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
        rows = {row["name"]: row for row in limits["spec"]}
        corners = {corner["name"]: corner for corner in limits["corner"]}
        found = {
            "zt_dbohm": float(rows["zt"]["min"]),
            "bw_mhz": float(rows["bw"]["min"]),
            "noise_na": float(rows["noise"]["max"]),
            "cmrr_db": float(rows["cmrr"]["min"]),
            "cmrr_mismatch_db": float(rows["cmrr_mismatch"]["min"]),
            "load_ff": float(corners["tt"]["params"]["load_ff"]),
        }
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SeedError(f"can't read the zt, bw and noise rows from {path}: {error}")
    return found, corners


def interpolate(rows, key, vgs):
    """Return a figure of a sweep at a gate voltage, linear between the points."""
    for low, high in zip(rows, rows[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return low[key] + share * (high[key] - low[key])
    raise SeedError(f"{vgs:.3f} V lies outside the sweep")


def snap(number, step=GRID):
    return round(round(number / step) * step, 6)


def drawn(width, count):
    """Return a total width of whole fingers, each on the grid."""
    return round(snap(width / count) * count, 6)


def fingers(width, finger):
    return max(1, math.ceil(width / finger - 1e-9))


def pair_fingers(width, finger):
    """Return the finger count of a CSDA pair device, which the layout splits in two halves."""
    return max(2, fingers(width, finger))


def loaded_bw(gain, capacitance, rf, ro):
    """Return the TIA bandwidth (1 + A) / (2 pi CinT (Rf + ro))."""
    return (1 + gain) / (2 * math.pi * capacitance * (rf + ro))


def tia_transimpedance(gm, gds, rf, c_in, c_out, frequency):
    """Return the TIA's transimpedance (Ohm) with capacitance at its input and its output.

    With no output capacitance its one pole is the loaded formula's.
    """
    s = 2j * math.pi * frequency
    g = 1 / rf
    return -(gm - g) / (s * s * c_in * c_out + s * (c_in * (gds + g) + g * c_out)
                        + g * (gds + gm))


def first_fall(response, start=1e6, stop=1e12, per_decade=200):
    """Return the first frequency above START where abs(RESPONSE) is 3 dB below its level
    there, or None when it never falls that far by STOP.

    The response may peak first, so it is stepped up from START and only the
    first crossing is bisected.
    """
    level = abs(response(start)) / math.sqrt(2)
    step = 10 ** (1 / per_decade)
    low = start
    while low < stop:
        high = low * step
        if abs(response(high)) < level:
            for _ in range(60):
                middle = math.sqrt(low * high)
                if abs(response(middle)) < level:
                    high = middle
                else:
                    low = middle
            return high
        low = high
    return None


def least_width(target, gain, cpd, cgg, gds, rf):
    """Return the least width (um) whose loaded bandwidth reaches the target, or None.

    With CinT = Cpd + cgg W and ro = 1/(gds W) the bandwidth condition is
    cgg Rf W^2 + (Cpd Rf + cgg/gds - K) W + Cpd/gds <= 0, K = (1 + A)/(2 pi target).
    """
    budget = (1 + gain) / (2 * math.pi * target)
    a, b, c = cgg * rf, cpd * rf + cgg / gds - budget, cpd / gds
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return None
    return (-b - math.sqrt(discriminant)) / (2 * a)


def best_width(cpd, cgg, gds, rf):
    """Return the width (um) of the greatest loaded bandwidth, where cgg W Rf = Cpd ro."""
    return math.sqrt(cpd / (cgg * gds * rf))


def band_grid(band=NOISE_BAND, steps=400):
    low, high = band
    return [low * (high / low) ** (index / steps) for index in range(steps + 1)]


def integrate(frequencies, densities):
    """Return the trapezoid integral of a density over its frequencies."""
    return sum(0.5 * (densities[index] + densities[index - 1])
               * (frequencies[index] - frequencies[index - 1])
               for index in range(1, len(frequencies)))


def spectrum_at(spectrum, frequency):
    """Return a measured noise density at a frequency, by log-log interpolation."""
    frequencies, densities = spectrum
    if not frequencies[0] * 0.999 <= frequency <= frequencies[-1] * 1.001:
        raise SeedError(f"{frequency:.4g} Hz lies outside the measured noise spectrum")
    return math.exp(float(np.interp(math.log(frequency), np.log(frequencies),
                                    np.log(densities))))


def equation_two(rf, gm, capacitance, spectrum, temp_c, frequency):
    """Return the resistor's and the devices' input noise density of one TIA, equation (2).

    The devices' term takes the measured drain noise of both inverter devices in
    place of gamma 4 kT gm, so it carries their flicker noise as well.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    omega = 2 * math.pi * frequency
    resistor = kt4 / rf * (1 + (omega * capacitance / gm) ** 2)
    devices = (spectrum_at(spectrum, frequency) / (rf * gm) ** 2
               * (1 + (omega * capacitance * rf) ** 2))
    return resistor, devices


def loop_gain(rf, gm):
    """Return gm Rf - 1, refusing a TIA whose input noise has no finite referral."""
    loop = gm * rf - 1
    if not loop > 0 or not math.isfinite(loop):
        raise SeedError(f"gm Rf = {gm * rf:.4g} gives the TIA no transimpedance,"
                        f" so its noise can't be referred to the input")
    return loop


def referral_factor(rf, gm):
    """Return (gm Rf/(gm Rf - 1))^2, the exact referral over equation (2) in power."""
    return (gm * rf / loop_gain(rf, gm)) ** 2


def tia_noise(rf, gm, capacitance, spectrum, temp_c, frequency):
    """Return the resistor's and the devices' input noise density of one TIA, referred exactly.

    The output noise is divided by the TIA's own transimpedance, in which Rf feeds
    current forward against gm, so gm - 1/Rf stands where equation (2) has gm.
    ro and the output load drop out of both terms. Each term is equation (2)'s
    times (gm Rf/(gm Rf - 1))^2, and equation (2) is the limit for gm Rf >> 1.
    """
    loop = loop_gain(rf, gm)
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    wcr = 2 * math.pi * frequency * capacitance * rf
    resistor = kt4 / rf * ((gm * rf) ** 2 + wcr ** 2) / loop ** 2
    devices = spectrum_at(spectrum, frequency) * (1 + wcr ** 2) / loop ** 2
    return resistor, devices


def cascade_bw(first, second):
    """Return the -3 dB frequency of two real poles in cascade."""
    a, b = first ** -2, second ** -2
    # (1 + a f^2)(1 + b f^2) = 2
    x = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    return math.sqrt(x)


def second_pole(first, target):
    """Return the least pole that keeps the cascade with FIRST at TARGET, by bisection on log f."""
    low, high = target, 1e13
    for _ in range(100):
        middle = math.sqrt(low * high)
        if cascade_bw(first, middle) >= target:
            high = middle
        else:
            low = middle
    return high


def quiet_scale(noise, start, ceilings, widest=WIDEST):
    """Return the least CSDA scale from START whose noise is within a ceiling, and its index.

    The ceilings are tried in order, and the first that any scale up to WIDEST
    reaches is taken. The noise falls as the scale grows. START and None are
    returned when no ceiling is reached.
    """
    for index, ceiling in enumerate(ceilings):
        if noise(start) <= ceiling:
            return start, index
        if noise(widest) > ceiling:
            continue
        low, high = start, widest
        for _ in range(60):
            middle = math.sqrt(low * high)
            if noise(middle) <= ceiling:
                high = middle
            else:
                low = middle
        return high, index
    return start, None


def admittance(ports, scale, rl, load, frequency):
    """Return the 2 x 2 admittance at vb and out of a scaled CSDA with RL and the load."""
    omega = 2 * math.pi * frequency
    g, c = ports["g"], ports["c"]
    y = [[scale * complex(g[row][column], omega * c[row][column]) for column in (2, 3)]
         for row in (0, 1)]
    if math.isfinite(rl):
        y[0][0] += 1 / rl
        y[0][1] -= 1 / rl
        y[1][0] -= 1 / rl
        y[1][1] += 1 / rl
    y[1][1] += 1j * omega * load
    return y


def solve_out(y, drive):
    """Return the out node voltage of Y V = DRIVE."""
    determinant = y[0][0] * y[1][1] - y[0][1] * y[1][0]
    return (y[0][0] * drive[1] - y[1][0] * drive[0]) / determinant


def csda_response(ports, scale, rl, load, frequency, weights=(0.5, -0.5)):
    """Return out per volt of input of a scaled CSDA with RL and the load.

    WEIGHTS are the input voltages at tial and tiad; the default is the
    differential drive of the ac bench.
    """
    omega = 2 * math.pi * frequency
    g, c = ports["g"], ports["c"]
    drive = [-scale * sum(weight * complex(g[row][column], omega * c[row][column])
                          for column, weight in enumerate(weights)) for row in (0, 1)]
    return solve_out(admittance(ports, scale, rl, load, frequency), drive)


def weak_length(drive, kind, lengths):
    """Return the length of a device type that drives the most current, the shorter on a tie."""
    return max(lengths, key=lambda length: (drive[kind, length], -length))


def keeps_headroom(row, headroom):
    """Return whether both tails of a stack candidate keep the headroom."""
    return min(row["vds_p"], row["vds_n"]) >= headroom


def stack_choice(rows):
    """Return the costed candidate of least gate area (ties: shorter tail, narrower), or None."""
    costed = [row for row in rows if row.get("cost") is not None]
    if not costed:
        return None
    return min(costed, key=lambda row: (row["cost"], row["tail_l"], row["tail_ratio"]))


def common_gain(ports, frequency=10e6):
    """Return the CSDA's out per volt of common-mode input at the cmrr bench's frequency.

    vb and out follow each other under a common-mode input, so RL and the scale
    drop out, and RL is left open.
    """
    return abs(csda_response(ports, 1.0, math.inf, 0.0, frequency, (1.0, 1.0)))


def rl_for_gain(ports, scale, load, gain):
    """Return the RL that gives a CSDA low-frequency gain, by bisection on log RL."""
    low, high = 1.0, 1e8
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(csda_response(ports, scale, middle, load, 0)) < gain:
            low = middle
        else:
            high = middle
    return high


def csda_pole(ports, scale, rl, load):
    """Return the -3 dB frequency of a CSDA response, by bisection on log f."""
    level = abs(csda_response(ports, scale, rl, load, 0)) / math.sqrt(2)
    low, high = 1e5, POLE_BOUND
    if abs(csda_response(ports, scale, rl, load, high)) > level:
        return high
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(csda_response(ports, scale, rl, load, middle)) > level:
            low = middle
        else:
            high = middle
    return low


def csda_noise(ports, scale, rl, load, spectrum, temp_c, frequency):
    """Return the CSDA's output noise density (V^2/Hz) at a frequency.

    Each pair side's measured drain noise (SPECTRUM, of the drawn side) sits at
    vb and at out, and RL's own thermal noise between them. The tails' noise is
    common to both sides and is left out.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    side = spectrum_at(spectrum, frequency)
    at_vb = node_response(ports, scale, rl, load, frequency, 0)
    at_out = node_response(ports, scale, rl, load, frequency, 1)
    return side * (abs(at_vb) ** 2 + abs(at_out) ** 2) + kt4 / rl * abs(at_vb - at_out) ** 2


def node_response(ports, scale, rl, load, frequency, node):
    """Return the voltage at out per unit current injected into vb (node 0) or out (node 1)."""
    drive = [1.0 if node == 0 else 0.0, 1.0 if node == 1 else 0.0]
    return solve_out(admittance(ports, scale, rl, load, frequency), drive)


def piece_length(resistance, pieces, measured, shortest):
    """Return the piece length (um) that gives a string resistance, and the value drawn."""
    each = resistance / pieces - measured["head"]
    length = snap(max(each * measured["width"] / measured["sheet"], shortest))
    drawn = pieces * (measured["head"] + measured["sheet"] * length / measured["width"])
    return length, drawn


class Seed:
    """The seed point with every term that led to it."""

    def __init__(self, block, kit_name, spec, work, base=None):
        self.block, self.kit_name, self.work, self.base = block, kit_name, work, base
        self.kit = kits.load(kit_name)
        self.guard, self.split, self.shape = spec["guard"], spec["split"], spec["shape"]
        self.rows, self.corners = locked_rows(block, kit_name, base)
        self.tt = self.corners["tt"]
        self.vdd = self.tt["vdd"]
        self.lines = []
        self.figures = {}

    def say(self, text):
        print(f"seed: {text}", flush=True)

    def folder(self, name):
        return characterise.run_folder(self.work, name)

    # Lengths at the weak corner
    def lengths(self):
        """Give each device type the length that drives most current at the weak corner.

        Gate and drain sit at half the weak corner's supply, where the inverters and
        the CSDA pairs are biased. The TIAs and the pairs take these lengths.
        """
        weak = self.corners[WEAK_CORNER]
        bias = weak["vdd"] / 2
        width = 2 * self.shape["finger_w"]
        self.say(f"choosing the n and p lengths at {WEAK_CORNER}, {WEAK_TEMP} C")
        self.drive = {}
        self.l = {}
        for kind in ("n", "p"):
            for length in self.shape["lengths"]:
                row = characterise.device(
                    self.kit_name, weak, WEAK_TEMP, kind, width, length, 2, [(bias, bias)],
                    self.folder(f"length_{kind}_{length:g}"))[0]
                self.drive[kind, length] = row["id"]
            self.l[kind] = weak_length(self.drive, kind, self.shape["lengths"])
        self.say(f"lengths {self.l['n']:g} um (n) and {self.l['p']:g} um (p)")

    # Device sweeps at the corners
    def sweeps(self):
        step = self.vdd / 12
        self.vgs_grid = [round(step * index, 6) for index in range(2, 11)]
        self.tables = {}
        for name, temp in (("tt", 27), ("ss_rlow", None), ("ff_rlow", None)):
            corner = self.corners[name]
            at = corner["temp"] if temp is None else temp
            points = [(vgs, corner["vdd"] / 2) for vgs in self.vgs_grid]
            self.say(f"characterising the TIA devices at {name}, {at} C")
            for kind in ("n", "p"):
                self.tables[name, kind] = characterise.device(
                    self.kit_name, corner, at, kind, 2 * self.shape["finger_w"],
                    self.l[kind], 2, points, self.folder(f"sweep_{name}"))

    def inverter(self):
        """Choose the p to n ratio for a mid-supply trip point, then find the trip point."""
        middle = self.vdd / 2
        self.ratio = (interpolate(self.tables["tt", "n"], "id", middle)
                      / interpolate(self.tables["tt", "p"], "id", middle))
        self.trip = characterise.trip_point(
            self.kit_name, self.tt, 27, 2 * self.shape["finger_w"],
            snap(2 * self.shape["finger_w"] * self.ratio), self.l, 2, self.folder("trip"))
        self.say(f"p to n ratio {self.ratio:.3f}, trip point {self.trip:.4f} V at tt, 27 C")

        # Per-um figures at the trip point
        width = 2 * self.shape["finger_w"]
        self.n = characterise.device(self.kit_name, self.tt, 27, "n", width, self.l["n"], 2,
                                     [(self.trip, self.trip)], self.folder("trip_n"))[0]
        self.p = characterise.device(self.kit_name, self.tt, 27, "p", width, self.l["p"], 2,
                                     [(self.vdd - self.trip, self.vdd - self.trip)],
                                     self.folder("trip_p"))[0]

        # Drain noise of both devices per um of n width
        frequencies, noise_n = characterise.drain_noise(
            self.kit_name, self.tt, 27, "n", width, self.l["n"], 2, (self.trip, self.trip),
            self.folder("noise_trip_n"))
        _, noise_p = characterise.drain_noise(
            self.kit_name, self.tt, 27, "p", width, self.l["p"], 2,
            (self.vdd - self.trip, self.vdd - self.trip), self.folder("noise_trip_p"))
        self.tia_spectrum = (frequencies, noise_n + self.ratio * noise_p)

        # Per um of n width, with the p device r times wider
        self.gm_u = self.n["gm"] + self.ratio * self.p["gm"]
        self.gds_u = self.n["gds"] + self.ratio * self.p["gds"]
        self.cgg_u = self.n["cgg"] + self.ratio * self.p["cgg"]
        self.cdd_u = self.n["cdd"] + self.ratio * self.p["cdd"]
        self.gain = self.gm_u / self.gds_u

        # The same inverter at the weak corner, for its gm Rf there
        weak = self.corners[WEAK_CORNER]
        self.weak_trip = characterise.trip_point(
            self.kit_name, weak, WEAK_TEMP, width, snap(width * self.ratio), self.l, 2,
            self.folder("trip_weak"))
        n = characterise.device(self.kit_name, weak, WEAK_TEMP, "n", width, self.l["n"], 2,
                                [(self.weak_trip, self.weak_trip)], self.folder("weak_n"))[0]
        low = weak["vdd"] - self.weak_trip
        p = characterise.device(self.kit_name, weak, WEAK_TEMP, "p", width, self.l["p"], 2,
                                [(low, low)], self.folder("weak_p"))[0]
        self.gm_u_weak = n["gm"] + self.ratio * p["gm"]
        self.gds_u_weak = n["gds"] + self.ratio * p["gds"]
        self.cgg_u_weak = n["cgg"] + self.ratio * p["cgg"]
        self.say(f"trip point {self.weak_trip:.4f} V at {WEAK_CORNER}, {WEAK_TEMP} C, gm"
                 f" {self.gm_u_weak * 1e6:.1f} uS per um of n width there")

    def diode(self):
        try:
            self.pd = photodiode.capacitance(self.kit_name, "tt", self.trip, 27, self.block,
                                             self.base)
        except photodiode.PhotodiodeError as error:
            raise SeedError(str(error))
        self.cpd = self.pd.total
        self.say(f"photodiode {self.cpd * 1e15:.1f} fF at {self.trip:.4f} V reverse")

    def tia(self):
        """Size Rf for the TIA's share of zt and the least inverter width for its pole.

        The TIA's own transimpedance is (A Rf - ro)/(1 + A), so Rf and the width
        are found together: the width for the pole at the present Rf, then Rf
        for the share at that width, until Rf settles.
        """
        self.zt_target = 10 ** ((self.rows["zt_dbohm"] + self.guard["zt_db"]) / 20)
        self.tia_share = self.zt_target / self.split["csda_gain"]
        self.stage_target = self.rows["bw_mhz"] * 1e6 * self.guard["stage_bw"]
        # Rf at the weak corner, whose resistor corner differs from tt's
        weak = self.corners[WEAK_CORNER]
        self.rf_measured = characterise.resistor(self.kit_name, self.tt, 27,
                                                 self.shape["rf_piece_w"], self.folder("rf"))
        self.rf_weak_measured = characterise.resistor(
            self.kit_name, weak, WEAK_TEMP, self.shape["rf_piece_w"], self.folder("rf_weak"))
        self.rf_weak_ratio = self.rf_weak_measured["sheet"] / self.rf_measured["sheet"]

        rf = self.tia_share
        for _ in range(50):
            width = least_width(self.stage_target, self.gain, self.cpd, self.cgg_u,
                                self.gds_u, rf)
            if width is None:
                raise SeedError(
                    f"no inverter width reaches {self.stage_target / 1e6:.0f} MHz with Rf ="
                    f" {rf:.0f} Ohm (the best is {best_width(self.cpd, self.cgg_u, self.gds_u, rf):.1f} um)")
            self.width_bw = width
            self.width_weak = self.guard["gm_rf_weak"] / (self.gm_u_weak * rf
                                                           * self.rf_weak_ratio)
            width = max(width, self.width_weak)
            ro = 1 / (self.gds_u * width)
            wanted = (self.tia_share * (1 + self.gain) + ro) / self.gain
            if abs(wanted - rf) < 1e-4 * rf:
                break
            rf = wanted
        else:
            raise SeedError("Rf and the inverter width did not settle in 50 steps")

        # Draw Rf in pieces and the inverter in whole fingers
        self.rf_l, self.rf = piece_length(rf, int(self.shape["rf_pieces"]), self.rf_measured,
                                          self.kit.RESISTOR_MIN_L)
        self.tia_nf = fingers(width, self.shape["finger_w"])
        self.tia_wn = drawn(width, self.tia_nf)
        self.tia_wp = drawn(self.tia_wn * self.ratio, self.tia_nf)

        # Figures at the drawn sizes
        self.gm = self.gm_u * self.tia_wn
        self.ro = 1 / (self.gds_u * self.tia_wn)
        self.cin = self.cpd + self.cgg_u * self.tia_wn
        self.tia_zt = (self.gain * self.rf - self.ro) / (1 + self.gain)
        self.bw_loaded = loaded_bw(self.gain, self.cin, self.rf, self.ro)
        self.bw_eq1 = self.gain / (2 * math.pi * self.cin * self.rf)
        weak = self.rf_weak_measured
        self.rf_weak = int(self.shape["rf_pieces"]) * (
            weak["head"] + weak["sheet"] * self.rf_l / self.shape["rf_piece_w"])
        self.gm_rf_weak = self.gm_u_weak * self.tia_wn * self.rf_weak

        # TIA pole at the slow corner, where the devices are the weak corner's and Rf is high
        slow = characterise.resistor(self.kit_name, self.corners[SLOW_CORNER], WEAK_TEMP,
                                     self.shape["rf_piece_w"], self.folder("rf_slow"))
        self.rf_slow = int(self.shape["rf_pieces"]) * (
            slow["head"] + slow["sheet"] * self.rf_l / self.shape["rf_piece_w"])
        self.bw_slow = loaded_bw(self.gm_u_weak / self.gds_u_weak,
                                 self.cpd + self.cgg_u_weak * self.tia_wn, self.rf_slow,
                                 1 / (self.gds_u_weak * self.tia_wn))
        self.say(f"TIA {self.tia_wn:g}/{self.tia_wp:g} um in {self.tia_nf} fingers,"
                 f" Rf {self.rf:.0f} Ohm, loaded bandwidth {self.bw_loaded / 1e6:.0f} MHz")

    def unit_widths(self, tail):
        unit = 2 * self.shape["finger_w"]
        return {"pair_n": unit, "pair_p": snap(unit * self.ratio),
                "tail_n": snap(unit * tail), "tail_p": snap(unit * tail * self.ratio)}

    def csda_pole_target(self):
        """Set the CSDA's pole so the two stages in cascade keep what two equal poles at
        the stage target would."""
        stage = self.rows["bw_mhz"] * 1e6 * self.guard["stage_bw"]
        self.cascade_target = cascade_bw(stage, stage)
        if self.bw_loaded <= self.cascade_target:
            raise SeedError(f"the TIA's pole of {self.bw_loaded / 1e6:.0f} MHz leaves no room"
                            f" for the CSDA under {self.cascade_target / 1e6:.0f} MHz")
        self.csda_target = second_pole(self.bw_loaded, self.cascade_target)

        # The same at the slow corner, against its own target
        self.cascade_slow = self.rows["bw_mhz"] * 1e6 * self.guard["bw_weak"]
        if self.bw_slow <= self.cascade_slow:
            raise SeedError(f"the TIA's pole of {self.bw_slow / 1e6:.0f} MHz at {SLOW_CORNER},"
                            f" {WEAK_TEMP} C leaves no room for the CSDA under"
                            f" {self.cascade_slow / 1e6:.0f} MHz")
        self.csda_target_slow = second_pole(self.bw_slow, self.cascade_slow)

    def csda_poles_met(self, ports, ports_slow, scale, gain):
        """Return whether a scaled CSDA with RL for GAIN at tt reaches both pole targets."""
        load = self.rows["load_ff"] * 1e-15
        resistance = rl_for_gain(ports, scale, load, gain)
        return (csda_pole(ports, scale, resistance, load) >= self.csda_target
                and csda_pole(ports_slow, scale, resistance, load) >= self.csda_target_slow)

    def stack(self):
        """Size the tails for their headroom at the weak corner (the stack budget).

        Each CSDA half stacks a tail, two pair devices and a tail across the weak
        corner's supply. With the pairs at the weak-corner lengths and both inputs at
        the TIA's trip point there, every tail length and tail-to-pair width ratio is
        run. Of those that leave both tails the headroom of the guard, the CSDA of least
        drawn gate area that meets the gain and pole at tt is taken (see csda_unit).
        """
        weak = self.corners[WEAK_CORNER]
        self.say(f"sizing the CSDA tails for {self.guard['tail_headroom'] * 1e3:.0f} mV of"
                 f" headroom at {WEAK_CORNER}, {WEAK_TEMP} C")
        self.stack_rows = []
        for length in self.shape["lengths"]:
            for tail in self.shape["tail_ratios"]:
                ports_weak = characterise.csda_ports(
                    self.kit_name, weak, WEAK_TEMP, self.unit_widths(tail),
                    {"pair": self.l, "tail": length}, self.weak_trip,
                    self.folder(f"stack_{length:g}_{tail:g}"))
                op = ports_weak["op"]
                row = {"tail_l": length, "tail_ratio": tail, "vds_p": weak["vdd"] - op["ps"],
                       "vds_n": op["ns"], "idd": op["idd"], "cost": None,
                       "ports_weak": ports_weak}
                if keeps_headroom(row, self.guard["tail_headroom"]):
                    self.csda_unit(row)
                self.stack_rows.append(row)
        chosen = stack_choice(self.stack_rows)
        if chosen is None:
            raise SeedError(f"no tail keeps {self.guard['tail_headroom'] * 1e3:.0f} mV at"
                            f" {WEAK_CORNER}, {WEAK_TEMP} C with a CSDA that meets its gain"
                            f" and pole")
        self.stack_chosen = chosen
        self.tail_l, self.tail_ratio = chosen["tail_l"], chosen["tail_ratio"]
        self.unit, self.ports = chosen["unit"], chosen["ports"]
        self.ports_slow = chosen["ports_weak"]
        self.cm_tt, self.csda_wanted = chosen["cm"], chosen["gain"]
        self.say(f"tails {self.tail_ratio:g} x the pairs at L = {self.tail_l:g} um keep"
                 f" {chosen['vds_p'] * 1e3:.0f} mV (p) and {chosen['vds_n'] * 1e3:.0f} mV (n);"
                 f" common-mode gain {self.cm_tt:.3f} at tt, so the CSDA's gain is"
                 f" {self.csda_wanted:.2f}")

        # Drain noise of a pair side per um of n pair width
        unit = 2 * self.shape["finger_w"]
        op = self.ports["op"]
        frequencies, noise_n = characterise.drain_noise(
            self.kit_name, self.tt, 27, "n", unit, self.l["n"], 2,
            (self.trip - op["ns"], op["vb"] - op["ns"]), self.folder("noise_pair_n"))
        _, noise_p = characterise.drain_noise(
            self.kit_name, self.tt, 27, "p", unit, self.l["p"], 2,
            (op["ps"] - self.trip, op["ps"] - op["vb"]), self.folder("noise_pair_p"))
        self.pair_spectrum = (frequencies, noise_n + self.ratio * noise_p)

    def csda_unit(self, row):
        """Find the gain and least scale of one stack candidate at tt.

        Both TIA outputs move together under a common-mode input, and vb and out then
        follow each other, so the cell's cmrr is the CSDA's differential over its
        common-mode gain, which depends on neither RL nor the scale. The CSDA's gain is
        raised above the split's where the cmrr row (plus the seed's margin) needs it,
        and Rf keeps the split's share, so zt rises with it. The candidate's cost is the
        gate area of the least scale whose pole then reaches the target.
        """
        unit = self.unit_widths(row["tail_ratio"])
        lengths = {"pair": self.l, "tail": row["tail_l"]}
        ports = characterise.csda_ports(
            self.kit_name, self.tt, 27, unit, lengths, self.trip,
            self.folder(f"csda_{row['tail_l']:g}_{row['tail_ratio']:g}"))
        rejection = 10 ** ((self.rows["cmrr_db"] + self.guard["cmrr_db"]) / 20)
        cm = common_gain(ports)
        gain = max(self.split["csda_gain"], rejection * cm)
        row.update(unit=unit, ports=ports, cm=cm, gain=gain)
        load = self.rows["load_ff"] * 1e-15
        if abs(csda_response(ports, 1.0, math.inf, load, 0)) < gain:
            return

        low, high = 1e-3, 1e3
        if not self.csda_poles_met(ports, row["ports_weak"], high, gain):
            return
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.csda_poles_met(ports, row["ports_weak"], middle, gain):
                high = middle
            else:
                low = middle
        area = sum(unit[name] * (self.l[name[-1]] if name.startswith("pair") else row["tail_l"])
                   for name in unit)
        row["scale"], row["cost"] = high, high * area

    def csda(self):
        """Scale a unit CSDA until its gain and output pole meet the split.

        The unit's two-port at vb and out scales with the widths, while RL and the
        load do not, so the gain and pole of any scale k follow from one run.
        """
        unit = 2 * self.shape["finger_w"]
        ratio, tail = self.ratio, self.tail_ratio

        self.load = self.rows["load_ff"] * 1e-15
        wanted = self.csda_wanted

        # Gain with RL open is the most any RL can give
        if abs(csda_response(self.ports, 1.0, math.inf, self.load, 0)) < wanted:
            raise SeedError(f"the CSDA's gain with RL open is"
                            f" {abs(csda_response(self.ports, 1.0, math.inf, self.load, 0)):.2f},"
                            f" below the {wanted:g} of the split")

        # Least scale whose poles reach both targets, with RL set for the gain at each
        low, high = 1e-3, 1e3
        if not self.csda_poles_met(self.ports, self.ports_slow, high, wanted):
            raise SeedError(f"no CSDA width reaches {self.csda_target / 1e6:.0f} MHz at tt and"
                            f" {self.csda_target_slow / 1e6:.0f} MHz at {SLOW_CORNER} at a gain"
                            f" of {wanted:g}")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.csda_poles_met(self.ports, self.ports_slow, middle, wanted):
                high = middle
            else:
                low = middle
        scale = high
        self.pole_scale = scale

        # Widen for the noise share, or for the row itself when the TIAs alone pass the share
        def noise(scale):
            return self.noise_at(scale, rl_for_gain(self.ports, scale, self.load, wanted))["total"]

        row = self.rows["noise_na"] * 1e-9
        self.noise_ceilings = (row * self.guard["noise"], row)
        self.noise_floor = noise(WIDEST)
        scale, self.noise_met = quiet_scale(noise, scale, self.noise_ceilings)
        if self.noise_met is None:
            self.say(f"no CSDA width brings the noise under the {row * 1e9:.0f} nA row;"
                     f" keeping the width of the pole")
        elif self.noise_met == 1:
            self.say(f"no CSDA width brings the noise under its share of"
                     f" {self.noise_ceilings[0] * 1e9:.0f} nA (the TIAs alone give"
                     f" {self.noise_floor * 1e9:.0f} nA); widening for the row instead")

        # Draw the widths, then RL in pieces
        self.pair_nf = pair_fingers(unit * scale, self.shape["finger_w"])
        self.pair_wn = drawn(unit * scale, self.pair_nf)
        self.pair_wp = drawn(self.pair_wn * ratio, self.pair_nf)
        self.tail_nf = fingers(self.pair_wn * tail, self.shape["finger_w"])
        self.tail_wn = drawn(self.pair_wn * tail, self.tail_nf)
        self.tail_wp = drawn(self.tail_wn * ratio, self.tail_nf)
        self.scale = self.pair_wn / unit
        self.rl_target = rl_for_gain(self.ports, self.scale, self.load, wanted)
        self.rl_measured = characterise.resistor(self.kit_name, self.tt, 27,
                                                 self.shape["rl_piece_w"], self.folder("rl"))
        self.rl_pieces = 1
        while True:
            self.rl_l, self.rl = piece_length(self.rl_target, self.rl_pieces, self.rl_measured,
                                              self.kit.RESISTOR_MIN_L)
            if self.rl_l <= self.shape["rl_max_piece_l"]:
                break
            self.rl_pieces += 1
        self.csda_gain = abs(csda_response(self.ports, self.scale, self.rl, self.load, 0))
        self.csda_pole = csda_pole(self.ports, self.scale, self.rl, self.load)
        self.csda_pole_slow = csda_pole(self.ports_slow, self.scale, self.rl, self.load)
        self.say(f"CSDA pair {self.pair_wn:g}/{self.pair_wp:g} um, tail {self.tail_wn:g}/"
                 f"{self.tail_wp:g} um, RL {self.rl:.0f} Ohm, gain {self.csda_gain:.2f},"
                 f" pole {self.csda_pole / 1e6:.0f} MHz")

    def match(self):
        """Give the TIAs, the CSDA pair and Rf the area that holds cmrr under mismatch.

        The target is the cmrr_mismatch row plus the seed's margin for the predicted
        worst of 30 samples at tt, 27 C. Where the nominal cmrr itself falls short of
        that, no area can reach it, so the matching step holds the loss to mismatch to
        the same margin below the nominal instead, and says so.
        """
        self.allocation = None
        sizing = self.equations_sizing()
        folder = self.folder("matching")
        self.say("predicting cmrr under mismatch from Pelgrom's law")
        try:
            linear = matching.model(self.kit_name, sizing, os.path.join(folder, "round_0"),
                                    block=self.block, base=self.base)
            self.matching_before = matching.predict(linear)
            margin = self.guard["cmrr_mismatch_db"]
            self.match_target = self.rows["cmrr_mismatch_db"] + margin
            self.match_held = self.matching_before.nominal > self.match_target
            if not self.match_held:
                self.match_target = self.matching_before.nominal - margin
            grids = matching.grid_variables(self.kit_name, self.block, self.base)
            self.match_reach = matching.reachable(linear, sizing, grids)
            self.match_capped = self.match_reach < self.match_target
            if self.match_capped:
                self.match_target = self.match_reach - margin / 2
            self.say(f"cmrr at tt, 27 C: nominal {self.matching_before.nominal:.2f} dB, worst"
                     f" of 30 predicted {self.matching_before.worst:.2f} dB, target"
                     f" {self.match_target:.2f} dB")
            self.allocation = matching.allocate(
                self.kit_name, sizing, self.match_target, model_=linear, folder=folder,
                block=self.block, base=self.base)
        except matching.MatchingError as error:
            raise SeedError(f"matching step: {error}")
        self.say(f"after the matching step the predicted worst of 30 is"
                 f" {self.allocation.after.worst:.2f} dB")

    def sizing(self):
        """Return the seed: the equations' sizing after the matching step."""
        if getattr(self, "allocation", None) is not None:
            return self.allocation.sizing
        return self.equations_sizing()

    def equations_sizing(self):
        shape = self.shape
        return {
            "tia": {"wn": self.tia_wn, "wp": self.tia_wp, "ln": self.l["n"], "lp": self.l["p"],
                    "nf": self.tia_nf},
            "csda_pair": {"wn": self.pair_wn, "wp": self.pair_wp, "ln": self.l["n"],
                          "lp": self.l["p"], "nf": self.pair_nf},
            "csda_tail": {"wn": self.tail_wn, "wp": self.tail_wp, "ln": self.tail_l,
                          "lp": self.tail_l, "nf": self.tail_nf},
            "rf": {"piece_w": shape["rf_piece_w"], "piece_l": self.rf_l,
                   "pieces": int(shape["rf_pieces"])},
            "rl": {"piece_w": shape["rl_piece_w"], "piece_l": self.rl_l,
                   "pieces": self.rl_pieces},
        }

    def predict(self):
        """Predict zt, bandwidth and input noise of the seed at tt, 27 C."""
        self.zt_predicted = 20 * math.log10(self.tia_zt * self.csda_gain)

        # Cell bandwidth: each TIA loaded by its own drain and the CSDA's input, then the CSDA
        run = self.csda_run()
        self.csda_cin, self.csda_pole_run = run["cin"], run["csda_bw"]
        self.tia_cout = self.cdd_u * self.tia_wn + self.csda_cin
        gds = self.gds_u * self.tia_wn
        self.bw_tia_cell = first_fall(lambda frequency: tia_transimpedance(
            self.gm, gds, self.rf, self.cin, self.tia_cout, frequency))
        if self.bw_tia_cell is None:
            raise SeedError(f"the TIA with {self.tia_cout * 1e15:.1f} fF on its output never"
                            f" falls 3 dB by 1 THz, so the cell's bandwidth can't be predicted")
        self.bw_predicted = cascade_bw(self.bw_tia_cell, self.csda_pole_run)

        # Gains from each TIA output, since the noise bench drives the light side only
        args = (self.ports, self.scale, self.rl, self.load)
        self.gain_light = abs(csda_response(*args, 0, (1, 0)))
        self.gain_dark = abs(csda_response(*args, 0, (0, 1)))
        self.noise_parts = self.noise_at(self.scale, self.rl)
        self.noise = self.noise_parts.pop("total")
        self.referral = referral_factor(self.rf, self.gm)

        # Equation (2) in place of the exact referral, printed as its limit
        self.noise_limit_parts = self.noise_at(self.scale, self.rl, equation_two)
        self.noise_limit = self.noise_limit_parts.pop("total")

    def csda_run(self):
        """Run the drawn CSDA alone at tt, 27 C, both inputs at the trip point.

        The two-port of csda_ports is measured at 1 MHz, where the common source
        nodes ps and ns are eliminated, and its g + jwc form does not roll off
        with them. On SKY130 its response never falls 3 dB, so the pole of the
        cell prediction comes from this AC run instead. The run drives tial and
        tiad in opposite phase, as the ac bench does, and also returns the
        capacitance at tial at the bw row's frequency, Miller part included.
        """
        kit = kits.load(self.kit_name)
        widths = {"pair_n": self.pair_wn, "pair_p": self.pair_wp, "tail_n": self.tail_wn,
                  "tail_p": self.tail_wp}
        counts = {"pair": self.pair_nf, "tail": self.tail_nf}
        lengths = {"pair": self.l, "tail": self.tail_l}
        frequency = self.rows["bw_mhz"] * 1e6
        lines = ["* drawn CSDA with RL and the load", deck.header(self.kit_name, self.tt, 27),
                 "vdd vdd 0 {vdd}", f"vl tial 0 dc {self.trip:.6f} ac 0.5",
                 f"vd tiad 0 dc {self.trip:.6f} ac 0.5 180"]
        for name, kind, nets, width, group in characterise.CSDA_DEVICES:
            lines.append(kit.mos_line(name, kind, nets, widths[width],
                                      characterise.kind_length(lengths[group], kind),
                                      counts[group]))
        nets = ["vb"] + [f"rl_{index}" for index in range(1, self.rl_pieces)] + ["out"]
        lines += [kit.resistor_line(f"rl{index}", nets[index], nets[index + 1], "0",
                                    self.shape["rl_piece_w"], self.rl_l)
                  for index in range(self.rl_pieces)]
        lines += [
            f"cload out 0 {self.load:.6g}", ".control", "ac dec 40 100k 20G",
            "let gain = abs(v(out))", "meas ac gain_low find gain at=1e6",
            "let gain_limit = gain_low/sqrt(2)",
            "meas ac csda_bw when gain=gain_limit fall=1 from=1e6",
            'echo "csda_bw = $&csda_bw"',
            "let drawn = imag(-i(vl))", f"meas ac drawn_at find drawn at={frequency:g}",
            f"let cin = drawn_at/(2*pi*{frequency:g}*0.5)", 'echo "cin = $&cin"',
            ".endc", ".end", ""]
        self.say("running the drawn CSDA for the cell's bandwidth")
        found = characterise.figures_of("\n".join(lines), self.folder("csda_run"), "csda_run",
                                        self.kit_name, ["csda_bw", "cin"])
        for key in ("csda_bw", "cin"):
            if not found[key] > 0:
                raise SeedError(f"the drawn CSDA's run gives {key} = {found[key]:g}, not above 0")
        return found

    def noise_at(self, scale, rl, referral=tia_noise):
        """Return the input noise parts (A rms) of the seed with a CSDA scale and RL.

        Each TIA's noise comes from REFERRAL (the exact one, or equation (2)), the
        dark TIA's is seen through its own CSDA gain, and the CSDA's own noise goes
        through the exact transimpedance, all referred to the illuminated input.
        """
        args = (self.ports, scale, rl, self.load)
        tia = (self.tia_spectrum[0], self.tia_spectrum[1] * self.tia_wn)
        pair = (self.pair_spectrum[0], self.pair_spectrum[1] * scale * self.unit["pair_n"])
        grid = band_grid()
        parts = {"rf": [], "devices": [], "dark": [], "csda": []}
        for frequency in grid:
            resistor, devices = referral(self.rf, self.gm, self.cin, tia, 27, frequency)
            light = abs(csda_response(*args, frequency, (1, 0)))
            dark = abs(csda_response(*args, frequency, (0, 1)))
            zt = self.tia_zt ** 2 / (1 + (frequency / self.bw_loaded) ** 2)
            parts["rf"].append(resistor)
            parts["devices"].append(devices)
            parts["dark"].append((resistor + devices) * (dark / light) ** 2)
            parts["csda"].append(csda_noise(*args, pair, 27, frequency) / (light ** 2 * zt))
        found = {name: math.sqrt(integrate(grid, values)) for name, values in parts.items()}
        found["total"] = math.sqrt(sum(value ** 2 for value in found.values()))
        return found

    def simulate(self):
        """Run the equations' netlist: tails at the weak corner, then the tt cross-checks."""
        sizing = self.equations_sizing()
        source = f"seed_{self.kit_name}.toml"
        self.netlist = netlist.write(self.block, self.kit_name, self.base, sizing, source)
        init = deck.spiceinit(self.kit_name)

        # Tail drain-source voltages at ss, low supply, -40 C
        weak = self.corners["ss_rlow"]
        self.say(f"simulating the seed at ss_rlow, {weak['vdd']} V, -40 C")
        self.tails = characterise.tail_voltages(
            self.kit_name, weak, -40, self.netlist, self.folder("tails"))
        self.say(f"CSDA tails at ss_rlow, -40 C: {self.tails['vds_pt'] * 1e3:.1f} mV (p),"
                 f" {self.tails['vds_nt'] * 1e3:.1f} mV (n) across drain and source")

        # Whole-cell figures at tt, 27 C
        header = deck.header(self.kit_name, self.tt, 27, self.block, self.base)
        self.say("simulating the seed with the ac and noise benches at tt, 27 C")
        try:
            self.ac = deck.bench(self.block, "ac", self.netlist, header, self.folder("ac"), init)
            self.noise_sim = deck.bench(self.block, "noise", self.netlist, header,
                                        self.folder("noise"), init)
        except deck.DeckError as error:
            raise SeedError(str(error))
        for bench, names in ((self.ac, ("zt_dbohm", "bw_mhz")), (self.noise_sim, ("in_rms_na",))):
            for name in names:
                if name not in bench:
                    raise SeedError(f"the seed's bench printed no {name}")

        # The TIA alone, for the bandwidth cross-check
        self.say("simulating one seed TIA for the bandwidth cross-check")
        self.tia_sim = characterise.tia_bandwidth(
            self.kit_name, self.tt, 27, sizing, self.block, self.folder("tia"), self.base)

    def run(self):
        self.lengths()
        self.sweeps()
        self.inverter()
        self.diode()
        self.tia()
        self.csda_pole_target()
        self.stack()
        self.csda()
        self.predict()
        self.match()
        self.simulate()
        return self


def run(kit_name, spec_path, block="twin_tia", work=None, base=None):
    """Size the seed and return it with its simulated cross-checks."""
    kits.load(kit_name)
    blocks.block_dir(block, base)
    spec = load_spec(spec_path, kit_name)
    if spec["block"] not in (None, block):
        raise SeedError(f"{spec_path} is for block {spec['block']}, not {block}")
    work = work or os.path.join(base or blocks.root(), "build", "seed", kit_name)
    return Seed(block, kit_name, spec, work, base).run()


# Cross-check tolerances of the seed against ngspice at tt, 27 C
TOLERANCE = {"tia_bw": 0.30, "noise": 0.30, "cell_bw": 0.30}


def deviation(predicted, simulated):
    return (predicted - simulated) / simulated


def checks(seed):
    """Return the cross-checks as (name, predicted, simulated, unit, tolerance or None)."""
    return [
        ("TIA bandwidth, loaded formula", seed.bw_loaded / 1e6, seed.tia_sim["bw_mhz"], "MHz",
         TOLERANCE["tia_bw"]),
        ("input noise, exact referral with the dark TIA and the CSDA", seed.noise * 1e9,
         seed.noise_sim["in_rms_na"], "nA", TOLERANCE["noise"]),
        ("input noise, equation (2) in place of the exact referral", seed.noise_limit * 1e9,
         seed.noise_sim["in_rms_na"], "nA", None),
        ("zt of the cell", seed.zt_predicted, seed.ac["zt_dbohm"], "dBOhm", None),
        ("bandwidth of the cell", seed.bw_predicted / 1e6, seed.ac["bw_mhz"], "MHz",
         TOLERANCE["cell_bw"]),
    ]


def widening_text(seed):
    """Return the sentence of the report that says how far the CSDA was widened for noise."""
    f = lambda number: f"{number:.4g}"
    widened = seed.scale > seed.pole_scale * 1.01
    share = f"{f(seed.guard['noise'])} x the noise row"
    if seed.noise_met is None:
        return ("No scale brings the predicted input noise within the noise row, so the width"
                " of the pole was kept.")
    if seed.noise_met == 0:
        if widened:
            return (f"It was then widened to {f(seed.scale)} x, the least scale whose predicted"
                    f" input noise is {share} or less.")
        return f"Its predicted input noise is already within {share}."
    reason = (f"No scale brings the predicted input noise within {share}, because the TIAs"
              f" alone give {f(seed.noise_floor * 1e9)} nA")
    if widened:
        return (f"{reason}, so it was widened to {f(seed.scale)} x, the least scale whose"
                f" predicted input noise is within the row itself.")
    return f"{reason}, and its predicted input noise is already within the row itself."


def sizing_text(seed, spec_path):
    lines = [
        f"# Twin TIA seed on {seed.kit_name}, generated by wood seed from {spec_path}"
        f" and signoff/{seed.block}_{seed.kit_name}.limits.toml",
        "# Widths and lengths in um, w is the total width over nf fingers. Do not edit;"
        " run wood seed again.",
    ]
    for group, table in seed.sizing().items():
        lines += ["", f"[{group}]"]
        lines += [f"{key} = {value!r}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def report_text(seed, spec_path, area_lines):
    """Return the seed report as markdown, with every term of every equation."""
    kit, rows = seed.kit_name, seed.rows
    f = lambda number, digits=4: f"{number:.{digits}g}"
    lines = [
        f"<!-- Generated by wood seed --kit {kit} --spec {spec_path}; do not edit. -->",
        f"# Seed of the twin TIA on {kit}",
        "",
        f"This is the seed point that `wood seed` sized for {kit} from the hand equations, with"
        f" the terms that led to it. The rows come from `signoff/{seed.block}_{kit}.limits.toml`"
        f" (zt {f(rows['zt_dbohm'])} dBOhm, bw {f(rows['bw_mhz'])} MHz, noise"
        f" {f(rows['noise_na'])} nA, load {f(rows['load_ff'])} fF) and the seed's own margins"
        f" from `{spec_path}`. Every figure is at tt, {seed.vdd} V, 27 C unless a corner is named,"
        f" and comes from the ngspice runs in build/seed/{kit}.",
        "",
        "## Lengths at the weak corner",
        "",
        f"The slow corner at low supply and {WEAK_TEMP} C ({WEAK_CORNER},"
        f" {seed.corners[WEAK_CORNER]['vdd']} V) starves the stacks first, so each device type"
        f" takes the length that drives the most current there with gate and drain at half the"
        f" supply. The TIAs and the CSDA pairs use {seed.l['n']} um (n) and {seed.l['p']} um (p).",
        "",
        "| L | n drain current | p drain current |",
        "|---|---|---|",
    ]
    for length in seed.shape["lengths"]:
        lines.append(f"| {length:g} um | {f(seed.drive['n', length] * 1e6)} uA/um"
                     f" | {f(seed.drive['p', length] * 1e6)} uA/um |")
    lines += [
        "",
        "## Devices",
        "",
        f"The TIA devices were swept at Vds = VDD/2 with L = {seed.l['n']} um (n) and"
        f" {seed.l['p']} um (p), two fingers of {seed.shape['finger_w']} um. Figures are per um"
        f" of width.",
        "",
    ]
    for name in ("tt", "ss_rlow", "ff_rlow"):
        corner = seed.corners[name]
        temp = 27 if name == "tt" else corner["temp"]
        lines += [f"### {name}, {corner['vdd']} V, {temp} C", ""]
        for kind in ("n", "p"):
            lines += characterise.table_lines(seed.tables[name, kind], kind) + [""]

    # Inverter and photodiode
    lines += [
        "## TIA",
        "",
        f"The p device is {f(seed.ratio)} times as wide as the n device, the ratio of their"
        f" currents at VDD/2, and the inverter with its input tied to its output then trips at"
        f" {f(seed.trip)} V.",
        "",
        "| Quantity (per um of n width) | Value |",
        "|---|---|",
        f"| gm = gmn + r gmp | {f(seed.gm_u * 1e6)} uS |",
        f"| gds = gdsn + r gdsp | {f(seed.gds_u * 1e6)} uS |",
        f"| cgg = cggn + r cggp | {f(seed.cgg_u * 1e15)} fF |",
        f"| A = gm/gds | {f(seed.gain)} |",
        "",
        f"The photodiode capacitance at {f(seed.trip)} V reverse comes from the kit's model"
        f" cards: {f(seed.cpd * 1e15)} fF.",
        "",
    ]
    lines += [
        "| Diode | Model | area | pj | cj | mj | vj | cjsw | mjsw | php | Bottom | Side |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for term in seed.pd.terms:
        lines.append(
            f"| {term.path} | {term.model} | {f(term.area)} | {f(term.pj)} | {f(term.cj)}"
            f" | {f(term.mj)} | {f(term.vj)} | {f(term.cjsw)} | {f(term.mjsw)} | {f(term.php)}"
            f" | {term.bottom * 1e15:.2f} fF | {term.sidewall * 1e15:.2f} fF |")
    lines.append("")
    lines += [
        f"The transimpedance target is {f(rows['zt_dbohm'])} + {f(seed.guard['zt_db'])} dB ="
        f" {f(seed.zt_target)} Ohm, of which the TIA carries {f(seed.tia_share)} Ohm and the"
        f" CSDA a gain of {f(seed.split['csda_gain'])}. Each stage's pole must reach"
        f" {f(seed.stage_target / 1e6)} MHz ({f(seed.guard['stage_bw'])} x the bw row). The TIA's"
        f" own transimpedance is (A Rf - ro)/(1 + A), so Rf and the width were solved together.",
        "",
        f"At {WEAK_CORNER}, {WEAK_TEMP} C the same inverter trips at {f(seed.weak_trip)} V with"
        f" gm = {f(seed.gm_u_weak * 1e6)} uS per um of n width, and Rf is"
        f" {f(seed.rf_weak_ratio)} x its tt value by sheet resistance. gm Rf must reach"
        f" {f(seed.guard['gm_rf_weak'])} there (the structural floor of 3 plus the seed's"
        f" margin), which needs {f(seed.width_weak)} um of n width against {f(seed.width_bw)} um"
        f" for the pole at tt. The wider of the two is drawn.",
        "",
        "| Term | Value |",
        "|---|---|",
        f"| Rf ({int(seed.shape['rf_pieces'])} pieces of {seed.shape['rf_piece_w']} x"
        f" {seed.rf_l} um, head {f(seed.rf_measured['head'])} Ohm, sheet"
        f" {f(seed.rf_measured['sheet'])} Ohm/sq) | {f(seed.rf)} Ohm |",
        f"| n / p width | {seed.tia_wn} / {seed.tia_wp} um in {seed.tia_nf} fingers |",
        f"| gm | {f(seed.gm * 1e3)} mS |",
        f"| ro | {f(seed.ro)} Ohm |",
        f"| CinT = Cpd + cgg W | {f(seed.cpd * 1e15)} + {f((seed.cin - seed.cpd) * 1e15)} ="
        f" {f(seed.cin * 1e15)} fF |",
        f"| TIA transimpedance (A Rf - ro)/(1 + A) | {f(seed.tia_zt)} Ohm |",
        f"| gm Rf | {f(seed.gm * seed.rf)} |",
        f"| gm Rf at {WEAK_CORNER}, {WEAK_TEMP} C (Rf {f(seed.rf_weak)} Ohm) |"
        f" {f(seed.gm_rf_weak)} |",
        f"| BW = (1 + A)/(2 pi CinT (Rf + ro)) | {f(seed.bw_loaded / 1e6)} MHz |",
        f"| equation (1), A/(2 pi CinT Rf), its limit for ro << Rf | {f(seed.bw_eq1 / 1e6)} MHz |",
        "",
        "Equation (1) is from Hermans and Steyaert, \"A High-Speed 850-nm Optical Receiver"
        " Front-End in 0.18-um CMOS\", Section III. It holds only while ro is small against Rf,"
        f" and here ro/Rf = {f(seed.ro / seed.rf)}.",
        "",
    ]

    # CSDA
    op = seed.ports["op"]
    chosen = seed.stack_chosen
    headroom = seed.guard["tail_headroom"] * 1e3
    lines += [
        "## Stack budget",
        "",
        f"Each CSDA half stacks a tail, two pair devices and a tail across"
        f" {seed.corners[WEAK_CORNER]['vdd']} V at {WEAK_CORNER}, {WEAK_TEMP} C. A unit CSDA with"
        f" its pairs at the weak-corner lengths and both inputs at the TIA's trip point there"
        f" ({f(seed.weak_trip)} V) was run for each tail length and tail-to-pair width ratio, and"
        f" those whose tails both keep {f(headroom)} mV across drain and source were run again at"
        f" tt. Both TIA outputs move together under a common-mode input, and vb and out then"
        f" follow each other, so the cell's cmrr is the CSDA's differential gain over its"
        f" common-mode gain, which depends on neither RL nor the scale. Each candidate's gain is"
        f" therefore the larger of the split's {f(seed.split['csda_gain'])} and the common-mode"
        f" gain times the cmrr row plus {f(seed.guard['cmrr_db'])} dB, and its cost is the gate"
        f" area of the least scale whose pole then reaches {f(seed.csda_target / 1e6)} MHz (the"
        f" pole that keeps the two stages in cascade at {f(seed.cascade_target / 1e6)} MHz with"
        f" the TIA's {f(seed.bw_loaded / 1e6)} MHz). The cheapest was taken: tails"
        f" {chosen['tail_ratio']:g} x the pairs at L = {chosen['tail_l']:g} um, keeping"
        f" {f(chosen['vds_p'] * 1e3)} mV (p) and {f(chosen['vds_n'] * 1e3)} mV (n), with a"
        f" common-mode gain of {f(chosen['cm'])} and a CSDA gain of {f(chosen['gain'])}. Rf keeps"
        f" the split's share, so zt rises above its target with the gain.",
        "",
        "| Tail L | Tail ratio | p tail Vds | n tail Vds | Unit current | Common-mode gain"
        " | CSDA gain | Scale | Gate area |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in seed.stack_rows:
        shown = lambda key, scale=1.0, unit="": (f"{f(row[key] * scale)}{unit}"
                                                  if row.get(key) is not None else "-")
        lines.append(f"| {row['tail_l']:g} um | {row['tail_ratio']:g} |"
                     f" {f(row['vds_p'] * 1e3)} mV | {f(row['vds_n'] * 1e3)} mV |"
                     f" {f(row['idd'] * 1e6)} uA | {shown('cm')} | {shown('gain')} |"
                     f" {shown('scale')} | {shown('cost', 1.0, ' um2')} |")
    lines += [
        "",
        "## CSDA",
        "",
        f"A unit CSDA (n pair {seed.unit['pair_n']} um, p pair {seed.unit['pair_p']} um, tails"
        f" {seed.tail_ratio:g} x the pairs at L = {seed.tail_l:g} um) with both"
        f" inputs at the trip point sits at vb = {f(op['vb'])} V, ps = {f(op['ps'])} V,"
        f" ns = {f(op['ns'])} V. Its two-port at vb and out scales with the widths, so the"
        f" least scale whose pole into {f(rows['load_ff'])} fF reaches"
        f" {f(seed.csda_target / 1e6)} MHz was found with RL set for the gain at each scale:"
        f" {f(seed.pole_scale)} x the unit. " + widening_text(seed),
        "",
        "| Term | Value |",
        "|---|---|",
        f"| n / p pair | {seed.pair_wn} / {seed.pair_wp} um in {seed.pair_nf} fingers |",
        f"| n / p tail | {seed.tail_wn} / {seed.tail_wp} um in {seed.tail_nf} fingers |",
        f"| RL ({seed.rl_pieces} piece of {seed.shape['rl_piece_w']} x {seed.rl_l} um) |"
        f" {f(seed.rl)} Ohm |",
        f"| differential gain | {f(seed.csda_gain)} |",
        f"| gain from tial / from tiad | {f(seed.gain_light)} / {f(seed.gain_dark)} |",
        f"| output pole, two-port at 1 MHz | {f(seed.csda_pole / 1e6)} MHz |",
        f"| output pole, AC run of the drawn CSDA | {f(seed.csda_pole_run / 1e6)} MHz |",
        f"| capacitance at each input at {f(rows['bw_mhz'])} MHz | {f(seed.csda_cin * 1e15)} fF |",
        "",
        f"At ss_rlow, {seed.corners['ss_rlow']['vdd']} V, -40 C the seed's tails keep"
        f" {f(seed.tails['vds_pt'] * 1e3)} mV (p) and {f(seed.tails['vds_nt'] * 1e3)} mV (n)"
        f" across drain and source, with the TIAs at {f(seed.tails['trip'])} V and vb at"
        f" {f(seed.tails['vb'])} V.",
        "",
        "## Noise",
        "",
        "Each TIA's noise is referred to its input through the TIA's own transimpedance. In the"
        " small-signal model of the inverter (gm, ro, Rf and CinT), Rf feeds current forward"
        " against gm, so gm - 1/Rf stands where equation (2) of the same paper has gm, while ro"
        " and the output load drop out. Both terms are then equation (2)'s times"
        f" (gm Rf/(gm Rf - 1))^2 = {f(seed.referral)} at gm Rf = {f(seed.gm * seed.rf)}, and"
        " equation (2) is printed beside them as their limit for gm Rf >> 1. Both take the"
        " measured drain noise of the inverter devices, which includes their flicker noise, in"
        " place of gamma 4 kT gm, and are integrated from 100 kHz to 400 MHz. The noise bench"
        " drives the illuminated side only, so the dark TIA's noise counts with the ratio of the"
        " CSDA's two input gains, and the CSDA's own noise is referred through the illuminated"
        " TIA and the gain from tial.",
        "",
        "| Part | Exact referral | Equation (2) |",
        "|---|---|---|",
    ]
    names = (("rf", "Rf"), ("devices", "inverter devices"),
             ("dark", "dark TIA through the CSDA"), ("csda", "CSDA pairs and RL"))
    for key, name in names:
        lines.append(f"| {name} | {f(seed.noise_parts[key] * 1e9)} nA"
                     f" | {f(seed.noise_limit_parts[key] * 1e9)} nA |")
    lines += [
        f"| total | {f(seed.noise * 1e9)} nA | {f(seed.noise_limit * 1e9)} nA |",
        "",
        f"The noise row is {f(rows['noise_na'])} nA, and the seed may use"
        f" {f(seed.noise_ceilings[0] * 1e9)} nA of it. At {f(WIDEST)} x the unit, where the"
        f" CSDA's own noise is small, the prediction is {f(seed.noise_floor * 1e9)} nA, and no"
        f" width of the CSDA brings it lower.",
        "",
        "## Matching",
        "",
        "The CSDA pair, the TIA inverters and the Rf strings set cmrr under mismatch. Each"
        " device's gate offset and each string's dR/R has the sigma of Pelgrom's law with the"
        f" kit's coefficients (`blocks/{seed.block}/matching_{kit}.toml`, see doc/matching.md),"
        " and the cmrr bench's sensitivity to each was simulated on the equations' sizing. The"
        " least total area that brings the predicted worst of 30 samples to the target was then"
        " spread over the groups by Lagrange's rule, growing width and length together."
        + (f" The target is the cmrr_mismatch row plus {f(seed.guard['cmrr_mismatch_db'])} dB."
           if seed.match_held else
           f" The nominal cmrr ({f(seed.matching_before.nominal)} dB) falls short of the"
           f" cmrr_mismatch row plus {f(seed.guard['cmrr_mismatch_db'])} dB, where no area"
           f" helps, so the target holds the loss to mismatch to that margin below the nominal"
           f" and the search must raise the nominal itself.")
        + (f" Even with every group at the largest size of its grid the predicted worst of 30"
           f" is {f(seed.match_reach)} dB, so the target is half the margin below that."
           if seed.match_capped else ""),
        "",
    ]
    lines += matching.allocation_lines(seed.allocation, seed.match_target)
    lines += [
        "",
        "The cross-checks below are run on the equations' sizing, before the matching step.",
        "",
        "## Area",
        "",
    ]
    lines += area_lines + [""]

    # Cross-checks
    lines += [
        "## Cross-checks at tt, 27 C",
        "",
        "The TIA bandwidth is checked against an ngspice AC run of one seed TIA on its"
        " photodiode, and the noise and the cell's figures against the committed ac and noise"
        " benches run on the seed netlist.",
        "",
        f"The cell's bandwidth is predicted from two stages in cascade. Each TIA carries its own"
        f" drain capacitance and the CSDA's input on its output, {f(seed.tia_cout * 1e15)} fF in"
        f" all, which moves its response from one pole at {f(seed.bw_loaded / 1e6)} MHz to two"
        f" that fall 3 dB at {f(seed.bw_tia_cell / 1e6)} MHz. The CSDA's pole of"
        f" {f(seed.csda_pole_run / 1e6)} MHz comes from the AC run of the drawn CSDA, because the"
        f" two-port measured at 1 MHz leaves out the poles of the common source nodes"
        + (f" (its response never falls 3 dB by {f(POLE_BOUND / 1e6)} MHz)."
           if seed.csda_pole >= POLE_BOUND else f" (it gives {f(seed.csda_pole / 1e6)} MHz)."),
        "",
        "| Figure | Predicted | Simulated | Deviation | Tolerance |",
        "|---|---|---|---|---|",
    ]
    for name, predicted, simulated, unit, tolerance in checks(seed):
        if unit == "dBOhm":
            shown = f"{predicted - simulated:+.2f} dB"
        else:
            shown = f"{deviation(predicted, simulated) * 100:+.1f} %"
        limit = "printed only" if tolerance is None else f"{tolerance * 100:.0f} %"
        lines.append(f"| {name} | {f(predicted)} {unit} | {f(simulated)} {unit} | {shown}"
                     f" | {limit} |")
    lines += ["", "## Seed sizing", "",
              "| Group | n width | p width | n length | p length | Fingers |",
              "|---|---|---|---|---|---|"]
    for group, table in seed.sizing().items():
        if "wn" in table:
            lines.append(f"| {group} | {table['wn']} um | {table['wp']} um | {table['ln']} um"
                         f" | {table['lp']} um | {table['nf']} |")
    lines += ["", "| String | Pieces | Piece w | Piece l |", "|---|---|---|---|"]
    for group, table in seed.sizing().items():
        if "pieces" in table:
            lines.append(f"| {group} | {table['pieces']} | {table['piece_w']} um"
                         f" | {table['piece_l']} um |")
    return "\n".join(lines) + "\n"


def write(seed, spec_path, output):
    """Write the seed sizing and report; nothing is written if either can't be formed."""
    estimate = area.estimate(seed.block, seed.kit_name, seed.sizing(), seed.base)
    texts = {
        f"seed_{seed.kit_name}.toml": sizing_text(seed, spec_path),
        f"seed_{seed.kit_name}.md": report_text(seed, spec_path, area.report_lines(estimate)),
    }
    os.makedirs(output, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = os.path.join(output, name)
        with open(path, "w") as handle:
            handle.write(text)
        written.append(path)
    return written


def add_arguments(parser):
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--spec", required=True)
    parser.add_argument("--output", help="folder of the seed files (default: the block's)")
    parser.add_argument("--work", help="run folder (default: build/seed/KIT)")


def command(args):
    """Size the seed, write its files and print the cross-checks; 2 on a refusal."""
    try:
        seed = run(args.kit, args.spec, args.block, args.work)
        output = args.output or blocks.block_dir(args.block)
        written = write(seed, args.spec, output)
    except (SeedError, kits.KitError, blocks.BlockError, characterise.CharacteriseError,
            deck.DeckError, area.AreaError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"wood: can't write the seed into {error.filename}: {error.strerror}",
              file=sys.stderr)
        return 2
    for name, predicted, simulated, unit, tolerance in checks(seed):
        print(f"seed: {name}: predicted {predicted:.4g} {unit}, simulated {simulated:.4g} {unit}")
    for path in written:
        print(f"wrote {os.path.relpath(path)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood seed")
    add_arguments(parser)
    return command(parser.parse_args(argv))
