"""Pelgrom matching step: coefficients, prediction and allocation"""

import copy
import csv
import dataclasses
import math
import os
import statistics
import tomllib

import pytest

from wood import block as blocks
from wood import kits, matching

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read_case_sizing(name):
    with open(case(name), "rb") as handle:
        return tomllib.load(handle)


def synthetic_model(kit_name, sizing, reverse=False):
    """Build a linear model with unequal made-up sensitivities, no ngspice."""
    kit = kits.load(kit_name)
    topology = blocks.load_topology("twin_tia")
    coefficients = {"n": 5.0, "p": 3.5, "r": 2.7}
    slopes = {"tia": 20000 + 5000j, "csda_pair": 2500 - 800j, "csda_tail": 1500 + 300j}
    terms = []
    for device in blocks.mosfets(topology, sizing):
        area = device["w"] * device["l"]
        terms.append(matching.Term(
            device["name"], device["group"], device["type"], area,
            matching.device_sigma(coefficients[device["type"]], area) * 1e-3,
            slopes[device["group"]] * (1.5 if device["type"] == "n" else 1.0), 0j))
    pieces = list(blocks.string_pieces(topology, sizing, kit.RESISTOR_W))
    for name, _first, _last, group in topology.STRINGS:
        area = sum(piece["w"] * piece["l"] for piece in pieces
                   if piece["string"] == name and not piece["dummy"])
        slope = {"rfl": 26000 + 4000j, "rfd": -25000 - 3000j, "rl": 6 + 0j}[name]
        terms.append(matching.Term(name, group, "r", area,
                                   matching.device_sigma(coefficients["r"], area) * 1e-2,
                                   slope, 0j))
    if reverse:
        terms.reverse()
    return matching.Model(200 + 60j, 1.4e4 + 2e3j, terms,
                          matching.group_areas(topology, sizing, kit))


# Pelgrom's law and the fit
def test_pelgrom_sigma_by_hand():
    # A pair of 4 um by 0.25 um with A_VT = 5 mV um: 5 / sqrt(1) = 5 mV, each device 3.536 mV
    print("Pelgrom sigma of a 4 x 0.25 um pair at 5 mV um")
    assert matching.pelgrom_sigma(5.0, 4.0, 0.25) == pytest.approx(5.0)
    assert matching.device_sigma(5.0, 1.0) == pytest.approx(3.5355, rel=1e-4)

    # The committed SG13G2 nfet coefficient on the hand point's TIA device, 60 um by 0.2 um
    coefficient = matching.load_coefficients("sg13g2")["n"]
    hand = coefficient / math.sqrt(60.0 * 0.2)
    print(f"sg13g2 A_VT {coefficient:.4g} mV um gives {hand:.4g} mV on a 60 x 0.2 um pair")
    assert matching.pelgrom_sigma(coefficient, 60.0, 0.2) == pytest.approx(hand)
    with pytest.raises(matching.MatchingError):
        matching.pelgrom_sigma(5.0, 0.0, 0.25)


def test_fit_recovers_a_known_coefficient():
    sizes = [(1.0, 0.13), (6.0, 0.2), (20.0, 0.3), (80.0, 0.4)]
    points = [(w, l, 4.2 / math.sqrt(w * l)) for w, l in sizes]
    coefficient, residuals = matching.fit(points)
    print(f"fit of exact points: {coefficient:.6g} mV um, residuals {residuals}")
    assert coefficient == pytest.approx(4.2)
    assert max(abs(value) for value in residuals) < 1e-9

    # One point 1 mV high pulls the fit up and carries the largest residual
    points[1] = (6.0, 0.2, points[1][2] + 1.0)
    coefficient, residuals = matching.fit(points)
    print(f"fit with one point 1 mV high: {coefficient:.4g}, residuals {residuals}")
    assert coefficient > 4.2
    assert max(range(4), key=lambda index: abs(residuals[index])) == 1


def test_fit_refuses_too_few_or_empty_points():
    print("fit with one point, a zero sigma and a nan sigma")
    with pytest.raises(matching.MatchingError):
        matching.fit([(1.0, 1.0, 3.0)])
    with pytest.raises(matching.MatchingError):
        matching.fit([(1.0, 1.0, 3.0), (4.0, 1.0, 0.0)])
    with pytest.raises(matching.MatchingError):
        matching.fit([(1.0, 1.0, 3.0), (4.0, 1.0, float("nan"))])
    assert matching.fit([(1.0, 1.0, 3.0), (4.0, 1.0, 1e-9)])[0] > 0


# Worst of 30
def test_worst_of_takes_the_least_in_either_order():
    values = [35.0] * 29 + [31.0]
    print("worst of 30 with the low value last and first")
    assert matching.worst_of(values) == 31.0
    assert matching.worst_of(list(reversed(values))) == 31.0
    with pytest.raises(matching.MatchingError):
        matching.worst_of([35.0] * 29)


# Allocation
def test_spread_areas_follows_lagrange_in_both_orders():
    weights = {"a": 1.0, "b": 3.0}
    areas = {"a": 1.0, "b": 1.0}
    found = matching.spread_areas(weights, areas, 1.0)
    again = matching.spread_areas(dict(reversed(weights.items())), areas, 1.0)
    print(f"areas {found} and {again}")
    assert found == pytest.approx({"a": 4.0, "b": 12.0})
    assert again == pytest.approx(found)
    assert sum(weights[group] ** 2 / found[group] for group in found) == pytest.approx(1.0)

    # A group already above its Lagrange area keeps it, so the other needs less: 9 / (1 - 1/6)
    held = matching.spread_areas(weights, {"a": 6.0, "b": 1.0}, 1.0)
    print(f"with a at 6 um2: {held}")
    assert held["a"] == 6.0 and held["b"] == pytest.approx(10.8)

    # A cap just below the Lagrange area holds the group there, and none at all fails
    capped = matching.spread_areas(weights, areas, 1.0, {"a": 3.9})
    assert capped["a"] == 3.9 and capped["b"] > 12.0
    assert matching.spread_areas(weights, areas, 1.0, {"a": 1.0, "b": 1.0}) is None


def test_allocation_is_the_same_in_both_orders():
    sizing = read_case_sizing("matching_sizing_sg13g2_hand.toml")
    forward = synthetic_model("sg13g2", sizing)
    backward = synthetic_model("sg13g2", sizing, reverse=True)
    first = matching.allocate("sg13g2", sizing, 32.5, forward)
    second = matching.allocate("sg13g2", sizing, 32.5, backward)
    print(f"before {first.before.worst:.2f} dB, after {first.after.worst:.2f} and"
          f" {second.after.worst:.2f} dB")
    assert first.before.worst < 32.5
    assert first.sizing == second.sizing
    assert first.sizing != sizing


def test_allocation_never_shrinks_and_meets_the_target():
    sizing = read_case_sizing("matching_sizing_sg13g2_hand.toml")
    model = synthetic_model("sg13g2", sizing)
    result = matching.allocate("sg13g2", sizing, 33.0, model)
    for line in matching.allocation_lines(result, 33.0):
        print(line)
    for group, table in sizing.items():
        for key, number in table.items():
            assert result.sizing[group][key] >= number, f"{group}.{key} shrank"
    assert result.after.worst >= 33.0
    assert result.new_areas["rf"] > result.areas["rf"]
    assert result.new_areas["tia"] > result.areas["tia"]
    assert result.sizing["csda_tail"] == sizing["csda_tail"]
    assert result.sizing["rl"] == sizing["rl"]

    # Resistor pieces keep their length over width, so Rf stays
    rf = result.sizing["rf"]
    ratio = rf["piece_l"] / rf["piece_w"]
    assert ratio == pytest.approx(sizing["rf"]["piece_l"] / sizing["rf"]["piece_w"], rel=0.02)

    # A target that the sizing meets already changes nothing
    same = matching.allocate("sg13g2", sizing, result.before.worst - 0.01, model)
    assert same.sizing == sizing


def test_allocation_refuses_a_target_out_of_reach():
    sizing = read_case_sizing("matching_sizing_sg13g2_hand.toml")
    model = synthetic_model("sg13g2", sizing)
    nominal = matching.predict(model).nominal
    print(f"nominal {nominal:.2f} dB; targets just above it and past the grids")
    with pytest.raises(matching.MatchingError, match="no mismatch"):
        matching.allocate("sg13g2", sizing, nominal + 0.01, model)
    with pytest.raises(matching.MatchingError, match="largest size"):
        matching.allocate("sg13g2", sizing, nominal - 0.01, model)


# Rounds of the allocation, on made-up models in place of the sensitivity runs
def rounds_case(monkeypatch, factors):
    """Return the start sizing, its model and the runs of a faked matching.model.

    FACTORS gives each round's multiplier on every common-mode sensitivity, so
    that a round can fall short of what the round before it predicted.
    """
    sizing = read_case_sizing("matching_sizing_sg13g2_hand.toml")
    runs = []

    def fake_model(kit_name, grown, folder, coefficients=None, block="twin_tia", base=None):
        number = int(os.path.basename(folder).split("_")[1])
        runs.append((number, copy.deepcopy(grown)))
        found = synthetic_model(kit_name, grown)
        found.terms = [dataclasses.replace(term, common=term.common * factors[number])
                       for term in found.terms]
        print(f"round {number}: predicted worst of 30 {matching.predict(found).worst:.2f} dB")
        return found

    monkeypatch.setattr(matching, "model", fake_model)
    return sizing, synthetic_model("sg13g2", sizing), runs


def test_first_round_that_reaches_the_target_ends_the_rounds(monkeypatch, tmp_path):
    sizing, start, runs = rounds_case(monkeypatch, {1: 1.0})
    result = matching.allocate("sg13g2", sizing, 33.0, start, str(tmp_path))
    print(f"rounds {result.rounds}, after {result.after.worst:.2f} dB, notes {result.notes}")
    assert [number for number, _ in runs] == [1]
    assert result.rounds == 1
    assert result.sizing == runs[0][1] != sizing
    assert result.after.worst >= 33.0
    assert result.notes == []


def test_round_that_cannot_reach_further_keeps_the_round_before(monkeypatch, tmp_path):
    sizing, start, runs = rounds_case(monkeypatch, {1: 3.0})
    result = matching.allocate("sg13g2", sizing, 33.0, start, str(tmp_path))
    print(f"rounds {result.rounds}, after {result.after.worst:.2f} dB, notes {result.notes}")
    assert [number for number, _ in runs] == [1]
    assert result.rounds == 1
    assert result.sizing == runs[0][1] != sizing
    assert result.after.worst < 33.0
    assert len(result.notes) == 1
    assert result.notes[0].startswith("round 2 stopped")
    assert "out of reach on the grids" in result.notes[0]
    assert result.before.worst == pytest.approx(matching.predict(start).worst)


def test_rounds_that_run_out_keep_the_last_simulated_sizing(monkeypatch, tmp_path):
    sizing, start, runs = rounds_case(monkeypatch, {1: 1.1, 2: 1.2, 3: 1.3})
    result = matching.allocate("sg13g2", sizing, 33.0, start, str(tmp_path), rounds=3)
    print(f"rounds {result.rounds}, after {result.after.worst:.2f} dB, notes {result.notes}")
    assert [number for number, _ in runs] == [1, 2, 3]
    assert result.rounds == 3
    assert result.sizing == runs[2][1]
    assert runs[0][1] != runs[1][1] != runs[2][1]
    assert result.after.worst < 33.0
    assert len(result.notes) == 1 and "rounds ran out after 3" in result.notes[0]


def test_failed_run_of_a_round_is_never_taken_for_a_stop(monkeypatch, tmp_path):
    sizing = read_case_sizing("matching_sizing_sg13g2_hand.toml")

    def broken_model(kit_name, grown, folder, coefficients=None, block="twin_tia", base=None):
        raise matching.MatchingError(f"the sensitivity run printed no dm_real_nominal ({folder})")

    monkeypatch.setattr(matching, "model", broken_model)
    print("round 1's sensitivity run fails")
    with pytest.raises(matching.MatchingError, match="round_1"):
        matching.allocate("sg13g2", sizing, 33.0, synthetic_model("sg13g2", sizing),
                          str(tmp_path))


# Matching files and kits
@pytest.mark.parametrize("name", ["matching_missing.toml", "matching_garbled.toml",
                                  "matching_zero.toml"])
def test_a_bad_matching_file_fails_with_one_line(name):
    with pytest.raises(matching.MatchingError) as error:
        matching.read_coefficients(case(name))
    print(f"{name}: {error.value}")
    assert "\n" not in str(error.value)


def test_committed_matching_files_read():
    for kit in kits.KITS:
        found = matching.load_coefficients(kit)
        print(f"{kit}: {found}")
        assert set(found) == {"n", "p", "r"}


def test_characterise_writes_the_committed_sky130_file(tmp_path):
    print(f"characterising sky130 in {tmp_path}")
    table = matching.characterise("sky130", str(tmp_path))
    for line in matching.characterise_lines(table):
        print(line)
    path = tmp_path / "matching_sky130.toml"
    matching.write_coefficients("sky130", table, str(path))
    with open(matching.coefficient_path("sky130")) as handle:
        assert path.read_text() == handle.read()
    assert (tmp_path / "pairs.sp").is_file()


def matching_file_without(tmp_path, section, added=""):
    """Write the committed SKY130 matching file less one section, with ADDED at its end."""
    with open(matching.coefficient_path("sky130")) as handle:
        text = handle.read()
    start = text.index(f"\n[{section}]\n")
    end = text.index("\n[", start + 1)
    path = tmp_path / "matching_sky130.toml"
    path.write_text(text[:start] + text[end:] + added)
    return path


@pytest.mark.parametrize("added", [
    pytest.param("", id="missing"),
    pytest.param('\n[pfet]\na_vt_mv_um = 0\n', id="zero"),
    pytest.param('\n[pfet]\na_vt_mv_um = "7.1"\n', id="text"),
    pytest.param('\n[pfet]\na_vt_mv_um = nan\n', id="nan"),
    pytest.param('\n[pfet]\npoints = []\n', id="no_coefficient"),
    pytest.param('\n[[pfet]]\na_vt_mv_um = 7.1\n', id="array"),
    pytest.param('\n[pfet]\na_vt_mv_um = = 7.1\n', id="syntax"),
])
def test_a_bad_pfet_section_stops_the_command(tmp_path, monkeypatch, capsys, added):
    path = matching_file_without(tmp_path, "pfet", added)
    with pytest.raises(matching.MatchingError) as error:
        matching.read_coefficients(str(path))
    print(f"{added.strip()!r}: {error.value}")
    assert "\n" not in str(error.value)
    assert "pfet" in str(error.value) or "garbled" in str(error.value)

    # Stop predict before any simulation, with one line and status 2
    monkeypatch.setattr(matching, "coefficient_path", lambda *args, **kwargs: str(path))
    status = matching.main(["predict", "--kit", "sky130", "--sizing",
                            case("matching_sizing_sky130_hand.toml"),
                            "--work", str(tmp_path / "work")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 2 and message.count("\n") == 1


def test_an_unknown_kit_fails(capsys):
    with pytest.raises(kits.KitError):
        matching.load_coefficients("nokit")
    assert matching.main(["predict", "--kit", "nokit"]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "nokit" in message and message.count("\n") == 1


# Prediction against signoff's 30 samples at tt, 27 C
def signoff_samples(name):
    with open(case(f"matching_signoff_{name}.csv")) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    values = [float(row["value"]) for row in rows if row["row"] == "cmrr_mismatch"]
    assert len(values) == 30
    return values


@pytest.mark.parametrize("name,kit", [("sky130_hand", "sky130"), ("sg13g2_hand", "sg13g2"),
                                      ("sg13g2_seed", "sg13g2"), ("sg13g2_corner_seed", "sg13g2")])
def test_prediction_within_30_percent_of_signoff(tmp_path, name, kit):
    values = signoff_samples(name)
    sizing = read_case_sizing(f"matching_sizing_{name}.toml")
    print(f"{name}: simulating the sensitivities in {tmp_path}")
    prediction = matching.predict(matching.model(kit, sizing, str(tmp_path)))
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    print(f"{name}: mean {prediction.mean:.2f} against {mean:.2f} dB,"
          f" sigma {prediction.sigma:.3f} against {sigma:.3f} dB")
    assert abs(prediction.mean / mean - 1) <= 0.30
    assert abs(prediction.sigma / sigma - 1) <= 0.30
