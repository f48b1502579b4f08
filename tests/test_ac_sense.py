"""Sense projection of the ac bench"""

import math
import os

import pytest

from wood.spice import deck

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_ac(case, tmp_path):
    corner = deck.corners("twin_tia", "sky130")["tt"]
    cell = open(os.path.join(CASES, case)).read()
    return deck.bench("twin_tia", "ac", cell, deck.header("sky130", corner), str(tmp_path))


def test_expected_sense_passes(tmp_path):
    print("running the ac bench on a 1 kOhm cell in the expected sense")
    figures = run_ac("sense_right.spice", tmp_path)
    assert figures["zt_dbohm"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("case", ["sense_flipped.spice", "sense_null.spice"])
def test_flipped_or_null_fails(case, tmp_path):
    print(f"running the ac bench on {case}")
    figures = run_ac(case, tmp_path)
    print(f"zt_dbohm = {figures['zt_dbohm']}")
    assert figures["zt_dbohm"] == -60


def test_missing_figure_is_an_error(tmp_path):
    print("running a deck that prints an empty figure")
    with pytest.raises(deck.DeckError):
        deck.run("* broken deck\nr1 a 0 1\n.control\necho \"zt_dbohm = \"\n.endc\n.end\n",
                 str(tmp_path))


def test_bandwidth_of_one_pole(tmp_path):
    print("running the ac bench on a cell with one output pole")
    figures = run_ac("ac_one_pole.spice", tmp_path)

    # The bench's own 30 fF load sits beside the 0.5305 pF pole capacitor
    expected = 1 / (2 * math.pi * 1e3 * (0.5305e-12 + 30e-15)) / 1e6
    print(f"bench {figures['bw_mhz']:.1f} MHz, hand {expected:.1f} MHz")
    assert figures["bw_mhz"] == pytest.approx(expected, rel=0.02)
    assert figures["zt_dbohm"] == pytest.approx(60.0, abs=0.1)


def test_deck_sense_follows_topology():
    print("checking the ac deck's sense against ZT_SENSE of the topology")
    from wood import block as blocks
    topology = blocks.load_topology("twin_tia")
    text = open(os.path.join(blocks.block_dir("twin_tia"), "benches", "ac.sp")).read()
    assert f"let zt_sense = {topology.ZT_SENSE}\n" in text
