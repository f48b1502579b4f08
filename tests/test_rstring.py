"""Resistor string DC resistance, schematic against extraction"""

import copy
import os
import re
import subprocess
import sys
import time

import pytest

from wood import block as blocks
from wood.benches import rstring
from wood.spice import deck, netlist

ROOT = blocks.root()
CASES = os.path.join(os.path.dirname(__file__), "cases")


def header():
    return deck.header("sky130", deck.corners("twin_tia", "sky130")["tt"])


def measure(text, folder, first="tial", last="inl"):
    return rstring.resistance(text, "twin_tia", first, last, header(), str(folder))


def test_extracted_rf_matches_schematic(tmp_path):
    print("extracting the built layout with signoff extract")
    gds = os.path.join(ROOT, "build/gds/twin_tia.gds")
    assert os.path.exists(gds), "build the layout first (make layout)"
    # Extract into this run's own folders, so that two runs in one tree do not meet
    done = subprocess.run(["signoff", "extract", "signoff/twin_tia_sky130.toml",
                           "--out", str(tmp_path / "extract"), "--to", str(tmp_path / "cells")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    schematic = open(os.path.join(ROOT, "blocks/twin_tia/twin_tia_sky130.spice")).read()
    extracted = open(tmp_path / "cells" / "twin_tia.spice").read()
    for first, last in (("tial", "inl"), ("tiad", "ind")):
        drawn = measure(schematic, tmp_path / f"s_{first}", first, last)
        built = measure(extracted, tmp_path / f"e_{first}", first, last)
        print(f"Rf {first} to {last}: schematic {drawn:.1f} Ohm, extracted {built:.1f} Ohm")
        assert built == pytest.approx(drawn, rel=0.02)


def test_resistance_follows_piece_count(tmp_path, monkeypatch):
    print("writing the netlist with two and three Rf pieces")
    sizing = blocks.load_sizing("twin_tia", "sky130")
    values = {}
    for count in (2, 3):
        changed = copy.deepcopy(sizing)
        changed["rf"]["pieces"] = count
        monkeypatch.setattr(blocks, "load_sizing", lambda *args, **kw: changed)
        values[count] = measure(netlist.write("twin_tia", "sky130"), tmp_path / str(count))
    print(f"two pieces {values[2]:.1f} Ohm, three pieces {values[3]:.1f} Ohm")
    assert values[3] / values[2] == pytest.approx(1.5, rel=0.01)


def test_extracted_style_adds_wire_pieces(tmp_path):
    print("measuring a string with extracted wire pieces, then without")
    text = open(os.path.join(CASES, "rstring_extracted.spice")).read()
    pieces = measure(text, tmp_path / "pieces")
    plain = text.replace("R0 tial tial__1 5", "R0 tial tial__1 0.001").replace(
        "R1 tial__1 tial__2 5", "R1 tial__1 tial__2 0.001").replace(
        "R2 inl inl__1 10", "R2 inl inl__1 0.001")
    bare = measure(plain, tmp_path / "bare")
    assert pieces - bare == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("case", ["rstring_open.spice", "rstring_garbled.spice"])
def test_open_or_garbled_string_fails(case, tmp_path):
    print(f"measuring the string of {case}")
    text = open(os.path.join(CASES, case)).read()
    with pytest.raises(rstring.StringError):
        measure(text, tmp_path)


def test_tied_end_names_give_one_value(tmp_path):
    print("measuring rstring_tie.spice under PYTHONHASHSEED 1 to 8")
    values = set()
    for seed in range(1, 9):
        environment = dict(os.environ, PYTHONHASHSEED=str(seed))
        done = subprocess.run(
            [sys.executable, "-m", "wood.benches.rstring", os.path.join(CASES, "rstring_tie.spice"),
             "--folder", str(tmp_path / f"seed_{seed}")],
            cwd=ROOT, env=environment, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        found = re.search(r"^r_tial_inl_ohm = (\S+)$", done.stdout, re.M)
        assert found, done.stdout
        print(f"PYTHONHASHSEED={seed}: {found.group(1)} Ohm")
        values.add(float(found.group(1)))
    assert len(values) == 1


def test_missing_net_fails(tmp_path):
    print("measuring a string whose nets are not in the cell")
    text = open(os.path.join(CASES, "rstring_extracted.spice")).read()
    with pytest.raises(rstring.StringError):
        measure(text, tmp_path, "tiad", "ind")


def test_missing_netlist_fails():
    print("measuring a string in a netlist that is not there")
    assert rstring.main([os.path.join(CASES, "no_such_file.spice")]) == 1


@pytest.mark.parametrize("ohms, passes", [(0.99e9, True), (1.01e9, False)])
def test_open_limit_from_both_sides(ohms, passes, tmp_path):
    print(f"measuring a plain {ohms:.3g} Ohm string against the open limit")
    text = "\n".join([
        "* Test cell: one plain resistor as the string (test input, not a design)",
        ".subckt twin_tia inl ind out vdd vss",
        "xmnl tial inl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        f"r1 tial inl {ohms}", ".ends", ""])
    if passes:
        assert measure(text, tmp_path) == pytest.approx(ohms, rel=1e-3)
    else:
        with pytest.raises(rstring.StringError):
            measure(text, tmp_path)


def test_two_runs_in_one_tree_do_not_meet(tmp_path):
    print("starting the extraction test twice in this tree, 2 s apart")
    assert os.path.exists(os.path.join(ROOT, "build/gds/twin_tia.gds")), "run make layout first"
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               "tests/test_rstring.py::test_extracted_rf_matches_schematic"]
    logs = [open(tmp_path / f"run{index}.log", "w") for index in (1, 2)]
    first = subprocess.Popen(command, cwd=ROOT, stdout=logs[0], stderr=subprocess.STDOUT)
    time.sleep(2)
    second = subprocess.Popen(command, cwd=ROOT, stdout=logs[1], stderr=subprocess.STDOUT)
    codes = [first.wait(), second.wait()]
    for log in logs:
        log.close()
    for index, code in enumerate(codes, 1):
        text = (tmp_path / f"run{index}.log").read_text()
        print(f"run {index}: exit {code}, {text.strip().splitlines()[-1]}")
        assert code == 0, text
