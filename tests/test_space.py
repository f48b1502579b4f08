"""Design variables, guard bands and start point"""

import math
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from wood import block as blocks
from wood.optimise import objective, space
from wood.optimise.result import UNSCORED, Evaluation
from wood.spice import deck

ROOT = blocks.root()
CASES = os.path.join(ROOT, "tests", "cases")
KITS = ["sky130", "sg13g2"]
PARTS = ["zt_tt_ff", "bw_tt_ff", "noise_tt_ff", "cmrr_tt_ff"]
LOW_SUPPLY = ["zt_low_supply", "bw_low_supply", "noise_low_supply", "cmrr_low_supply"]


def case_tree(folder, case):
    """Return a tree with the block's topology and a case file as its variables."""
    block = os.path.join(folder, "blocks", "twin_tia")
    os.makedirs(block)
    shutil.copy(os.path.join(ROOT, "blocks", "twin_tia", "topology.py"), block)
    shutil.copy(os.path.join(CASES, f"variables_{case}.toml"),
                os.path.join(block, "variables.toml"))
    shutil.copytree(os.path.join(ROOT, "signoff"), os.path.join(folder, "signoff"))
    return str(folder)


def copy_project(folder):
    """Copy the package, block, sign-off files and this test into a folder."""
    for name in ("wood", "blocks", "signoff", "specs"):
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name),
                        ignore=shutil.ignore_patterns("__pycache__"))
    os.makedirs(os.path.join(folder, "tests", "cases"))
    shutil.copy(os.path.join(ROOT, "pyproject.toml"), folder)
    shutil.copy(os.path.abspath(__file__), os.path.join(folder, "tests"))
    for name in os.listdir(CASES):
        if name.startswith("variables_"):
            shutil.copy(os.path.join(CASES, name), os.path.join(folder, "tests", "cases"))
    return str(folder)


def own_number(variable, sizing):
    """Return a sizing's number for a variable, worked out here rather than by space."""
    table = sizing[variable.group]
    if variable.key == "finger_wn":
        return table["wn"] / table["nf"]
    if variable.key == "finger_wp":
        return table["wp"] / table["nf"]
    return table[variable.key]


def limits_and_config(kit):
    return deck.limits("twin_tia", kit), deck.config("twin_tia", kit)


# Grid values
def test_a_range_ends_on_its_min_and_max(tmp_path):
    variables = space.load("twin_tia", "sky130", case_tree(tmp_path, "complete"))
    found = {variable.name: variable.values for variable in variables}
    print(f"{len(found)} variables of variables_complete.toml")
    fingers = (1.05, 1.3, 1.55, 1.8)
    expected = {
        "tia.finger_wn": fingers, "tia.finger_wp": fingers, "tia.ln": (0.15, 0.2),
        "tia.lp": (0.15, 0.2), "tia.nf": (1, 2, 3, 4),
        "csda_pair.finger_wn": fingers, "csda_pair.finger_wp": fingers,
        "csda_pair.ln": (0.15, 0.2), "csda_pair.lp": (0.15, 0.2), "csda_pair.nf": (2, 4),
        "csda_tail.finger_wn": fingers, "csda_tail.finger_wp": fingers,
        "csda_tail.ln": (0.15, 0.2), "csda_tail.lp": (0.15, 0.2), "csda_tail.nf": (1, 2, 3, 4),
        "rf.piece_w": (0.35, 2.85), "rf.piece_l": (1.0, 1.25, 1.5, 1.75, 2.0),
        "rf.pieces": (1, 2, 3),
        "rl.piece_w": (0.35, 2.85), "rl.piece_l": (1.0, 1.25, 1.5, 1.75, 2.0),
        "rl.pieces": (1, 2),
    }
    for name, values in expected.items():
        print(f"  {name}: {found.get(name)}")
        assert found.get(name) == values
    assert set(found) == set(expected)


@pytest.mark.parametrize("kit", KITS)
def test_every_committed_range_reaches_its_max(kit):
    with open(space.path("twin_tia"), "rb") as handle:
        table = tomllib.load(handle)[kit]
    variables = space.load("twin_tia", kit)
    print(f"{kit}: {len(variables)} variables")
    for variable in variables:
        entry = table[variable.group][variable.key]
        ends = ((entry["min"], entry["max"]) if "min" in entry
                else (entry["values"][0], entry["values"][-1]))
        print(f"  {variable.name}: {variable.values[0]} to {variable.values[-1]}")
        assert (variable.values[0], variable.values[-1]) == pytest.approx(ends, abs=1e-9)


@pytest.mark.parametrize("entry, message", [
    ({"min": 2.0, "max": 1.0, "grid": 0.25}, "has max 1.0 below min 2.0"),
    ({"min": 1.0, "max": 2.0, "grid": 0.0}, "grid = 0.0 is not a number above 0"),
    ({"min": 1.0, "max": 2.0, "grid": -0.25}, "grid = -0.25 is not a number above 0"),
    ({"min": 1.0, "max": 2.0, "grid": math.nan}, "grid = nan is not a number above 0"),
    ({"min": 1.0, "max": 2.0, "grid": math.inf}, "grid = inf is not a number above 0"),
    ({"min": math.nan, "max": 2.0, "grid": 0.25}, "min = nan is not a number above 0"),
    ({"min": 1.0, "max": 2.0, "grid": True}, "grid = True is not a number above 0"),
    ({"min": 1.0, "max": 2.1, "grid": 0.25}, "max 2.1 is not on the grid of 0.25 from 1.0"),
    ({"max": 2.0, "grid": 0.25}, "has no min"),
    ({"values": []}, "is not a list of values"),
    ({"values": [0.2, 0.15]}, "must rise with no value twice"),
    ({"values": [0.15, 0.0]}, "not a size above 0"),
])
def test_a_bad_entry_is_refused(entry, message):
    with pytest.raises(space.SpaceError) as caught:
        space.grid_values("sky130.rf.piece_l", entry)
    print(f"{entry}: {caught.value}")
    assert message in str(caught.value)


def test_a_range_one_grid_past_its_max_is_refused_and_one_on_it_is_kept():
    assert space.grid_values("x", {"min": 1.0, "max": 1.25, "grid": 0.25}) == (1.0, 1.25)
    with pytest.raises(space.SpaceError):
        space.grid_values("x", {"min": 1.25, "max": 1.0, "grid": 0.25})
    print("max one grid above min keeps both ends, one grid below is refused")


# Search space against the block
@pytest.mark.parametrize("kit", KITS)
def test_the_committed_space_holds_every_key_of_the_block(kit):
    variables = space.load("twin_tia", kit)
    needed = space.required(blocks.load_topology("twin_tia"))
    found = {}
    for variable in variables:
        found.setdefault(variable.group, set()).add(space.FINGER_KEYS.get(variable.key,
                                                                          variable.key))
    print(f"{kit}: {found}")
    assert found == needed


def test_the_block_needs_its_own_groups_and_keys():
    needed = space.required(blocks.load_topology("twin_tia"))
    print(needed)
    assert needed == {
        "tia": {"wn", "wp", "ln", "lp", "nf"}, "csda_pair": {"wn", "wp", "ln", "lp", "nf"},
        "csda_tail": {"wn", "wp", "ln", "lp", "nf"},
        "rf": {"piece_w", "piece_l", "pieces"}, "rl": {"piece_w", "piece_l", "pieces"},
    }


def test_the_committed_space_takes_separate_n_and_p_lengths():
    with open(os.path.join(CASES, "sizing_sky130_split_lengths.toml"), "rb") as handle:
        split = tomllib.load(handle)
    variables = space.load("twin_tia", "sky130")
    values = space.values_of(variables, space.indexes_of(variables, split))
    sizing = space.sizing_of(variables, values)
    found = {group: (sizing[group]["ln"], sizing[group]["lp"])
             for group in ("tia", "csda_pair", "csda_tail")}
    print(f"lengths of the split sizing on the grid: {found}")
    assert found == {"tia": (0.2, 0.15), "csda_pair": (0.3, 0.15), "csda_tail": (0.55, 0.45)}


@pytest.mark.parametrize("case, message", [
    ("no_group", "variables.toml of twin_tia has no [sky130.rl] variables"),
    ("no_length", "variables.toml of twin_tia has no sky130.tia.ln"),
    ("no_lp", "variables.toml of twin_tia has no sky130.csda_tail.lp"),
    ("one_length", "sky130.csda_pair.l is one length for both device types, give"
                   " sky130.csda_pair.ln and sky130.csda_pair.lp in its place"),
    ("no_finger", "variables.toml of twin_tia has no sky130.csda_tail.finger_wp (or wp)"),
    ("no_piece_width", "variables.toml of twin_tia has no sky130.rf.piece_w"),
    ("misspelt_group", "sky130.csda_tial is not a group of twin_tia"),
    ("foreign_key", "sky130.tia.pieces is not a key of tia in twin_tia"),
    ("width_twice", "sky130.tia.wn gives tia.wn again after finger_wn"),
    ("max_below_min", "sky130.rf.piece_l has max 1.0 below min 2.0"),
    ("grid_zero", "sky130.rf.piece_l.grid = 0.0 is not a number above 0"),
    ("grid_negative", "sky130.rf.piece_l.grid = -0.25 is not a number above 0"),
    ("grid_nan", "sky130.rf.piece_l.grid = nan is not a number above 0"),
])
def test_an_incomplete_or_bad_space_is_refused_in_one_line(tmp_path, case, message):
    base = case_tree(tmp_path, case)
    with pytest.raises(space.SpaceError) as caught:
        space.load("twin_tia", "sky130", base)
    print(f"{case}: {caught.value}")
    assert str(caught.value).startswith(message)
    assert "\n" not in str(caught.value)


def test_a_device_threshold_is_no_variable(tmp_path):
    block = tmp_path / "blocks" / "twin_tia"
    shutil.copytree(os.path.join(ROOT, "blocks", "twin_tia"), block)
    text = (block / "variables.toml").read_text()
    (block / "variables.toml").write_text(
        text.replace("[sky130.csda_tail]\n", '[sky130.csda_tail]\nvtp = "low"\n', 1))
    with pytest.raises(space.SpaceError) as caught:
        space.load("twin_tia", "sky130", str(tmp_path))
    print(caught.value)
    assert str(caught.value) == "sky130.csda_tail.vtp is not a sizing key"


def test_a_kit_with_no_variables_is_refused(tmp_path):
    base = case_tree(tmp_path, "complete")
    with pytest.raises(space.SpaceError) as caught:
        space.load("twin_tia", "sg13g2", base)
    print(caught.value)
    assert "has no [sg13g2.*] variables" in str(caught.value)


# Guard bands
@pytest.mark.parametrize("kit", KITS)
def test_every_scored_row_has_a_band_and_keeps_its_limit(kit):
    limits, config = limits_and_config(kit)
    guards = space.guards("twin_tia")
    rows = objective.rows_of(limits, config, guards)
    locked = {entry["name"]: entry for entry in limits["spec"] + config.get("spec", [])}
    for row in rows:
        print(f"  {row.name}: {row.sense} {row.limit}, band {row.guard}")
        if row.name in locked:
            assert row.limit == locked[row.name][row.sense]
    bands = {row.name: row.guard for row in rows}
    for part in PARTS:
        if part in locked:
            assert bands[part] == guards[part.removesuffix("_tt_ff")] > 0
    for part in LOW_SUPPLY:
        if part in locked:
            assert bands[part] == guards[part.removesuffix("_low_supply")] > 0
    assert bands["gm_rf_l"] == bands["gm_rf_d"] == guards["gm_rf"]
    assert bands["sense"] == guards["sense"]


def test_the_sky130_parts_take_the_band_of_their_row():
    limits, config = limits_and_config("sky130")
    names = [entry["name"] for entry in limits["spec"]]
    print(f"sky130 rows: {names}")
    assert set(PARTS) <= set(names)
    guards = {"zt": 1.0, "bw": 20.0, "noise": 10.0, "cmrr": 1.5, "cmrr_mismatch": 1.0,
              "cmrr_mismatch_corners": 1.0, "pm": 2.0, "area": 100.0, "gm_rf": 0.0,
              "sense": 0.0}
    bands = {row.name: row.guard for row in objective.rows_of(limits, config, guards)}
    assert [bands[part] for part in PARTS] == [1.0, 20.0, 10.0, 1.5]


def test_a_part_with_a_band_of_its_own_keeps_it(tmp_path):
    base = case_tree(tmp_path, "guard_tt_ff")
    limits, config = limits_and_config("sky130")
    bands = {row.name: row.guard
             for row in objective.rows_of(limits, config, space.guards("twin_tia", base))}
    print(f"zt {bands['zt']}, zt_tt_ff {bands['zt_tt_ff']}")
    assert (bands["zt"], bands["zt_tt_ff"]) == (1.0, 2.5)


@pytest.mark.parametrize("case, message", [
    ("guard_misspelt", "row noise has no guard band in [guard] of variables.toml"),
    ("guard_no_sense", "row sense has no guard band in [guard] of variables.toml"),
    ("guard_no_zt", "row zt has no guard band in [guard] of variables.toml"),
])
@pytest.mark.parametrize("kit", KITS)
def test_a_row_with_no_band_is_refused_by_name(tmp_path, case, message, kit):
    base = case_tree(tmp_path, case)
    limits, config = limits_and_config(kit)
    with pytest.raises(space.SpaceError) as caught:
        objective.rows_of(limits, config, space.guards("twin_tia", base))
    print(f"{kit} {case}: {caught.value}")
    assert str(caught.value) == message


def test_a_bare_part_with_no_whole_row_band_is_refused():
    with pytest.raises(space.SpaceError) as caught:
        space.band({"bw": 20.0, "bw_tt_ff": 10.0}, "zt_tt_ff")
    print(caught.value)
    assert str(caught.value) == ("row zt_tt_ff has no guard band, nor has zt,"
                                 " in [guard] of variables.toml")
    assert space.band({"bw": 20.0, "bw_tt_ff": 10.0}, "bw_tt_ff") == 10.0
    assert space.band({"bw": 20.0, "bw_tt_ff": 10.0}, "bw") == 20.0


def test_a_low_supply_part_takes_its_row_band_or_its_own():
    assert space.band({"bw": 20.0}, "bw_low_supply") == 20.0
    assert space.band({"bw": 20.0, "bw_low_supply": 5.0}, "bw_low_supply") == 5.0
    with pytest.raises(space.SpaceError) as caught:
        space.band({"bw": 20.0}, "zt_low_supply")
    print(caught.value)
    assert str(caught.value) == ("row zt_low_supply has no guard band, nor has zt,"
                                 " in [guard] of variables.toml")


@pytest.mark.parametrize("case, message", [
    ("guard_negative", "guard.bw = -20.0 is not a band of 0 or more"),
    ("guard_nan", "guard.cmrr = nan is not a band of 0 or more"),
])
def test_a_negative_or_nan_band_is_refused(tmp_path, case, message):
    base = case_tree(tmp_path, case)
    with pytest.raises(space.SpaceError) as caught:
        space.guards("twin_tia", base)
    print(f"{case}: {caught.value}")
    assert str(caught.value) == message


def test_the_objective_refuses_a_bare_row_before_it_simulates(tmp_path):
    base = case_tree(tmp_path / "tree", "guard_misspelt")
    with pytest.raises(space.SpaceError) as caught:
        objective.Objective("sky130", "twin_tia", 1, tmp_path / "runs", base)
    print(caught.value)
    assert "row noise has no guard band" in str(caught.value)
    assert not (tmp_path / "runs").exists()


# Start point
@pytest.mark.parametrize("kit", KITS)
def test_the_first_trial_is_the_seed_on_the_grid(kit):
    path = os.path.join(ROOT, "blocks", "twin_tia", f"seed_{kit}.toml")
    with open(path, "rb") as handle:
        seed = tomllib.load(handle)
    variables = space.load("twin_tia", kit)
    values = space.values_of(variables, space.indexes_of(variables, seed))
    print(f"{kit}: seed of {os.path.relpath(path, ROOT)}")
    for variable in variables:
        number = own_number(variable, seed)
        nearest = min(variable.values, key=lambda value: (abs(value - number), value))
        print(f"  {variable.name}: seed {number:.6g}, first trial {values[variable.name]}")
        assert values[variable.name] == nearest
        assert space.given(variable, seed) == pytest.approx(number, rel=1e-12)


def test_a_finger_width_is_the_total_over_the_fingers():
    variable = space.Variable("csda_pair", "finger_wn", (1.0, 1.25, 1.5, 2.5, 5.0))
    sizing = {"csda_pair": {"wn": 5.0, "wp": 7.5, "ln": 0.15, "lp": 0.15, "nf": 4}}
    print(f"wn 5.0 over 4 fingers gives {space.given(variable, sizing)}")
    assert space.given(variable, sizing) == 1.25
    assert space.indexes_of([variable], sizing) == [1]


# Ties and nearest values
@pytest.mark.parametrize("number, expected", [
    (1.125, 0), (1.375, 1), (1.1, 0), (1.15, 1), (1.4, 2), (1.35, 1), (0.5, 0), (9.0, 2),
])
def test_nearest_takes_the_lower_value_on_an_exact_tie(number, expected):
    variable = space.Variable("tia", "ln", (1.0, 1.25, 1.5))
    found = variable.nearest(number)
    print(f"{number} -> index {found} ({variable.values[found]})")
    assert found == expected


def test_a_start_exactly_between_two_finger_widths_takes_the_lower():
    variable = space.Variable("tia", "finger_wp", (1.0, 1.25, 1.5))
    sizing = {"tia": {"wn": 2.0, "wp": 2.25, "ln": 0.15, "lp": 0.15, "nf": 2}}
    found = space.indexes_of([variable], sizing)
    print(f"wp 2.25 over 2 fingers is 1.125, index {found}")
    assert found == [0]


@pytest.mark.parametrize("sizing, message", [
    ({"tia": {"wp": 2.25, "lp": 0.15}}, "the sizing has no tia.nf"),
    ({"tia": {"nf": 2, "lp": 0.15}}, "the sizing has no tia.wp"),
    ({"tia": {"wp": 2.25, "nf": 0}}, "the sizing has tia.nf = 0"),
    ({"tia": {"wp": 2.25, "nf": 1.5}}, "the sizing has tia.nf = 1.5"),
    ({"rf": {"piece_l": 2.0}}, "the sizing has no [tia] group"),
])
def test_a_start_without_the_variable_is_refused(sizing, message):
    variable = space.Variable("tia", "finger_wp", (1.0, 1.25, 1.5))
    with pytest.raises(space.SpaceError) as caught:
        space.given(variable, sizing)
    print(f"{sizing}: {caught.value}")
    assert str(caught.value).startswith(message)


def test_a_start_without_a_plain_key_is_refused():
    with pytest.raises(space.SpaceError) as caught:
        space.given(space.Variable("tia", "lp", (0.15,)),
                    {"tia": {"wp": 1.0, "ln": 0.15, "nf": 1}})
    print(caught.value)
    assert str(caught.value) == "the sizing has no tia.lp"


# Unscored constraints
def test_an_unscored_constraint_counts_as_unscored_in_either_order():
    evaluation = Evaluation({}, {}, 1500.0, {"zt": None, "bw": 0.5, "noise": -0.25,
                                             "cmrr": math.nan})
    print(f"margins {evaluation.margins(['zt', 'bw', 'noise', 'cmrr'])},"
          f" violation {evaluation.violation}")
    assert evaluation.margins(["zt", "bw", "noise", "cmrr"]) == [UNSCORED, 0.5, -0.25,
                                                                 UNSCORED]
    assert evaluation.margins(["noise", "zt"]) == [-0.25, UNSCORED]
    assert evaluation.violation == pytest.approx(0.25 - 2 * UNSCORED)
    assert not evaluation.feasible


def test_one_unscored_constraint_outweighs_every_scored_shortfall():
    unscored = Evaluation({}, {}, 1500.0, {"zt": None, "bw": 0.5})
    short = Evaluation({}, {}, 1500.0, {"zt": -5.0, "bw": -5.0})
    print(f"unscored {unscored.violation}, scored but short {short.violation}")
    assert unscored.violation > short.violation
    assert not unscored.feasible


# Refusals of the size command
@pytest.mark.parametrize("case, message", [
    ("no_group", "wood: variables.toml of twin_tia has no [sky130.rl] variables"),
    ("guard_misspelt", "wood: row noise has no guard band in [guard] of variables.toml"),
])
def test_size_stops_with_one_line_and_writes_no_sizing(tmp_path, case, message):
    tree = copy_project(tmp_path / "tree")
    shutil.copy(os.path.join(CASES, f"variables_{case}.toml"),
                os.path.join(tree, "blocks", "twin_tia", "variables.toml"))
    output = tmp_path / "out"
    done = subprocess.run(
        [sys.executable, "-m", "wood", "size", "--kit", "sky130", "--trials", "2",
         "--jobs", "1", "--output", str(output)],
        cwd=tree, capture_output=True, text=True)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 2
    assert done.stderr.strip().splitlines() == [message]
    assert not (output / "best_sizing.toml").exists()
    assert not (output / "trials.jsonl").exists()


# Mutations that these tests must catch
THIS = "tests/test_space.py"
# Deliberate test bugs under tests/faults, each with the tests that must catch it
MUTATIONS = {
    "top_value": ["test_a_range_ends_on_its_min_and_max",
                  "test_every_committed_range_reaches_its_max"],
    "total_width": ["test_the_first_trial_is_the_seed_on_the_grid",
                    "test_a_finger_width_is_the_total_over_the_fingers"],
    "tie": ["test_nearest_takes_the_lower_value_on_an_exact_tie",
            "test_a_start_exactly_between_two_finger_widths_takes_the_lower"],
    "unscored": ["test_an_unscored_constraint_counts_as_unscored_in_either_order",
                 "test_one_unscored_constraint_outweighs_every_scored_shortfall"],
}


def run_tests(tree, names):
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", THIS,
         "-k", " or ".join(names)],
        cwd=tree, capture_output=True, text=True)
    return done.returncode, done.stdout.strip().splitlines()[-1]


def test_the_mutation_tests_pass_on_a_clean_copy(tmp_path):
    tree = copy_project(tmp_path)
    names = [name for tests in MUTATIONS.values() for name in tests]
    status, last = run_tests(tree, names)
    print(f"clean copy: {last}")
    assert status == 0


@pytest.mark.parametrize("mutation", list(MUTATIONS))
def test_each_mutation_fails_its_tests(tmp_path, mutation):
    names = MUTATIONS[mutation]
    tree = copy_project(tmp_path)
    patch = os.path.join(ROOT, "tests", "faults", f"mutation_{mutation}.patch")
    done = subprocess.run(["patch", "-p1", "--forward", "-d", tree, "-i", patch],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # Run each test on its own, so that every one of them is shown to fail
    for name in names:
        status, last = run_tests(tree, [name])
        print(f"{mutation}: {os.path.basename(patch)}, {name}: {last}")
        assert status == 1 and "failed" in last
