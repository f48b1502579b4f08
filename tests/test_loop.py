"""Loop bench: Tian's method, string tracer, splice and a second simulation"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from wood import block as blocks
from wood.benches import loop
from wood.spice import deck, ngspice, parse

ROOT = blocks.root()
CASES = os.path.join(os.path.dirname(__file__), "cases")
LOOPS = [("rfl", "tial", "inl"), ("rfd", "tiad", "ind")]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SCHEMATIC = os.path.join(ROOT, "blocks/twin_tia/twin_tia_sky130.spice")
FIXTURE = os.path.join(ROOT, "blocks/twin_tia/benches", loop.FIXTURE)
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8", re.I)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_bench(netlist, folder):
    """Run the bench as signoff does, at tt and 27 C, and return the finished process."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(deck.header("sky130", deck.corners("twin_tia", "sky130")["tt"]) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=header,
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    environment.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, "-m", "wood.benches.loop"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


# Tian's method

def two_pole_margin(gain, first, second):
    """Phase margin in degrees and crossing in Hz of gain / ((1 + jf/first)(1 + jf/second))."""
    # Solve |T| = 1 for x = f^2: x^2/(f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - A^2 = 0
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return margin, crossing


def test_two_pole_margin(tmp_path):
    # The return side is loaded by rl, so T = gm1 r1 gm2 (r2 || rl) = 100, with poles
    # at 1 / (2 pi r1 c1) = 1 MHz and 1 / (2 pi (r2 || rl) c2) = 100 MHz.
    expected, crossing = two_pole_margin(100, 1e6, 1e8)
    print(f"two-pole loop: expected {expected:.2f} deg at {crossing / 1e6:.2f} MHz")
    assert expected == pytest.approx(52.6, abs=0.1)
    c1 = 1 / (2 * math.pi * 10e3 * 1e6)
    c2 = 1 / (2 * math.pi * 10e3 * 1e8)
    text = "\n".join([
        "* two-pole loop of known phase margin",
        "g1 n1 0 ring_y 0 1m",
        "r1 n1 0 10k",
        f"c1 n1 0 {c1:.9e}",
        "g2 0 ring_x n1 0 1m",
        "r2 ring_x 0 20k",
        f"c2 ring_x 0 {c2:.9e}",
        "rl ring_y 0 20k",
        *loop.probes("ring"),
        *loop.injections(["ring"]),
        ".end",
        "",
    ])
    loop.simulate(str(tmp_path), text)
    margin, found = loop.phase_margin(*loop.measure(str(tmp_path), "ring"))
    print(f"two-pole loop: measured {margin:.2f} deg at {found / 1e6:.2f} MHz")
    assert margin == pytest.approx(expected, abs=1.0)
    assert found == pytest.approx(crossing, rel=0.01)


def test_no_crossing_fails():
    print("checking that a loop gain below 0 dB everywhere gives no margin")
    frequency = np.logspace(3, 11, 50)
    with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
        loop.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_nan_gain_fails():
    print("checking that a NaN in the loop gain gives no margin")
    frequency = np.logspace(3, 11, 50)
    gain = 100 / (1 + 1j * frequency / 1e6)
    gain[10] = complex("nan")
    with pytest.raises(loop.LoopError, match="NaN"):
        loop.phase_margin(frequency, gain)


def test_positive_feedback_fails():
    print("checking that a loop gain of -100 at low frequency gives no margin")
    frequency = np.logspace(3, 11, 321)
    gain = -100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e8))
    with pytest.raises(loop.LoopError, match="not positive"):
        print(f"margin {loop.phase_margin(frequency, gain)}")


@pytest.mark.parametrize("label, zeros, poles", [
    ("a lead past 180 deg", [1e6], [1e10]),
    ("three poles, below 0 deg", [], [1e6, 1e6, 1e6]),
])
def test_margin_out_of_range_fails(label, zeros, poles):
    print(f"checking that a loop gain with {label} gives no margin")
    frequency = np.logspace(3, 11, 321)
    gain = np.full(len(frequency), 0.5 if zeros else 1000, complex)
    for zero in zeros:
        gain *= 1 + 1j * frequency / zero
    for pole in poles:
        gain /= 1 + 1j * frequency / pole
    with pytest.raises(loop.LoopError, match="outside 0 to 180 deg"):
        print(f"margin {loop.phase_margin(frequency, gain)}")


def rotating_gain(frequency, knots_level, knots_phase):
    """Return a loop gain whose level (dB) and phase (deg) are piecewise linear in log f."""
    log = np.log10(frequency)
    level = np.interp(log, *zip(*knots_level))
    phase = np.interp(log, *zip(*knots_phase))
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margin, passes", [(0.5, True), (-0.5, False), (179.5, True),
                                            (180.5, False)])
def test_margin_just_inside_and_past_the_range(margin, passes):
    print(f"checking a loop gain with a margin of {margin} deg at 1 MHz")
    frequency = np.logspace(3, 11, 321)
    gain = rotating_gain(frequency, [(3, 60), (6, 0), (11, -100)],
                         [(3, 0), (5, 0), (5.5, margin - 180), (11, margin - 180)])
    if passes:
        found, crossing = loop.phase_margin(frequency, gain)
        assert found == pytest.approx(margin, abs=1e-6)
        assert crossing == pytest.approx(1e6, rel=1e-6)
    else:
        with pytest.raises(loop.LoopError, match="outside 0 to 180 deg"):
            loop.phase_margin(frequency, gain)


@pytest.mark.parametrize("first, last", [(40, 70), (70, 40)])
def test_least_margin_over_crossings(first, last):
    # The level crosses 0 dB down near 3 MHz, up near 32 MHz and down near 246 MHz,
    # with the phase held flat round each crossing
    print(f"checking three crossings with margins {first}, 90 and {last} deg")
    frequency = np.logspace(3, 11, 321)
    gain = rotating_gain(frequency, [(3, 40), (7, -6), (8, 6), (11, -40)],
                         [(3, 0), (6, first - 180), (7, first - 180), (7.25, -90), (7.75, -90),
                          (8, last - 180), (11, last - 180)])
    found, crossing = loop.phase_margin(frequency, gain)
    print(f"least margin {found:.3f} deg at {crossing / 1e6:.2f} MHz")
    assert found == pytest.approx(40, abs=1e-6)
    assert crossing == pytest.approx(3.01e6 if first == 40 else 2.46e8, rel=0.01)


def test_missing_run_fails(tmp_path):
    print("checking that a missing injection file gives no loop gain")
    with pytest.raises(loop.LoopError, match="can't read"):
        loop.measure(str(tmp_path), "rfl")


# String tracer and splice

def test_schematic_is_spliced():
    print("splicing the committed schematic")
    with open(os.path.join(ROOT, "blocks/twin_tia/twin_tia_sky130.spice")) as handle:
        text = handle.read()
    spliced, strings = loop.splice(text, "twin_tia", LOOPS)
    assert [[piece.name for piece in string.pieces] for string in strings] == [
        ["xrfl0", "xrfl1"], ["xrfd0", "xrfd1"]]
    assert [string.drive for string in strings] == ["tial", "tiad"]
    lines = spliced.splitlines()
    assert ".subckt twin_tia_probed inl ind out vdd vss tial rfl_probe tiad rfd_probe" in lines
    assert any(line.startswith("xrfl0 rfl_probe rfl_1 vss ") for line in lines)
    assert any(line.startswith("xrfd0 rfd_probe rfd_1 vss ") for line in lines)


def test_extracted_case_is_traced():
    print("tracing both strings of the hand-written extracted netlist")
    text = case("loop_extracted.spice")
    spliced, strings = loop.splice(text, "twin_tia", LOOPS)
    rfl, rfd = strings
    assert [piece.name for piece in rfl.pieces] == ["X22", "X21"]
    assert [piece.name for piece in rfd.pieces] == ["X23", "X24"]
    assert (rfl.drive, rfl.side) == ("tial__4", 1)
    assert (rfd.drive, rfd.side) == ("tiad__3", 0)

    print("checking that only the header, the two first pieces and .ends changed")
    before, after = text.splitlines(), spliced.splitlines()
    assert len(before) == len(after)
    changed = {old: new for old, new in zip(before, after) if old != new}
    assert changed == {
        ".subckt twin_tia inl ind out vdd vss":
            ".subckt twin_tia_probed inl ind out vdd vss tial__4 rfl_probe tiad__3 rfd_probe",
        "X22 a_n212_1044# tial__4 vss sky130_fd_pr__res_high_po_0p35 l=3":
            "X22 a_n212_1044# rfl_probe vss sky130_fd_pr__res_high_po_0p35 l=3",
        "X23 tiad__3 m1_388_1102# vss sky130_fd_pr__res_high_po w=0.35 l=3":
            "X23 rfd_probe m1_388_1102# vss sky130_fd_pr__res_high_po w=0.35 l=3",
        ".ends twin_tia": ".ends twin_tia_probed",
    }


def test_bench_runs_on_extracted_case(tmp_path):
    print("running the loop bench on the extracted netlist at tt")
    done = run_bench(os.path.join(CASES, "loop_extracted.spice"), tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = figures(done)
    assert found["pm_deg"] == min(found["pm_rfl_deg"], found["pm_rfd_deg"])
    assert 0 < found["pm_deg"] < 180
    assert os.path.isfile(tmp_path / "loop_cells.spice")


@pytest.mark.parametrize("name, message", [
    ("loop_no_string.spice", "no sky130_fd_pr__res_high_po string from tial to inl"),
    ("loop_two_strings.spice", "more than one string from tial to inl"),
])
def test_string_not_found_once_fails(name, message, tmp_path):
    print(f"tracing {name}")
    with pytest.raises(parse.NetlistError, match=message):
        loop.splice(case(name), "twin_tia", LOOPS)
    done = run_bench(os.path.join(CASES, name), tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and message in done.stderr
    assert "pm_deg" not in done.stdout


def test_bench_refuses_positive_feedback(tmp_path):
    print("running the loop bench on non-inverting amplifiers")
    done = run_bench(os.path.join(CASES, "loop_positive.spice"), tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and "not positive" in done.stderr
    assert "pm_deg" not in done.stdout


@pytest.mark.parametrize("name, message", [
    ("loop_truncated.spice", "has no .ends"),
    ("loop_junk.spice", "unparsed line"),
    ("no_such_netlist.spice", "can't read the netlist"),
])
def test_bad_netlist_fails(name, message, tmp_path):
    print(f"running the loop bench on {name}")
    done = run_bench(os.path.join(CASES, name), tmp_path)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and message in done.stderr
    assert "pm_deg" not in done.stdout


# The worse loop

@pytest.mark.parametrize("margins, expected", [
    ({"rfl": 62.5, "rfd": 48.0}, ("rfd", 48.0)),
    ({"rfd": 48.0, "rfl": 62.5}, ("rfd", 48.0)),
    ({"rfl": 48.0, "rfd": 62.5}, ("rfl", 48.0)),
    ({"rfd": 62.5, "rfl": 48.0}, ("rfl", 48.0)),
])
def test_worse_margin(margins, expected):
    print(f"picking the worse of {margins}")
    assert loop.worse(margins) == expected


@pytest.mark.parametrize("gml, gmd, worse", [("2e-3", "20e-3", "rfd"), ("20e-3", "2e-3", "rfl")])
def test_worse_loop_in_bench(gml, gmd, worse, tmp_path):
    print(f"running the loop bench on ideal amplifiers, gml {gml}, gmd {gmd}")
    text = case("loop_behavioural.spice").replace("gml=2e-3 gmd=20e-3", f"gml={gml} gmd={gmd}")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    done = run_bench(netlist, tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = figures(done)
    better = "rfl" if worse == "rfd" else "rfd"
    assert found[f"pm_{worse}_deg"] < found[f"pm_{better}_deg"] - 5
    assert found["pm_deg"] == found[f"pm_{worse}_deg"]


# Second simulation: the loop broken open with a replica load

def replica_load(cell, string, fixture):
    """Return a copy of what the inverter output drives through the string, hung on NAME_a.

    The copy holds the string's pieces, the illuminated or dark diode and the inverter's
    gates. The copied gates' drains follow NAME_a through an ideal buffer, so that their
    Miller charge is copied too while their drain current loads nothing.
    """
    name = string.name

    def copied(node):
        net = parse.base(node)
        if net == string.first:
            return f"{name}_a"
        if net == string.last:
            return f"{name}_copy"
        return {"vss": "0", "vdd": "vdd"}.get(net, f"{name}_copy_{net}")

    lines = [f"* Copy of the load on {string.drive} through {name}"]
    for piece in string.pieces:
        rest = piece.words[1 + len(piece.nodes):]
        lines.append(" ".join([f"{piece.name}_copy", *map(copied, piece.nodes), *rest]))

    # Copy every gate on the string's input end
    pieces = {piece.name for piece in string.pieces}
    for item in cell.elements:
        nets = [parse.base(node) for node in item.nodes]
        if item.name in pieces or string.last not in nets:
            continue
        assert MOS.fullmatch(item.model) and nets[:2] == [string.first, string.last], \
            f"{item.name} on {string.last} is not a gate of the inverter, so it has no copy"
        lines.append(" ".join([f"{item.name}_copy", f"{name}_drain", f"{name}_copy",
                               *map(copied, item.nodes[2:]), *item.words[5:]]))
    lines.append(f"e{name}_drain {name}_drain 0 {name}_a 0 1")

    # Copy the diode on the same net from the fixture
    diodes = [words for words in map(parse.words_of, fixture.splitlines())
              if len(words) > 2 and words[0].lower().startswith("x") and words[2] == string.last]
    assert len(diodes) == 1, f"the fixture has {len(diodes)} diodes on {string.last}"
    words = diodes[0]
    lines.append(" ".join([f"{words[0]}_copy", words[1], f"{name}_copy", *words[3:]]))
    return lines


def break_deck(header, strings, broken, replica):
    """Return a deck with one loop broken at the inverter end of its string, the others closed.

    The broken loop is closed for DC through 1e6 H to keep the operating point. For AC
    the string end NAME_b is driven and the inverter output NAME_a sees the replica.
    """
    ports = " ".join(f"{string.name}_a {string.name}_b" for string in strings)
    name = broken.name
    lines = [
        f"* twin_tia open-loop break of {name} with a replica load",
        "",
        f'.include "{header}"',
        '.include "cells.spice"',
        "",
        "* Device under test with its supply, load and diodes",
        f"xdut inl ind out vdd 0 {ports} {loop.probed('twin_tia')}",
        f'.include "{FIXTURE}"',
        "",
        "* Break and injection",
        f"l{name}_bias {name}_a {name}_bias 1e6",
        f"c{name}_bias {name}_bias 0 1e6",
        f"v{name}_inject {name}_b {name}_bias dc 0 ac 1",
        *[f"v{string.name}_close {string.name}_a {string.name}_b dc 0"
          for string in strings if string is not broken],
        "",
        *replica,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {loop.SWEEP}",
        f"wrdata {name}_break.txt v({name}_a) v({name}_b)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_margin_agrees_with_open_loop_break(tmp_path):
    print("running the loop bench on the committed schematic at tt, 27 C")
    (tmp_path / "tian").mkdir()
    done = run_bench(SCHEMATIC, tmp_path / "tian")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    tian = figures(done)

    text = open(SCHEMATIC).read()
    spliced, strings = loop.splice(text, "twin_tia", LOOPS)
    cell = parse.read_cell(text, "twin_tia")
    fixture = open(FIXTURE).read()
    header = str(tmp_path / "tian" / "header.spice")
    for string in strings:
        name = string.name
        print(f"breaking {name} at {string.drive} with a replica load")
        folder = tmp_path / f"break_{name}"
        folder.mkdir()
        (folder / "cells.spice").write_text(spliced)
        replica = replica_load(cell, string, fixture)
        ngspice.run(str(folder), break_deck(header, strings, string, replica), "break")
        frequency, (back, drive) = loop.read_run(str(folder / f"{name}_break.txt"),
                                                 [f"v({name}_a)", f"v({name}_b)"])
        margin, crossing = loop.phase_margin(frequency, -back / drive)
        print(f"{name}: Tian {tian[f'pm_{name}_deg']:.2f} deg at {tian[f'ugf_{name}_mhz']:.1f} MHz,"
              f" open-loop break {margin:.2f} deg at {crossing / 1e6:.1f} MHz")
        assert margin == pytest.approx(tian[f"pm_{name}_deg"], abs=3)
