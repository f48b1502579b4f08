"""Noise and CMRR benches against hand calculations"""

import math
import os

import pytest

from wood.spice import deck

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23


def test_resistor_noise_matches_hand_value(tmp_path):
    print("running the noise bench on a 1 kOhm resistor at 27 C")
    corner = deck.corners("twin_tia", "sky130")["tt"]
    cell = open(os.path.join(CASES, "noise_resistor.spice")).read()
    figures = deck.bench("twin_tia", "noise", cell, deck.header("sky130", corner, 27),
                         str(tmp_path))

    # Thermal current noise of 1 kOhm over 100 kHz to 400 MHz
    density = 4 * BOLTZMANN * (27 + 273.15) / 1e3
    expected = math.sqrt(density * (400e6 - 100e3)) * 1e9
    print(f"bench {figures['in_rms_na']:.2f} nA, hand {expected:.2f} nA")
    assert figures["in_rms_na"] == pytest.approx(expected, rel=0.02)


def test_cmrr_bench_reads_known_ratio(tmp_path):
    print("running the cmrr bench on a cell with a CMRR of 40 dB")
    corner = deck.corners("twin_tia", "sky130")["tt"]
    cell = open(os.path.join(CASES, "cmrr_known.spice")).read()
    figures = deck.bench("twin_tia", "cmrr", cell, deck.header("sky130", corner, 27),
                         str(tmp_path))

    # The 10 MHz pole would add 3 dB if the source current were the reference
    print(f"bench {figures['cmrr_db']:.2f} dB, hand 40.00 dB")
    assert figures["cmrr_db"] == pytest.approx(40.0, abs=0.2)
