"""Device characterisation runs against second simulations"""

import math

import pytest

from wood import characterise, kits
from wood.spice import deck

LENGTHS = {"sky130": 0.15, "sg13g2": 0.13}


def corner(kit):
    return deck.corners("twin_tia", kit)["tt"]


def test_gm_and_gds_match_the_model_own_figures(tmp_path):
    print("sky130 n device at 0.9 V: AC figures against BSIM4's own gm and gds")
    settings = corner("sky130")
    row = characterise.device("sky130", settings, 27, "n", 10.0, 0.15, 2, [(0.9, 0.9)],
                              str(tmp_path / "ac"))[0]
    kit = kits.load("sky130")
    text = "\n".join([
        "* operating point", deck.header("sky130", settings, 27),
        "vg g 0 0.9", "vd d 0 0.9", kit.mos_line("m1", "n", ["d", "g", "0", "0"], 10.0, 0.15, 2),
        ".control", "op",
        "let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]", 'echo "gm = $&gm"',
        "let gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]", 'echo "gds = $&gds"',
        ".endc", ".end", ""])
    model = deck.run(text, str(tmp_path / "op"), "op")
    print(f"gm {row['gm'] * 10:.5g} against {model['gm']:.5g} S,"
          f" gds {row['gds'] * 10:.5g} against {model['gds']:.5g} S")
    assert row["gm"] * 10 == pytest.approx(model["gm"], rel=0.03)
    assert row["gds"] * 10 == pytest.approx(model["gds"], rel=0.10)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_cgg_matches_a_gate_ramp(tmp_path, kit):
    print(f"{kit}: cgg from the AC run against the gate current of a 20 mV ramp")
    settings = corner(kit)
    bias = settings["vdd"] / 2
    row = characterise.device(kit, settings, 27, "n", 10.0, LENGTHS[kit], 2, [(bias, bias)],
                              str(tmp_path / "ac"))[0]

    # A slow ramp through the bias, so the gate current is cgg times the slope
    lib = kits.load(kit)
    slope = 0.02 / 1e-6
    text = "\n".join([
        "* gate ramp", deck.header(kit, settings, 27),
        f"vg g 0 pwl(0 {bias - 0.01:.6f} 1u {bias + 0.01:.6f})", f"vd d 0 {bias:.6f}",
        lib.mos_line("m1", "n", ["d", "g", "0", "0"], 10.0, LENGTHS[kit], 2),
        ".control", "tran 1n 1u",
        "meas tran ig find i(vg) at=0.5u", "let cgg = abs(ig)/" + f"{slope:g}",
        'echo "cgg = $&cgg"', ".endc", ".end", ""])
    ramp = deck.run(text, str(tmp_path / "tran"), "tran", deck.spiceinit(kit))
    print(f"AC {row['cgg'] * 10 * 1e15:.4g} fF, ramp {ramp['cgg'] * 1e15:.4g} fF")
    assert row["cgg"] * 10 == pytest.approx(ramp["cgg"], rel=0.03, abs=0)


@pytest.mark.parametrize("kit, width", [("sky130", 2.85), ("sg13g2", 1.0)])
def test_head_and_sheet_predict_a_third_length(tmp_path, kit, width):
    settings = corner(kit)
    measured = characterise.resistor(kit, settings, 27, width, str(tmp_path / "two"))
    third = characterise.resistor(kit, settings, 27, width, str(tmp_path / "three"),
                                  lengths=(12.0, 40.0))
    predicted = measured["head"] + measured["sheet"] * 12.0 / width
    simulated = third["head"] + third["sheet"] * 12.0 / width
    print(f"{kit}: head {measured['head']:.2f} Ohm, sheet {measured['sheet']:.2f} Ohm/sq,"
          f" 12 um piece {predicted:.2f} against {simulated:.2f} Ohm")
    assert predicted == pytest.approx(simulated, rel=0.005)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_ratio_of_the_currents_puts_the_trip_point_near_mid_supply(tmp_path, kit):
    settings = corner(kit)
    middle = settings["vdd"] / 2
    rows = {kind: characterise.device(kit, settings, 27, kind, 10.0, LENGTHS[kit], 2,
                                      [(middle, middle)], str(tmp_path / kind))[0]
            for kind in ("n", "p")}
    ratio = rows["n"]["id"] / rows["p"]["id"]
    trip = characterise.trip_point(kit, settings, 27, 10.0, round(10.0 * ratio, 2),
                                   LENGTHS[kit], 2, str(tmp_path / "trip"))
    print(f"{kit}: p/n {ratio:.3f}, trip {trip:.4f} V against {middle:.4f} V")
    assert trip == pytest.approx(middle, abs=0.01)


def test_a_size_without_a_model_fails_with_one_line(tmp_path):
    print("sky130 n device of 0.3 um, below the smallest model bin")
    with pytest.raises(characterise.CharacteriseError) as caught:
        characterise.device("sky130", corner("sky130"), 27, "n", 0.3, 0.15, 1, [(0.9, 0.9)],
                            str(tmp_path))
    print(caught.value)
    assert len(str(caught.value).splitlines()) == 1


def test_a_missing_figure_fails(tmp_path):
    print("a deck that echoes no trip figure")
    with pytest.raises(characterise.CharacteriseError, match="printed no trip"):
        characterise.figures_of("* empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n",
                                str(tmp_path), "empty", "sky130", ["trip"])


def test_a_nan_figure_fails(tmp_path):
    print("a deck that echoes a NaN")
    text = "* nan\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"trip = nan\"\n.endc\n.end\n"
    with pytest.raises(characterise.CharacteriseError):
        characterise.figures_of(text, str(tmp_path), "nan", "sky130", ["trip"])


def test_noise_method_gives_4kt_over_r_of_a_resistor(tmp_path):
    print("the drain-noise method on a plain 10 kOhm resistor: 4 kT / R at every frequency")
    frequencies, density = characterise.noise_current(
        "sky130", corner("sky130"), 27, "rload d 0 10k", 0.9, 0.9, str(tmp_path), "resistor")
    expected = 4 * 1.380649e-23 * 300.15 / 10e3
    print(f"{density[0]:.5g} and {density[-1]:.5g} against {expected:.5g} A^2/Hz")
    assert frequencies[-1] == pytest.approx(1e9, rel=0.01)
    for value in density:
        assert value == pytest.approx(expected, rel=0.01, abs=0)


def test_drain_noise_of_a_long_device_flattens_at_high_frequency(tmp_path):
    print("sky130 n device of 4 um length: flicker falls away, the floor stays")
    settings = corner("sky130")
    frequencies, density = characterise.drain_noise(
        "sky130", settings, 27, "n", 20.0, 4.0, 2, (1.2, 0.9), str(tmp_path))
    row = characterise.device("sky130", settings, 27, "n", 20.0, 4.0, 2, [(1.2, 0.9)],
                              str(tmp_path / "ac"))[0]
    gamma = density / (4 * 1.380649e-23 * 300.15 * row["gm"])
    print(f"gamma from {gamma[0]:.3g} at 100 kHz to {gamma[-1]:.3g} at 1 GHz")
    assert density[0] > 5 * density[-1]
    assert density[-11] == pytest.approx(density[-1], rel=0.05, abs=0)
    assert not any(math.isnan(value) for value in density)
