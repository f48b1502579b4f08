"""Bench guards: no figure that was not measured"""

import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from wood import kits
from wood.optimise import objective
from wood.optimise.result import Evaluation
from wood.spice import deck, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = os.path.join(ROOT, "blocks", "twin_tia", "benches")
KITS = ("sky130", "sg13g2")

FIGURES = {"ac": ("idd_ma", "zt_dbohm", "bw_mhz"), "noise": ("in_rms_na",),
           "cmrr": ("cmrr_db",)}

# Output node misspelt in a copy of each deck, and the figures that must go
MISSPELT = {
    "ac": ("ac", [("v(out)", "v(nowhere)")], ("zt_dbohm", "bw_mhz")),
    "noise": ("noise", [("noise v(out)", "noise v(nowhere)")], ("in_rms_na",)),
    "cmrr": ("cmrr", [("v(out)", "v(nowhere)")], ("cmrr_db",)),
}

# The deck's supply moved off the cell, which a second source feeds
SUPPLY_OFF = [("vdd vdd 0 {vdd}", "vdd vdd_off 0 {vdd}\nvcell vdd 0 {vdd}")]

# signoff's reading of a figure line, "name = value"
PRINTED = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S*)", re.M)


def swap(text, swaps, where):
    for old, new in swaps:
        assert old in text, f"{old!r} is not in {where}"
        text = text.replace(old, new)
    return text


def run_bench(kit, bench, folder, planted=(), fixture=(), cell=None):
    """Run a copy of a committed deck at tt on the kit's schematic, or on CELL.

    PLANTED swaps text in the deck and FIXTURE in its fixture. Return what ngspice printed.
    """
    folder = str(folder)
    os.makedirs(folder, exist_ok=True)

    # Copy the deck and its fixture with the planted faults
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = swap(body, planted, f"{bench}.sp")
    with open(os.path.join(BENCHES, "fixture.inc")) as handle:
        fixture_text = swap(handle.read(), fixture, "fixture.inc")
    with open(os.path.join(folder, "fixture.inc"), "w") as handle:
        handle.write(fixture_text)
    body = deck.INCLUDE.sub(
        lambda match: f'.include "{os.path.join(folder, match.group(1))}"', body)

    # Put the models, the cell and the deck together
    cell_path = cell or os.path.join(ROOT, "blocks", "twin_tia", f"twin_tia_{kit}.spice")
    with open(cell_path) as handle:
        cell_text = handle.read()
    corner = deck.corners("twin_tia", kit)["tt"]
    with open(os.path.join(folder, "bench.sp"), "w") as handle:
        handle.write("\n".join([title, deck.header(kit, corner), cell_text, body]))

    # Run it on one thread, stdout and stderr in order
    ngspice.spiceinit(folder, kits.load(kit).spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    print(f"running the {bench} deck on {os.path.basename(cell_path)} at tt in {folder}")
    done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "bench.sp"], cwd=folder,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    with open(os.path.join(folder, "bench.log"), "w") as handle:
        handle.write(done.stdout)
    assert done.returncode == 0, f"ngspice exited {done.returncode}, see {folder}/bench.log"
    return done.stdout


def printed(text):
    found = {}
    for name, value in PRINTED.findall(text):
        found.setdefault(name, []).append(value)
    return found


def assert_refused(text, names):
    found = printed(text)
    for name in names:
        print(f"{name}: printed {found.get(name, [])}")
        assert name not in found, f"{name} was printed although it was not measured"
        assert f"{name} not printed:" in text, f"the deck gave no reason for leaving out {name}"


def assert_printed(text, names):
    found = printed(text)
    for name in names:
        print(f"{name} = {found.get(name)}")
        assert len(found.get(name, [])) == 1, f"{name} printed {len(found.get(name, []))} times"
        assert math.isfinite(float(found[name][0]))
        assert f"{name} not printed" not in text


# Unbroken decks
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_unbroken_deck_prints_every_figure(kit, bench, tmp_path):
    text = run_bench(kit, bench, tmp_path)
    assert_printed(text, FIGURES[bench])
    assert not ngspice.FAILED.search(text)
    assert "checkvalid" not in text, "a test in the deck ran on a vector that is missing"


# Planted faults
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("case", sorted(MISSPELT))
def test_misspelt_output_node_prints_no_figure(kit, case, tmp_path):
    bench, planted, refused = MISSPELT[case]
    text = run_bench(kit, bench, tmp_path, planted=planted)
    assert_refused(text, refused)
    assert_printed(text, [name for name in FIGURES[bench] if name not in refused])


def test_supply_off_the_cell_prints_no_idd(tmp_path):
    text = run_bench("sky130", "ac", tmp_path, fixture=SUPPLY_OFF)
    assert_refused(text, ["idd_ma"])
    assert_printed(text, ["zt_dbohm", "bw_mhz"])


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_output_held_at_zero_prints_no_figure(bench, tmp_path):
    cell = os.path.join(CASES, "bench_guard_dead_out.spice")
    text = run_bench("sky130", bench, tmp_path, cell=cell)
    assert_refused(text, FIGURES[bench])


def test_failed_bandwidth_measure_prints_no_bandwidth(tmp_path):
    cell = os.path.join(CASES, "bench_guard_flat.spice")
    text = run_bench("sky130", "ac", tmp_path, cell=cell)
    assert "meas ac bw" in text and "failed" in text, "the bandwidth measure did not fail"
    assert_refused(text, ["bw_mhz"])
    assert printed(text)["zt_dbohm"] == ["60"]


# Positive figures in the objective
GOOD = {"zt_dbohm": 70.0, "bw_mhz": 500.0, "idd_ma": 1.0, "zt_sense_ohm": 3000.0,
        "in_rms_na": 100.0, "cmrr_db": 40.0, "pm_deg": 60.0, "gm_rf_l": 5.0, "gm_rf_d": 5.0,
        "rf_ohm": 8000.0, "gm_l_s": 1e-3, "gm_d_s": 1e-3, "trip_l_v": 0.9, "trip_d_v": 0.9}
BENCH_OF = {"in_rms_na": "noise", "bw_mhz": "ac", "idd_ma": "ac", "pm_deg": "loop",
            "rf_ohm": "gmrf", "gm_rf_l": "gmrf", "gm_rf_d": "gmrf", "gm_l_s": "gmrf",
            "gm_d_s": "gmrf"}


@pytest.fixture(scope="module")
def target(tmp_path_factory):
    return objective.build("sky130", "twin_tia", 1, str(tmp_path_factory.mktemp("guard")))


def scored(target, point, name, value):
    figures = {each.name: dict(GOOD) for each in target.points}
    assert point in figures
    figures[point][name] = value
    evaluation = Evaluation({}, {}, 1500.0, {row: None for row in target.constraint_names},
                            figures=figures)
    target.score(evaluation)
    return evaluation


def test_every_positive_figure_is_checked():
    print(f"positive figures: {objective.POSITIVE}")
    assert set(objective.POSITIVE) == set(BENCH_OF)


def test_clean_figures_stay_feasible(target):
    evaluation = scored(target, "noise/tt/27C", "in_rms_na", GOOD["in_rms_na"])
    print(evaluation.problems)
    assert evaluation.feasible


@pytest.mark.parametrize("value", [0.0, -1e-12, -5.0])
@pytest.mark.parametrize("name", sorted(BENCH_OF))
def test_objective_refuses_a_positive_figure_at_or_below_zero(target, name, value):
    point = f"{BENCH_OF[name]}/tt/27C"
    evaluation = scored(target, point, name, value)
    print(f"{name} = {value:g} at {point}: {evaluation.problems[:2]}")
    assert not evaluation.feasible
    assert evaluation.figures[point][name] is None
    assert any(problem.startswith(f"{point}: {name} reads {value:g}")
               for problem in evaluation.problems)


@pytest.mark.parametrize("name", sorted(BENCH_OF))
def test_objective_keeps_a_small_positive_figure(target, name):
    point = f"{BENCH_OF[name]}/tt/27C"
    evaluation = scored(target, point, name, 1e-12)
    print(f"{name} = 1e-12 at {point}: problems {evaluation.problems[:2]}")
    assert evaluation.figures[point][name] == 1e-12
    assert not any(name in problem for problem in evaluation.problems)


def test_figures_that_may_be_negative_are_kept():
    figures = {"ac/tt/27C": {"zt_dbohm": -60.0, "zt_sense_ohm": -12.0},
               "cmrr/tt/27C": {"cmrr_db": -3.0}, "gmrf/tt/27C": {"trip_l_v": 0.0}}
    evaluation = Evaluation({}, {}, 1500.0, {}, figures=json.loads(json.dumps(figures)))
    objective.refuse_non_positive(evaluation)
    print(evaluation.figures)
    assert evaluation.figures == figures and not evaluation.problems


def test_refusal_is_named_once_when_scored_twice(target):
    evaluation = scored(target, "ac/tt/27C", "idd_ma", 0.0)
    target.score(evaluation)
    named = [problem for problem in evaluation.problems if "idd_ma" in problem]
    print(named)
    assert len(named) == 1


# The case end to end, on a copy of the tree with the noise node misspelt
@pytest.fixture(scope="module")
def planted_tree(tmp_path_factory):
    tree = str(tmp_path_factory.mktemp("planted") / "tree")
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(
        ".git", "build", "runs", "__pycache__", ".pytest_cache", "*.egg-info"))
    path = os.path.join(tree, "blocks", "twin_tia", "benches", "noise.sp")
    with open(path) as handle:
        text = handle.read()
    assert text.count("noise v(out) ") == 1
    with open(path, "w") as handle:
        handle.write(text.replace("noise v(out) ", "noise v(nowhere) "))
    print(f"copied the tree to {tree} with noise v(nowhere)")
    return tree


def test_size_finds_the_trial_infeasible(planted_tree):
    output = os.path.join(planted_tree, "runs", "guard")
    print("running wood size, one trial at every point, 2 jobs")
    done = subprocess.run(
        [sys.executable, "-m", "wood", "size", "--kit", "sky130", "--trials", "1", "--batch",
         "1", "--jobs", "2", "--output", output],
        cwd=planted_tree, env=dict(os.environ, PYTHONPATH=planted_tree), capture_output=True,
        text=True)
    print(done.stdout[-1500:], done.stderr[-1500:])
    assert done.returncode == 1
    with open(os.path.join(output, "trials.jsonl")) as handle:
        trials = [json.loads(line) for line in handle]
    assert len(trials) == 1 and not trials[0]["feasible"]
    named = [problem for problem in trials[0]["problems"] if "in_rms_na" in problem]
    print(f"{len(named)} problems name in_rms_na, the first: {named[:1]}")
    assert named


def test_signoff_sim_gives_no_noise_figure(planted_tree):
    assert shutil.which("signoff"), "signoff is not on the path"
    print("running signoff sim noise on the schematic at tt, 27 C")
    done = subprocess.run(
        ["signoff", "sim", "signoff/twin_tia_sky130.toml", "noise", "--schematic", "--corner",
         "tt", "--at", "temp=27", "-j", "1"],
        cwd=planted_tree, capture_output=True, text=True)
    print(done.stdout[-1500:], done.stderr[-1500:])
    assert done.returncode == 1
    assert not re.search(r"in_rms_na[ \t]*=[ \t]*[-+.\d]", done.stdout)
    logs = glob.glob(os.path.join(planted_tree, "build", "signoff", "*noise*", "**", "run.log"),
                     recursive=True)
    assert logs, "signoff left no run log"
    for log in logs:
        with open(log) as handle:
            text = handle.read()
        assert "in_rms_na not printed:" in text and "in_rms_na" not in printed(text)
