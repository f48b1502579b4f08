"""Photodiode junction capacitance from the kit's model cards"""

import argparse
import math
import sys
from typing import NamedTuple

from wood import kits
from wood.spice import deck, models

SUBCKT = "photodiode"

# Physical constants as ngspice defines them (const.h)
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
REFERENCE = 300.15

# Model defaults that ngspice sets in DIOsetup
DEFAULTS = {
    "level": 1, "tlevc": 0, "cj": 0.0, "mj": 0.5, "vj": 1.0, "cjsw": 0.0, "mjsw": 0.33,
    "php": 1.0, "fc": 0.5, "fcs": 0.5, "tm1": 0.0, "tm2": 0.0, "cta": 0.0, "ctp": 0.0,
    "tpb": 0.0, "tphp": 0.0, "tt": 0.0, "area": 1.0, "pj": 0.0, "lm": 0.0, "lp": 0.0,
    "wm": 0.0, "wp": 0.0,
}

# Names a card may give each parameter under (dio.c)
ALIASES = {
    "cj": ("cjo", "cj0", "cj"), "mj": ("m", "mj"), "vj": ("vj", "pb"), "cjsw": ("cjp", "cjsw"),
    "php": ("php", "vjsw"), "tnom": ("tnom", "tref"), "cta": ("cta", "ctc"),
    "tpb": ("tpb", "tvj"),
}


class PhotodiodeError(Exception):
    pass


class Term(NamedTuple):
    path: str
    model: str
    area: float
    pj: float
    cj: float
    mj: float
    vj: float
    cjsw: float
    mjsw: float
    php: float
    vd: float
    bottom: float
    sidewall: float

    @property
    def total(self):
        return self.bottom + self.sidewall


class Capacitance(NamedTuple):
    total: float
    terms: list


def card(model, name):
    return model.value(ALIASES.get(name, (name,)), DEFAULTS.get(name))


def whole(model, name, allowed):
    value = card(model, name)
    if value not in allowed:
        raise PhotodiodeError(f"{model.where}: {model.name} has {name} = {value:g},"
                              f" only {' or '.join(str(item) for item in allowed)} is handled")
    return int(value)


def potential_shift(kelvin):
    """Return the junction potential shift of DIOtempUpdate's tlevc = 0 rule at a temperature.

    ngspice 45 takes the silicon band gap from its fixed fit here whatever the card's tlev,
    eg, gap1 and gap2, which the AC cross-check at -40 and 85 C bears out.
    """
    thermal = BOLTZMANN * kelvin / CHARGE
    band_gap = 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
    argument = -band_gap / (2 * BOLTZMANN * kelvin) + 1.1150877 / (2 * BOLTZMANN * REFERENCE)
    return -2 * thermal * (1.5 * math.log(kelvin / REFERENCE) + CHARGE * argument)


def adjusted(zero, potential, grading, kelvin, nominal, tlevc, slopes):
    """Return the zero-bias capacitance and junction potential at a temperature (DIOtempUpdate)."""
    if tlevc == 1:
        capacitance_slope, potential_slope = slopes
        return (zero * (1 + capacitance_slope * (kelvin - REFERENCE)),
                potential - potential_slope * (kelvin - REFERENCE))
    scale = nominal / REFERENCE
    base = (potential - potential_shift(nominal)) / scale
    old = (potential - base) / base
    zero = zero / (1 + grading * (400e-6 * (nominal - REFERENCE) - old))
    potential = potential_shift(kelvin) + kelvin / REFERENCE * base
    new = (potential - base) / base
    return zero * (1 + grading * (400e-6 * (kelvin - REFERENCE) - new)), potential


def depletion(zero, potential, grading, knee, vd, label):
    """Return the depletion capacitance below the forward knee fc * potential."""
    if zero == 0:
        return 0.0
    if potential <= 0:
        raise PhotodiodeError(f"{label}: junction potential {potential:.4g} V at this"
                              f" temperature is not above 0")
    if vd >= knee * potential:
        raise PhotodiodeError(f"{label}: {vd:.3f} V forward is at or past the knee at"
                              f" {knee * potential:.3f} V, which is not handled")
    return zero * (1 - vd / potential) ** -grading


def junction(diode, temp):
    """Return the capacitance term of one diode at its node voltages and a temperature (C)."""
    model = diode.model
    label = f"{diode.where}: {diode.path}"
    level = whole(model, "level", (1, 3))
    tlevc = whole(model, "tlevc", (0, 1))
    if card(model, "tt"):
        raise PhotodiodeError(f"{model.where}: {model.name} has a transit time, and its"
                              f" diffusion capacitance is not handled")
    for name in ("lm", "lp", "wm", "wp"):
        if level == 3 and diode.value(name, card(model, name)):
            raise PhotodiodeError(f"{label}: the level 3 metal and poly capacitance"
                                  f" ({name}) is not handled")

    # Scale area and perimeter as DIOsetup does. ngspice would also multiply a level 3
    # area by the square of the front end's scale variable, but the kit's .option scale
    # line leaves it at 1 in these decks (the AC cross-check bears this out), so it is
    # not applied here.
    multiplier = diode.value("m", 1.0)
    if diode.has("w") or diode.has("l"):
        if level != 3 or not (diode.has("w") and diode.has("l")):
            raise PhotodiodeError(f"{label}: w and l are handled only together on level 3")
        width, length = diode.value("w", 0.0), diode.value("l", 0.0)
        area, perimeter = width * length, 2 * (width + length)
    else:
        area = diode.value("area", card(model, "area"))
        perimeter = diode.value("pj", card(model, "pj"))
    area *= multiplier
    perimeter *= multiplier

    # Take the diode's own temperature and voltage
    temp = diode.value("temp", temp + diode.value("dtemp", 0.0))
    kelvin = temp + CELSIUS
    nominal = card(model, "tnom") + CELSIUS if model.has(*ALIASES["tnom"]) else 27 + CELSIUS
    if None in diode.voltages:
        raise PhotodiodeError(f"{label}: the DC voltage of an internal node is not known")
    vd = diode.voltages[0] - diode.voltages[1]

    # Adjust the grading coefficient for temperature
    grading = card(model, "mj") * (1 + card(model, "tm1") * (kelvin - nominal)
                                   + card(model, "tm2") * (kelvin - nominal) ** 2)
    if grading > 0.9:
        raise PhotodiodeError(f"{label}: grading coefficient {grading:.3f} above 0.9,"
                              f" where ngspice versions differ")

    # Add up the bottom and sidewall depletion capacitance
    bottom_zero, bottom_potential = adjusted(
        card(model, "cj") * area, card(model, "vj"), grading, kelvin, nominal, tlevc,
        (card(model, "cta"), card(model, "tpb")))
    side_zero, side_potential = adjusted(
        card(model, "cjsw") * perimeter, card(model, "php"), card(model, "mjsw"), kelvin,
        nominal, tlevc, (card(model, "ctp"), card(model, "tphp")))
    bottom = depletion(bottom_zero, bottom_potential, grading, card(model, "fc"), vd, label)
    sidewall = depletion(side_zero, side_potential, card(model, "mjsw"), card(model, "fcs"),
                         vd, label)
    return Term(diode.path, model.name, area, perimeter, card(model, "cj"), card(model, "mj"),
                card(model, "vj"), card(model, "cjsw"), card(model, "mjsw"), card(model, "php"),
                vd, bottom, sidewall)


def capacitance(kit_name, corner, reverse_v, temp=None, block="twin_tia", base=None):
    """Return the photodiode's total capacitance (F) and one term a diode.

    The anode is held at 0 V and the cathode at +reverse_v. The temperature (C) is the
    corner's own unless temp is given.
    """
    try:
        kits.load(kit_name)
        corners = deck.corners(block, kit_name, base)
    except kits.KitError as error:
        raise PhotodiodeError(str(error))
    except (OSError, KeyError, ValueError) as error:
        raise PhotodiodeError(f"can't read the corners of {block} on {kit_name}: {error}")
    if corner not in corners:
        raise PhotodiodeError(f"unknown corner '{corner}' for {block} on {kit_name}"
                              f" (known: {', '.join(corners)})")
    for name, value in (("reverse bias", reverse_v), ("temperature", temp)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            raise PhotodiodeError(f"{name} {value!r} is not a finite number")
    settings = corners[corner]
    temp = settings["temp"] if temp is None else temp

    # Read the deck header that the benches use, then walk down from the photodiode
    try:
        header = deck.header(kit_name, settings, temp, block, base)
        library = models.Library.from_text(header, f"header of {kit_name} {corner}")
        return measure(library, reverse_v, temp)
    except (deck.DeckError, models.ModelError) as error:
        raise PhotodiodeError(str(error))


def measure(library, reverse_v, temp, subckt=SUBCKT):
    """Return the capacitance of a subcircuit, first port at 0 V and second at +reverse_v."""
    terms = [junction(diode, float(temp))
             for diode in library.diodes(subckt, [0.0, float(reverse_v)])]
    if not terms:
        raise PhotodiodeError(f"no diode under {subckt}")
    return Capacitance(sum(term.total for term in terms), terms)


def table(result):
    """Return the terms and the total as text lines, capacitance in fF."""
    width = max(len("diode"), *(len(term.path) for term in result.terms))
    lines = [f"{'diode':<{width}} {'model':<18} {'area':>8} {'pj':>8} {'cj':>10} {'mj':>7}"
             f" {'vj':>7} {'cjsw':>10} {'mjsw':>7} {'php':>7} {'vd':>7} {'bottom':>8}"
             f" {'side':>8} {'total':>8}"]
    for term in result.terms:
        lines.append(
            f"{term.path:<{width}} {term.model:<18} {term.area:8.4g} {term.pj:8.4g}"
            f" {term.cj:10.4g} {term.mj:7.4g} {term.vj:7.4g} {term.cjsw:10.4g}"
            f" {term.mjsw:7.4g} {term.php:7.4g} {term.vd:7.3f} {term.bottom * 1e15:8.2f}"
            f" {term.sidewall * 1e15:8.2f} {term.total * 1e15:8.2f}")
    lines.append(f"total = {result.total * 1e15:.2f} fF")
    return lines


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PhotodiodeError(message)


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def main(argv=None):
    parser = Parser(prog="wood.photodiode")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--reverse", required=True, type=finite, help="reverse bias (V)")
    parser.add_argument("--temp", type=finite, help="temperature (C), else the corner's")
    parser.add_argument("--block", default="twin_tia")
    try:
        args = parser.parse_args(argv)
        result = capacitance(args.kit, args.corner, args.reverse, args.temp, args.block)
    except PhotodiodeError as error:
        print(f"photodiode: {error}", file=sys.stderr)
        return 1
    for line in table(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
