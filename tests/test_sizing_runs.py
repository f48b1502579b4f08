"""Sizing run summary against small run folders"""

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import sizing_runs  # noqa: E402

HEADER = ('block = "twin_tia"\nkit = "sg13g2"\nengine = "optuna"\nmethod = "tpe"\nseed = 7\n'
          'trials = {trials}\nfinished = {finished}\n')


def entry(trial, phase, area, margins, feasible=False):
    return {"trial": trial, "phase": phase, "area": area, "margins": margins,
            "feasible": feasible, "problems": []}


def write_run(folder, entries, finished="true", trials=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.toml"), "w") as handle:
        handle.write(HEADER.format(trials=len(entries) if trials is None else trials,
                                   finished=finished))
    with open(os.path.join(folder, "trials.jsonl"), "w") as handle:
        for item in entries:
            handle.write(json.dumps(item) + "\n")
    return str(folder)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_shortfall_is_the_best_in_either_order(tmp_path, reverse):
    entries = [entry(1, "start", 900.0, {"bw": -0.30, "cmrr": 0.1}),
               entry(2, "search", 800.0, {"bw": -0.10, "cmrr": -0.05}),
               entry(3, "refine", 1000.0, {"bw": -0.2, "cmrr": None})]
    if reverse:
        entries = entries[::-1]
    header, trials = sizing_runs.read_run(write_run(tmp_path / "run", entries))
    found = sizing_runs.summary(header, trials)
    print(f"best {found['best']}, shortfall {found['shortfall']:.3f}")
    assert found["best"] == "2 (search)" and found["first"] == "none"
    assert found["shortfall"] == pytest.approx(0.15)


@pytest.mark.parametrize("reverse", [False, True])
def test_feasible_trials_pick_the_first_and_the_least_area(tmp_path, reverse):
    entries = [entry(4, "refine", 700.0, {"bw": 0.0}, True),
               entry(2, "search", 900.0, {"bw": 0.1}, True),
               entry(3, "search", 600.0, {"bw": -0.001})]
    if reverse:
        entries = entries[::-1]
    header, trials = sizing_runs.read_run(write_run(tmp_path / "run", entries))
    found = sizing_runs.summary(header, trials)
    print(f"first {found['first']}, best {found['best']} at {found['area']}")
    assert found["first"] == "2 (search)" and found["best"] == "4 (refine)"
    assert found["feasible"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_a_screened_trial_is_the_best_only_when_all_were_screened(tmp_path, reverse):
    screened = entry(1, "search", 500.0, {"bw": 0.1, "cmrr": -0.05})
    screened["worst"] = {"cmrr": {"screened_by": "cmrr"}}
    measured = entry(2, "refine", 900.0, {"bw": -0.2, "cmrr": 0.0})
    entries = [measured, screened] if reverse else [screened, measured]
    header, trials = sizing_runs.read_run(write_run(tmp_path / "run", entries))
    assert sizing_runs.summary(header, trials)["best"] == "2 (refine)"
    header, trials = sizing_runs.read_run(write_run(tmp_path / "alone", [screened]))
    assert sizing_runs.summary(header, trials)["best"] == "1 (search)"


def test_a_margin_just_below_zero_counts_as_short(tmp_path):
    found = sizing_runs.shortfall(entry(1, "start", 1.0, {"bw": -1e-9, "zt": 0.0}))
    assert found == pytest.approx(1e-9) and found > 0


@pytest.mark.parametrize("case, words", [
    ("no_header", "no run header"),
    ("unfinished", "did not finish"),
    ("garbled", "is garbled"),
    ("short_log", "holds 1 trials, the header 2"),
    ("no_log", "no trial log"),
])
def test_bad_run_folders_fail(tmp_path, case, words):
    folder = tmp_path / case
    one = [entry(1, "start", 1.0, {"bw": 0.1})]
    if case == "no_header":
        os.makedirs(folder)
    elif case == "unfinished":
        write_run(folder, one, finished="false")
    elif case == "garbled":
        write_run(folder, one)
        (folder / "trials.jsonl").write_text('{"trial": 1, "margins"\n')
    elif case == "short_log":
        write_run(folder, one, trials=2)
    else:
        write_run(folder, one)
        os.remove(folder / "trials.jsonl")
    print(f"{case}: expecting '{words}'")
    assert sizing_runs.main([str(folder)]) == 2
    with pytest.raises(sizing_runs.SummaryError, match=words):
        sizing_runs.read_run(str(folder))


def test_a_garbled_wall_time_fails(tmp_path):
    folder = write_run(tmp_path / "run", [entry(1, "start", 1.0, {"bw": 0.1})])
    assert sizing_runs.main([f"{folder}=soon"]) == 2
    assert sizing_runs.main([f"{folder}=60"]) == 0
