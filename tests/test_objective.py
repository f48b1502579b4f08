"""Sizing objective: rows, points, margins, and one batch scored on the twin TIA"""

import math
import os
import tomllib

import pytest

from wood import block as blocks
from wood import characterise, size
from wood.benches import rstring
from wood.optimise import objective, space
from wood.optimise.result import Evaluation
from wood.spice import deck, netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KITS = ("sky130", "sg13g2")


def locked(kit):
    with open(os.path.join(ROOT, "signoff", f"twin_tia_{kit}.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    with open(os.path.join(ROOT, "signoff", f"twin_tia_{kit}.toml"), "rb") as handle:
        config = tomllib.load(handle)
    return limits, config


def expected_points(row, corners):
    """Count a row's points from the locked file, independently of the objective."""
    names = row.get("corners") or (["tt"] if row.get("samples") else list(corners))
    found = set()
    for name in names:
        for temp in row.get("at", {}).get("temp") or [corners[name]["temp"]]:
            for vdd in row.get("at", {}).get("vdd") or [corners[name]["vdd"]]:
                for sample in range(1, row.get("samples", 0) + 1) or [None]:
                    found.add((name, float(temp), float(vdd), sample))
    return found


@pytest.fixture(scope="module", params=KITS)
def target(request, tmp_path_factory):
    return objective.build(request.param, "twin_tia", 1,
                           str(tmp_path_factory.mktemp(f"objective_{request.param}")))


# Rows and points against the locked files
def test_every_binding_row_is_a_constraint(target):
    limits, config = locked(target.kit)
    binding = {row["name"] for row in limits["spec"] + config.get("spec", [])
               if not row.get("stretch")}
    scored = set(target.constraint_names)
    print(f"{target.kit}: constraints {sorted(scored)}")
    assert binding - scored == {"area_model"}
    assert scored - binding == {"gm_rf_l", "gm_rf_d", "sense"}
    assert not any(row["name"] in scored for row in limits["spec"] if row.get("stretch"))


def test_every_row_is_scored_at_each_locked_point(target):
    limits, config = locked(target.kit)
    corners = {corner["name"]: corner for corner in limits["corner"] + config.get("corner", [])}
    rows = {row.name: row for row in target.rows}
    for entry in limits["spec"] + config.get("spec", []):
        if entry["name"] not in rows or entry["figure"].endswith("area_um2"):
            continue
        expected = expected_points(entry, corners)
        scored = {(point.corner, point.temp, point.vdd, point.sample)
                  for point in rows[entry["name"]].points}
        print(f"{target.kit} {entry['name']}: {len(scored)} points")
        assert scored == expected, (
            f"the objective leaves out locked points of {entry['name']}:"
            f" {sorted(expected - scored, key=str)[:4]}")


def test_the_slow_corners_are_scored(target):
    processes = {point.process for point in target.points}
    print(f"{target.kit}: processes {sorted(processes)}")
    assert {"tt", "ss", "ff"} <= processes, "the objective leaves out the ss corners"
    limits, config = locked(target.kit)
    zt = next(row for row in target.rows if row.name == "zt")
    assert len(zt.points) == 5 * len(limits["corner"] + config.get("corner", []))


def part_rows(target, suffix):
    """Return the SKY130 rows X + suffix of zt, bw, noise and cmrr, or None on SG13G2."""
    rows = [row for row in target.rows if row.name.endswith(suffix)]
    if target.kit != "sky130":
        assert not rows
        return None
    assert {row.name for row in rows} == {name + suffix for name in ("zt", "bw", "noise", "cmrr")}
    return rows


def test_the_resistor_corner_rows_run_at_tt_over_the_supply_range(target):
    rows = part_rows(target, "_tt_rcorners")
    if rows is None:
        return
    for row in rows:
        assert {point.corner for point in row.points} == {"tt_rhigh", "tt_rlow"}
        assert {point.vdd for point in row.points} == {1.62, 1.8, 1.98}
        assert {(point.res, point.cap) for point in row.points} == {("high", "high"),
                                                                    ("low", "low")}
        assert len(row.points) == 30
    # Each corner's header takes its own resistor corner and the point's supply
    for corner, own, other in (("tt_rhigh", "res_high__cap_high", "res_low"),
                               ("tt_rlow", "res_low__cap_low", "res_high")):
        point = next(point for point in rows[0].points
                     if point.corner == corner and point.vdd == 1.98)
        header = target.header(point)
        print(f"{point.name}: {[line for line in header.splitlines() if 'res' in line]}")
        assert ".param vdd=1.98" in header.splitlines()
        assert own in header and other not in header


def test_a_configuration_corner_with_a_locked_name_is_refused():
    limits = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}]}
    config = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27,
                          "res": "high", "cap": "high"}]}
    with pytest.raises(objective.ObjectiveError) as caught:
        objective.corner_table(limits, config)
    print(caught.value)
    assert "name of a locked corner" in str(caught.value)


def test_a_row_at_an_unknown_corner_is_refused():
    row = {"name": "zt_tt_rcorners", "figure": "ac.zt_dbohm", "corners": ["nocorner"]}
    corners = {"tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}}
    with pytest.raises(objective.ObjectiveError) as caught:
        objective.row_points(row, corners)
    print(caught.value)
    assert "nocorner" in str(caught.value)


def test_the_low_supply_rows_run_at_their_own_supply(target):
    rows = part_rows(target, "_low_supply")
    if rows is None:
        return
    for row in rows:
        assert {point.vdd for point in row.points} == {1.62}
        assert {point.corner for point in row.points} == {"tt", "ff_rhigh", "ff_rlow"}
        assert len(row.points) == 15
    point = next(point for point in rows[0].points if point.corner == "tt")
    header = target.header(point)
    print(f"{point.name}: {[line for line in header.splitlines() if 'vdd' in line]}")
    assert point.name.endswith("/1.62V")
    assert ".param vdd=1.62" in header.splitlines()
    locked = next(point for point in target.points
                  if point.bench == "ac" and point.corner == "tt" and not point.moved)
    assert f".param vdd={locked.vdd:g}" in target.header(locked).splitlines()
    assert locked.vdd == 1.8


@pytest.mark.parametrize("supplies", [[], ["1.62"], [0.0], [float("nan")], [-1.62]])
def test_a_garbled_supply_of_a_row_is_refused(supplies):
    row = {"name": "zt_low_supply", "figure": "ac.zt_dbohm", "corners": ["tt"],
           "at": {"temp": [27], "vdd": supplies}}
    corners = {"tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}}
    with pytest.raises(objective.ObjectiveError) as caught:
        objective.row_points(row, corners)
    print(caught.value)
    assert "at.vdd" in str(caught.value)


def test_a_single_supply_of_a_row_is_one_point():
    row = {"name": "zt", "figure": "ac.zt_dbohm", "corners": ["tt"],
           "at": {"temp": [27], "vdd": 1.62}}
    corners = {"tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}}
    points = objective.row_points(row, corners)
    assert [(point.vdd, point.name) for point in points] == [(1.62, "ac/tt/27C/1.62V")]


def test_structural_rows_sit_at_every_corner_and_temperature(target):
    zt = next(row for row in target.rows if row.name == "zt")
    plain = {(point.corner, point.temp) for point in zt.points}
    for name in ("gm_rf_l", "gm_rf_d", "sense"):
        row = next(row for row in target.rows if row.name == name)
        assert {(point.corner, point.temp) for point in row.points} == plain
        assert all(point.sample is None for point in row.points)
    limit = next(row for row in target.rows if row.name == "gm_rf_l").limit
    assert limit == 3.0


def test_mismatch_points_total(target):
    samples = [point for point in target.points if point.sample is not None]
    print(f"{target.kit}: {len(target.points)} points, {len(samples)} of them samples")
    # 150 tt samples of cmrr_mismatch and 30 at each of the four other corners for the
    # project row cmrr_mismatch_corners, whose tt, 27 C samples are cmrr_mismatch's own
    assert len(samples) == 270


# Scoring a trial from given figures
def scored(target, change=None):
    """Score a trial whose figures all clear their rows, with one figure changed."""
    good = {"zt_dbohm": 70.0, "bw_mhz": 500.0, "idd_ma": 1.0, "zt_sense_ohm": 3000.0,
            "in_rms_na": 100.0, "cmrr_db": 40.0, "pm_deg": 60.0, "gm_rf_l": 5.0,
            "gm_rf_d": 5.0}
    figures = {point.name: dict(good) for point in target.points}
    if change:
        point, name, value = change
        if value is objective:
            del figures[point][name]
        else:
            figures[point][name] = value
    evaluation = Evaluation({}, {}, 1500.0, {name: None for name in target.constraint_names},
                            figures=figures)
    target.score(evaluation)
    return evaluation


def test_a_trial_clear_of_every_row_is_feasible(target):
    evaluation = scored(target)
    print(evaluation.constraints)
    assert evaluation.feasible


@pytest.mark.parametrize("name, bad, good, where", [
    ("zt_dbohm", 60.999, 61.0, "ss_rlow/-40C"), ("bw_mhz", 469.999, 470.0, "ss_rlow/-40C"),
    ("in_rms_na", 240.001, 240.0, "ss_rlow/-40C"), ("cmrr_db", 30.999, 31.0, "ss_rlow/-40C"),
    ("cmrr_db", 31.499, 31.5, "tt/85C/sample30"), ("cmrr_db", 32.499, 32.5, "ff_rlow/85C/sample30"),
    ("pm_deg", 51.999, 52.0, "ss_rlow/-40C"),
    ("gm_rf_l", 2.999, 3.0, "ff_rhigh/0C"), ("gm_rf_d", 2.999, 3.0, "tt/50C"),
    ("zt_sense_ohm", 0.0, 0.002, "ss_rhigh/27C"),
])
def test_a_figure_just_past_its_guard_band_fails(target, name, bad, good, where):
    bench = {"in_rms_na": "noise", "cmrr_db": "cmrr", "pm_deg": "loop",
             "gm_rf_l": "gmrf", "gm_rf_d": "gmrf"}.get(name, "ac")
    point = f"{bench}/{where}"
    failing = scored(target, (point, name, bad))
    passing = scored(target, (point, name, good))
    low = [row for row, margin in failing.constraints.items() if margin < 0]
    print(f"{name} = {bad} fails {low}; {good} passes")
    assert not failing.feasible and low
    assert all(failing.worst[row]["point"] == point for row in low)
    assert passing.feasible


def test_a_missing_figure_makes_the_trial_infeasible_and_names_the_point(target):
    point = "cmrr/tt/85C/sample30"
    evaluation = scored(target, (point, "cmrr_db", objective))
    print(evaluation.problems)
    assert not evaluation.feasible
    assert evaluation.constraints["cmrr_mismatch"] is None
    assert any(point in problem for problem in evaluation.problems)


def test_an_area_past_the_row_fails(target):
    evaluation = Evaluation({}, {}, 3900.001, {name: None for name in target.constraint_names},
                            figures=scored(target).figures)
    target.score(evaluation)
    assert evaluation.constraints["area"] < 0
    evaluation.area = 3899.999
    target.score(evaluation)
    assert evaluation.constraints["area"] > 0


# One batch of two trials on the twin TIA, every point simulated
@pytest.fixture(scope="module")
def batch_sky130(tmp_path_factory):
    target = objective.build("sky130", "twin_tia", size.usable_cores(),
                             str(tmp_path_factory.mktemp("batch_sky130")))
    start = blocks.load_sizing("twin_tia", "sky130")
    first = space.values_of(target.variables, space.indexes_of(target.variables, start))
    second = dict(first, **{"rf.pieces": 3, "tia.nf": 6})
    print(f"scoring two trials at {len(target.points)} points, screening off")
    return target, target.evaluate([first, second], screen=False)


def test_batch_scores_every_point_of_both_trials(batch_sky130):
    target, evaluations = batch_sky130
    for evaluation in evaluations:
        print(f"area {evaluation.area:.1f} um2, problems {evaluation.problems[:3]}")
        assert not evaluation.problems
        assert set(evaluation.figures) == {point.name for point in target.points}
        assert all(margin is not None for margin in evaluation.constraints.values())
    assert evaluations[0].area != evaluations[1].area


def test_gm_rf_against_a_second_simulation(batch_sky130, tmp_path):
    """gm from the device bench at the printed trip point, Rf from the string's DC run."""
    target, evaluations = batch_sky130
    figures = evaluations[0].figures["gmrf/tt/27C"]
    sizing = evaluations[0].sizing
    corner = deck.corners("twin_tia", "sky130")["tt"]
    trip = figures["trip_l_v"]
    tia = sizing["tia"]
    gm = 0.0
    for kind, width in (("n", tia["wn"]), ("p", tia["wp"])):
        bias = (trip, trip) if kind == "n" else (corner["vdd"] - trip, corner["vdd"] - trip)
        rows = characterise.device("sky130", corner, 27, kind, width, tia["l" + kind], tia["nf"],
                                   [bias], str(tmp_path / kind))
        gm += rows[0]["gm"] * width
    cell = netlist.write("twin_tia", "sky130", sizing=sizing, source="the trial")
    ohms = rstring.resistance(cell, "twin_tia", "tial", "inl", deck.header("sky130", corner),
                              str(tmp_path / "rstring"))
    print(f"gm {figures['gm_l_s'] * 1e3:.4f} mS against {gm * 1e3:.4f} mS,"
          f" Rf {figures['rf_ohm']:.1f} against {ohms:.1f} Ohm,"
          f" gm.Rf {figures['gm_rf_l']:.3f} against {gm * ohms:.3f}")
    assert figures["rf_ohm"] == pytest.approx(ohms, rel=1e-3, abs=0)
    # The op point's gm is the model's intrinsic one, ahead of its source and drain
    # series resistance, and reads 2.5 % above the device bench's AC gm here
    assert figures["gm_l_s"] == pytest.approx(gm, rel=0.05, abs=0)
    assert figures["gm_l_s"] > gm
    assert figures["gm_rf_l"] == pytest.approx(gm * ohms, rel=0.05, abs=0)


def test_sense_figure_is_the_projected_transimpedance(batch_sky130):
    target, evaluations = batch_sky130
    for point in ("ac/tt/27C", "ac/ss_rlow/-40C"):
        figures = evaluations[0].figures[point]
        print(f"{point}: zt {figures['zt_dbohm']} dBOhm, sense {figures['zt_sense_ohm']} Ohm")
        assert 20 * math.log10(figures["zt_sense_ohm"]) == pytest.approx(
            figures["zt_dbohm"], abs=1e-3)


# Second simulation: the objective against signoff's own schematic run
FIXTURES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fixtures")


def signoff_values(path):
    """Read signoff's values.csv as {(row, corner, temp, sample): value}.

    Rows judged at the corner's own temperature alone (idd, eye) are left out.
    """
    found = {}
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    for line in lines[1:]:
        row, where, value, _, netlist_kind = line.split(",")
        words = where.split()
        if len(words) < 2:
            continue
        corner, temp = words[0], float(words[1].split("=")[1])
        sample = int(words[3]) if len(words) > 3 else None
        assert netlist_kind == "schematic"
        found[(row, corner, temp, sample)] = float(value)
    return found


def test_every_figure_equals_signoffs_schematic_run_on_sg13g2(tmp_path):
    """The hand point scored by the batch runner gives signoff's figure at every point."""
    target = objective.build("sg13g2", "twin_tia", size.usable_cores(), str(tmp_path))
    start = blocks.load_sizing("twin_tia", "sg13g2")
    values = space.values_of(target.variables, space.indexes_of(target.variables, start))
    assert space.sizing_of(target.variables, values) == start
    evaluation = target.evaluate([values])[0]
    expected = signoff_values(os.path.join(FIXTURES, "signoff_values_sg13g2.csv"))
    rows = {row.name: row for row in target.rows}
    compared = 0
    for (name, corner, temp, sample), value in sorted(expected.items(), key=str):
        if name not in rows:
            continue
        row = rows[name]
        point = next(point for point in row.points if (point.corner, point.temp, point.sample)
                     == (corner, temp, sample))
        found = evaluation.figures[point.name][row.figure]
        slack = 0.006 if row.figure == "pm_deg" else abs(value) * 1e-5
        assert found == pytest.approx(value, abs=slack), f"{name} at {point.name}"
        compared += 1
    print(f"{compared} figures equal signoff's within its printed digits;"
          f" worst cmrr_mismatch {evaluation.worst['cmrr_mismatch']}")
    assert compared == 275


def test_cmrr_samples_equal_signoffs_sim_on_sky130(tmp_path):
    """The tt samples the objective runs, 30 to a process, give signoff sim's figures."""
    target = objective.build("sky130", "twin_tia", min(size.usable_cores(), 4),
                             str(tmp_path / "objective"))
    with open(os.path.join(ROOT, "tests", "cases", "batch_sky130_grid_sizing.toml"),
              "rb") as handle:
        sizing = tomllib.load(handle)
    expected = {}
    with open(os.path.join(FIXTURES, "signoff_cmrr_samples_sky130.csv")) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            row, where, value, unit, kind = line.strip().split(",")
            if row == "cmrr_mismatch":
                assert (unit, kind) == ("dB", "schematic")
                corner, temp, _, sample = where.split()
                expected[f"cmrr/{corner}/{float(temp.split('=')[1]):g}C/sample{sample}"] = (
                    float(value))
    assert len(expected) == 150

    # Run every sample of the trial as a batch does
    evaluation = Evaluation({}, sizing, 1500.0, {}, figures={})
    os.makedirs(tmp_path / "batch")
    target.run_samples(str(tmp_path / "batch"), [evaluation], [0])
    found = {name: figures["cmrr_db"] for name, figures in evaluation.figures.items()}
    assert not evaluation.problems
    assert len(found) == 270 and set(expected) <= set(found)
    worst = min(expected, key=lambda name: found[name])
    print(f"150 tt samples: worst {found[worst]} dB at {worst}, signoff {expected[worst]} dB")
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=abs(value) * 1e-5), name
