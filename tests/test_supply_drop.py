"""Supply drop at the transistor sources"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import supply_drop  # noqa: E402


def run(capsys, tmp_path, case, *extra):
    argv = ["--netlist", os.path.join(CASES, f"supply_drop_{case}.spice"),
            "--corner", "tt", "--work", str(tmp_path), *extra]
    print(f"running supply_drop on {case}")
    status = supply_drop.main(argv)
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def drops(out):
    """Return {device: (type, drop in mV)} and the worst line of a printout."""
    found = {}
    worst = None
    for line in out.splitlines():
        words = line.split()
        if line.startswith("worst_mv = "):
            worst = line
        elif len(words) == 4 and words[0].startswith("X"):
            found[words[0]] = (words[1], float(words[3]))
    return found, worst


def test_divider_matches_hand_calculation(capsys, tmp_path):
    # 1.8 V over 100 + 900 Ohm under the p source, 1700 + 100 Ohm over the n source
    status, out, _ = run(capsys, tmp_path, "divider")
    assert status == 0
    found, worst = drops(out)
    assert found["X0"][0] == "p" and found["X0"][1] == pytest.approx(180.0, abs=0.01)
    assert found["X1"][0] == "n" and found["X1"][1] == pytest.approx(100.0, abs=0.01)
    assert worst.startswith("worst_mv = 180.000 at X0 (p,")


@pytest.mark.parametrize("case, device", [("unequal_first", "X0"), ("unequal_second", "X1")])
def test_worst_of_unequal_drops(capsys, tmp_path, case, device):
    status, out, _ = run(capsys, tmp_path, case)
    assert status == 0
    found, worst = drops(out)
    assert sorted(round(value) for _, value in found.values()) == [90, 180]
    assert worst.startswith(f"worst_mv = 180.000 at {device} ")


def test_worst_in_both_orders():
    low = ({"name": "X0"}, "a", 0.009)
    high = ({"name": "X1"}, "b", 0.011)
    print("picking the worst of 9 and 11 mV in both orders")
    assert supply_drop.worst([low, high]) is high
    assert supply_drop.worst([high, low]) is high


def test_limit_just_past(capsys, tmp_path):
    status, out, _ = run(capsys, tmp_path, "divider", "--limit-mv", "179.99")
    assert status == 1 and "above 179.99 mV" in out
    status, _, _ = run(capsys, tmp_path, "divider", "--limit-mv", "180.01")
    assert status == 0


@pytest.mark.parametrize("case, words", [
    ("missing", "can't read the netlist"),
    ("garbled", "X1 has 1 nodes, not 4"),
    ("empty", "holds no MOS device"),
    ("unsolvable", "simulation failed"),
])
def test_bad_input_fails(capsys, tmp_path, case, words):
    status, out, err = run(capsys, tmp_path, case)
    assert status == 2
    assert "worst_mv" not in out
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("supply_drop: error: ") and words in lines[0]


def test_unknown_corner_fails(capsys, tmp_path):
    status, _, err = run(capsys, tmp_path, "divider", "--corner", "nokit")
    assert status == 2 and "unknown corner nokit" in err


def test_unparsed_line_fails(tmp_path):
    path = os.path.join(CASES, "supply_drop_garbled.spice")
    print(f"reading {path}")
    with pytest.raises(supply_drop.DropError, match="supply_drop_garbled.spice:4"):
        supply_drop.read_cell(path, "twin_tia", ["inl", "ind", "out", "vdd", "vss"])
