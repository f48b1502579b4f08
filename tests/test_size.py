"""Sizing engines, trial log and the size command, against an analytic objective"""

import hashlib
import json
import math
import os
import subprocess
import sys
import tomllib

import pytest

from wood import block as blocks
from wood import kits, size
from wood.optimise import engines, log, space
from wood.optimise.result import Evaluation

ROOT = blocks.root()
SEED_FILE = os.path.join(ROOT, "blocks", "twin_tia", "seed_sky130.toml")
HAND_FILE = os.path.join(ROOT, "blocks", "twin_tia", "sizing_sky130.toml")
RUNS = [("optuna", "tpe"), ("optuna", "nsga2"), ("pymoo", "tpe"), ("scipy", "tpe")]
NAMES = [f"{engine}-{sampler}" if engine == "optuna" else engine for engine, sampler in RUNS]
FIELDS = {"trial", "engine", "method", "engine_trial", "generation", "phase", "seed", "kit",
          "block", "values", "sizing", "area", "margins", "worst", "figures", "points", "problems",
          "feasible"}
POINTS = {
    "tt": {"process": "tt", "supply": 1.8, "temperature": 27, "resistor": "nominal",
           "sample": 0},
    "ss_cold": {"process": "ss", "supply": 1.62, "temperature": -40, "resistor": "low",
                "sample": 0},
}


class FakeObjective:
    """Area and margins from closed formulas on the sky130 variables, no ngspice."""

    def __init__(self, bw_scale=1.5):
        self.kit, self.block = "sky130", "twin_tia"
        self.variables = space.load(self.block, self.kit)
        self.constraint_names = ["zt", "bw", "noise"]
        self.bw_scale = bw_scale
        self.calls = []

    def evaluate(self, batch):
        self.calls.append(len(batch))
        return [self.score(values) for values in batch]

    def area(self, values):
        return self.score(values).area

    def score(self, values):
        sizing = space.sizing_of(self.variables, values)
        area = sum(4 * (table.get("wn", 0) * table.get("ln", 0)
                        + table.get("wp", 0) * table.get("lp", 0))
                   + 3 * table.get("piece_w", 0) * table.get("piece_l", 0)
                   * table.get("pieces", 0) for table in sizing.values())
        squares = sizing["rf"]["piece_l"] * sizing["rf"]["pieces"] / sizing["rf"]["piece_w"]
        width = sizing["tia"]["wn"] + sizing["tia"]["wp"]
        pair = sizing["csda_pair"]["wn"] / sizing["csda_pair"]["ln"]

        # Two points, the cold one a little worse
        figures = {}
        for point, derate in (("tt", 1.0), ("ss_cold", 0.9)):
            figures[point] = {"zt": squares * derate, "bw": width / squares * derate,
                              "noise": 10 / (pair * derate), "spare": math.nan,
                              "ripple": math.inf}
        worst = {"zt": min(entry["zt"] for entry in figures.values()),
                 "bw": min(entry["bw"] for entry in figures.values()),
                 "noise": max(entry["noise"] for entry in figures.values())}
        constraints = {"zt": worst["zt"] / 8 - 1, "bw": worst["bw"] / self.bw_scale - 1,
                       "noise": 1 - worst["noise"]}

        # A sixteen-finger TIA stands for a point that did not run
        problems = []
        if sizing["tia"]["nf"] == 16:
            problems = ["ss_cold: no bw figure"]
            constraints["bw"] = None
        return Evaluation(values, sizing, area, constraints, worst, figures, dict(POINTS),
                          problems)


def seed_start(objective):
    with open(SEED_FILE, "rb") as handle:
        return space.indexes_of(objective.variables, tomllib.load(handle))


def run_engine(engine, sampler, folder, trials=30, seed=7, batch=8, objective=None):
    objective = objective or FakeObjective()
    start = seed_start(objective)
    path = os.path.join(folder, "trials.jsonl")
    lines = []
    outcome = engines.run(engine, objective, trials, seed, batch, start=start, log=path,
                          sampler=sampler, progress=lines.append)
    for text in lines:
        print(f"  {text}")
    return outcome, objective, start, path, lines


def read_bytes(path):
    with open(path, "rb") as handle:
        return handle.read()


# Trial budget and start point
@pytest.mark.parametrize("engine, sampler", RUNS, ids=NAMES)
@pytest.mark.parametrize("trials", [3, 30, 31])
def test_engine_spends_the_budget_exactly_with_the_start_first(tmp_path, engine, sampler,
                                                               trials):
    print(f"running {engine} {sampler} for {trials} trials in batches of 8")
    outcome, objective, start, path, lines = run_engine(engine, sampler, tmp_path, trials)
    entries = log.read(path)
    print(f"objective calls of {objective.calls}, {len(entries)} log lines")
    assert len(outcome.trials) == trials
    assert sum(objective.calls) == trials
    assert len(entries) == trials
    assert [entry["trial"] for entry in entries] == list(range(1, trials + 1))
    assert max(objective.calls) <= 8
    assert len(lines) == len(objective.calls)
    assert outcome.stopped is None

    # The start point is the first trial
    assert outcome.trials[0].evaluation.values == space.values_of(objective.variables, start)
    assert entries[0]["values"] == space.values_of(objective.variables, start)


@pytest.mark.parametrize("engine, sampler", RUNS, ids=NAMES)
def test_a_batch_is_one_objective_call(tmp_path, engine, sampler):
    print(f"running {engine} {sampler} for 40 trials in batches of 10")
    outcome, objective, *_ = run_engine(engine, sampler, tmp_path, trials=40, batch=10)
    print(f"objective calls of {objective.calls}")
    assert objective.calls[0] == 10
    assert all(count <= 10 for count in objective.calls)
    if engine == "optuna":
        assert objective.calls == [10, 10, 10, 10]


# Reproducible logs
@pytest.mark.parametrize("engine, sampler", RUNS, ids=NAMES)
def test_same_seed_writes_the_same_log(tmp_path, engine, sampler):
    texts = {}
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        folder = tmp_path / name
        print(f"running {engine} {sampler} with seed {seed} into {folder}")
        run_engine(engine, sampler, str(folder), trials=24, seed=seed)
        texts[name] = read_bytes(folder / "trials.jsonl")
    assert texts["first"] == texts["again"]
    assert texts["first"] != texts["other"]


def test_random_sampler_repeats_with_its_seed_only(tmp_path):
    texts = {}
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        print(f"running optuna random with seed {seed}")
        run_engine("optuna", "random", str(tmp_path / name), trials=16, seed=seed)
        texts[name] = read_bytes(tmp_path / name / "trials.jsonl")
    entries = [json.loads(text) for text in texts["first"].decode().splitlines()]
    assert {entry["method"] for entry in entries} == {"random"}
    assert texts["first"] == texts["again"]
    assert texts["first"] != texts["other"]


def starts_of(objective, *paths):
    starts = []
    for path in paths:
        with open(path, "rb") as handle:
            starts.append(space.indexes_of(objective.variables, tomllib.load(handle)))
    return starts


# Several starts
@pytest.mark.parametrize("engine, sampler", RUNS + [("optuna", "random")],
                         ids=NAMES + ["optuna-random"])
@pytest.mark.parametrize("order", ["seed first", "hand point first"])
def test_every_start_is_a_first_trial_in_order(tmp_path, engine, sampler, order):
    objective = FakeObjective()
    paths = [SEED_FILE, HAND_FILE] if order == "seed first" else [HAND_FILE, SEED_FILE]
    starts = starts_of(objective, *paths)
    assert starts[0] != starts[1]
    lines = []
    outcome = engines.run(engine, objective, 20, 7, 8, starts=starts, sampler=sampler,
                          log=str(tmp_path / "trials.jsonl"), progress=lines.append, refine=6)
    print("\n".join(lines))
    entries = log.read(tmp_path / "trials.jsonl")
    print(f"phases {[entry['phase'] for entry in entries]}")
    assert [entry["values"] for entry in entries[:2]] == [
        space.values_of(objective.variables, start) for start in starts]
    assert [trial.phase for trial in outcome.trials[:2]] == ["start", "start"]
    assert [entry["phase"] for entry in entries[2:]] == ["search"] * 12 + ["refine"] * 6
    assert lines[0].startswith(f"{engine}, start and search: 8/20 trials")


def test_a_start_on_the_grid_point_of_another_runs_once(tmp_path):
    objective = FakeObjective()
    starts = starts_of(objective, SEED_FILE, HAND_FILE, SEED_FILE)
    lines = []
    outcome = engines.run("pymoo", objective, 8, 7, 8, starts=starts, progress=lines.append)
    print("\n".join(lines))
    assert lines[0] == "pymoo: start 3 is on the grid point of an earlier start, so it is run once"
    assert [trial.phase for trial in outcome.trials] == ["start"] * 2 + ["search"] * 6


def test_two_start_files_are_named_and_hashed_in_the_header(tmp_path, capsys):
    code, _ = size_command(tmp_path, "--start", SEED_FILE, HAND_FILE)
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    with open(tmp_path / "out" / "run.toml", "rb") as handle:
        header = tomllib.load(handle)
    assert header["start"] == [SEED_FILE, HAND_FILE]
    assert header["sha256"]["start"] == [
        hashlib.sha256(read_bytes(path)).hexdigest() for path in (SEED_FILE, HAND_FILE)]
    entries = log.read(tmp_path / "out" / "trials.jsonl")
    objective = FakeObjective()
    assert [entry["values"] for entry in entries[:2]] == [
        space.values_of(objective.variables, start)
        for start in starts_of(objective, SEED_FILE, HAND_FILE)]
    assert [entry["phase"] for entry in entries[:3]] == ["start", "start", "search"]
    heading = next(text for text in output.splitlines() if text.startswith("size: twin_tia"))
    assert f"start {SEED_FILE}, {HAND_FILE}," in heading


def test_log_lines_hold_every_field(tmp_path):
    print("running optuna tpe for 12 trials and reading its log")
    outcome, objective, start, path, _ = run_engine("optuna", "tpe", tmp_path, trials=12)
    with open(path) as handle:
        texts = handle.read().splitlines()
    assert len(texts) == 12
    for text, trial in zip(texts, outcome.trials):
        entry = json.loads(text)
        assert set(entry) == FIELDS
        assert text == json.dumps(entry, sort_keys=True, allow_nan=False)
        assert entry["engine"] == "optuna" and entry["method"] == "tpe"
        assert entry["engine_trial"] == trial.number
        assert entry["seed"] == 7
        assert entry["kit"] == "sky130" and entry["block"] == "twin_tia"
        assert entry["values"] == trial.evaluation.values
        assert entry["sizing"] == trial.evaluation.sizing
        assert entry["area"] == trial.evaluation.area
        assert set(entry["margins"]) == set(objective.constraint_names)
        assert set(entry["worst"]) == {"zt", "bw", "noise"}
        assert entry["points"] == POINTS
        assert entry["feasible"] == trial.evaluation.feasible
        for point in ("tt", "ss_cold"):
            assert entry["figures"][point]["spare"] is None
            assert entry["figures"][point]["ripple"] is None
            assert entry["figures"][point]["zt"] == trial.evaluation.figures[point]["zt"]
    print(f"{len(texts)} lines hold {', '.join(sorted(FIELDS))}; NaN and infinity read null")


def test_log_writes_an_unscored_trial():
    print("writing a trial with a missing margin, NaN area and a problem")
    evaluation = Evaluation({"tia.ln": 0.15}, {"tia": {"ln": 0.15}}, math.nan,
                            {"zt": 0.5, "bw": None}, {"zt": math.nan}, {}, {},
                            ["tt: ngspice stopped"])
    trial = engines.Trial(1, "pymoo", "ga", 0, 1, evaluation)
    entry = json.loads(log.line(log.record(trial, FakeObjective(), 3)))
    assert entry["area"] is None
    assert entry["margins"] == {"zt": 0.5, "bw": None, "noise": None}
    assert entry["worst"] == {"zt": None}
    assert entry["problems"] == ["tt: ngspice stopped"]
    assert entry["feasible"] is False


def test_log_is_rewritten_at_each_run(tmp_path):
    print("running twice into the same folder, 10 trials and then 4")
    path = tmp_path / "trials.jsonl"
    run_engine("scipy", "tpe", str(tmp_path), trials=10)
    run_engine("scipy", "tpe", str(tmp_path), trials=4)
    assert len(log.read(path)) == 4


# Best trial
def trial(count, area, margins, problems=()):
    evaluation = Evaluation({}, {}, area, dict(zip(("zt", "bw"), margins)),
                            problems=list(problems))
    return engines.Trial(count, "optuna", "tpe", count - 1, None, evaluation)


@pytest.mark.parametrize("areas", [(500.0, 300.0), (300.0, 500.0)])
def test_best_is_the_feasible_trial_of_least_area(areas):
    print(f"feasible areas {areas} with a smaller infeasible one between them")
    trials = [trial(1, areas[0], (0.1, 0.2)), trial(2, 100.0, (-0.1, 0.5)),
              trial(3, areas[1], (0.0, 0.3))]
    chosen = engines.best(trials, ["zt", "bw"])
    assert chosen.evaluation.area == 300.0
    assert chosen.count == (1 if areas[0] == 300.0 else 3)


@pytest.mark.parametrize("shortfalls", [(0.5, 0.2), (0.2, 0.5)])
def test_best_falls_back_to_the_least_violation(shortfalls):
    print(f"no feasible trial, shortfalls {shortfalls}")
    trials = [trial(1, 100.0, (-shortfalls[0], 0.1)), trial(2, 900.0, (0.3, -shortfalls[1]))]
    chosen = engines.best(trials, ["zt", "bw"])
    assert chosen.count == (1 if shortfalls[0] < shortfalls[1] else 2)
    assert chosen.evaluation.violation == pytest.approx(0.2)


def test_best_counts_an_unscored_trial_as_short():
    print("a trial with problems and clean margins against one a little short")
    trials = [trial(1, 50.0, (0.1, 0.1), problems=["tt: no figures"]),
              trial(2, 80.0, (-0.05, 0.1))]
    assert engines.best(trials, ["zt", "bw"]).count == 2


def screened_trial(count, area, margins, cause="bw"):
    found = trial(count, area, margins)
    found.evaluation.screened = cause
    return found


@pytest.mark.parametrize("order", ["screened first", "measured first"])
def test_best_never_takes_a_screened_trial_while_a_measured_one_exists(order):
    print(f"a screened trial less short and smaller than a measured one, {order}")
    trials = [screened_trial(1, 100.0, (-0.05, 0.2)), trial(2, 900.0, (-0.4, -0.3))]
    if order == "measured first":
        trials = [trials[1], trials[0]]
    names = ["zt", "bw"]
    assert engines.shortfall(trials[0].evaluation, names) != engines.shortfall(
        trials[1].evaluation, names)
    chosen = engines.best(trials, names)
    assert chosen.count == 2 and not chosen.evaluation.screened


def test_a_screened_trial_is_never_feasible_even_with_clean_margins():
    print("a screened trial whose every margin, stand-ins included, is at or above 0")
    trials = [screened_trial(1, 100.0, (0.1, 0.2)), trial(2, 900.0, (-0.4, 0.3))]
    assert not trials[0].evaluation.feasible
    assert engines.best(trials, ["zt", "bw"]).count == 2


@pytest.mark.parametrize("shortfalls", [(0.5, 0.2), (0.2, 0.5)])
def test_best_takes_the_least_short_screened_trial_when_every_trial_was_screened(shortfalls):
    print(f"only screened trials, shortfalls {shortfalls}")
    trials = [screened_trial(1, 100.0, (-shortfalls[0], 0.1)),
              screened_trial(2, 900.0, (0.3, -shortfalls[1]))]
    chosen = engines.best(trials, ["zt", "bw"])
    assert chosen.count == (1 if shortfalls[0] < shortfalls[1] else 2)


def test_a_feasible_trial_ranks_above_screened_and_measured_ones():
    trials = [screened_trial(1, 100.0, (-0.01, 0.1)), trial(2, 90.0, (-0.01, 0.1)),
              trial(3, 950.0, (0.0, 0.1))]
    ranks = [engines.rank(each, ["zt", "bw"]) for each in trials]
    print(f"rank keys {ranks}")
    assert sorted(range(3), key=lambda index: ranks[index]) == [2, 1, 0]


class ScreeningObjective(FakeObjective):
    """The analytic objective with no feasible trial, screening every trial of an even TIA
    finger count and giving it a bw stand-in that falls only a little short."""

    def score(self, values):
        evaluation = super().score(values)
        if values["tia.nf"] % 2 == 0 and not evaluation.problems:
            evaluation.screened = "bw"
            evaluation.constraints["bw"] = -1e-6
        return evaluation


@pytest.mark.parametrize("engine, sampler", RUNS, ids=NAMES)
def test_no_engine_ends_on_a_screened_trial_while_a_measured_one_exists(tmp_path, engine,
                                                                         sampler):
    objective = ScreeningObjective(bw_scale=1e9)
    outcome, *_, lines = run_engine(engine, sampler, tmp_path, trials=24, objective=objective)
    screened = [each for each in outcome.trials if each.evaluation.screened]
    measured = [each for each in outcome.trials if not each.evaluation.screened]
    print(f"{len(screened)} screened, {len(measured)} measured, best trial"
          f" {outcome.best.count}")
    assert screened and measured
    assert not outcome.best.evaluation.screened
    assert lines[-1].startswith(f"{engine}, search: 24/24 trials, none feasible yet,"
                                f" {len(screened)} screened, trial {outcome.best.count}")


def test_progress_names_the_constraint_furthest_from_holding(tmp_path):
    print("running pymoo against an objective whose bw can never hold")
    outcome, objective, *_ , lines = run_engine("pymoo", "tpe", tmp_path, trials=16,
                                                objective=FakeObjective(bw_scale=1e9))
    assert not any(trial.evaluation.feasible for trial in outcome.trials)
    assert all("none feasible yet" in text for text in lines)
    assert "bw is furthest from holding (margin -1)" in lines[-1]
    assert lines[-1].startswith("pymoo, search: 16/16 trials, none feasible yet")


def test_furthest_names_an_unscored_constraint_and_a_failed_run():
    print("describing a trial with bw unscored, then one that did not run")
    unscored = trial(1, 100.0, (0.2, None)).evaluation
    assert engines.furthest(unscored, ["zt", "bw"]) == "bw is unscored"
    failed = trial(2, math.nan, (0.2, 0.1), problems=["tt: ngspice stopped"]).evaluation
    assert engines.furthest(failed, ["zt", "bw"]) == "the trial did not run (tt: ngspice stopped)"


# The size command
def size_command(tmp_path, *options, objective=None):
    built = []

    def build(kit, block, jobs, folder):
        built.append((kit, block, jobs, folder))
        return objective or FakeObjective()

    argv = ["--output", str(tmp_path / "out"), "--trials", "12", "--seed", "5", *options]
    print(f"running wood size {' '.join(argv)}")
    code = size.main(argv, build=build)
    return code, built


def test_default_storage_is_a_fresh_sqlite_study_in_the_output(tmp_path, capsys):
    import optuna

    # The study holds the search's 8 trials, and the refinement's 4 stay out of it
    code, built = size_command(tmp_path, "--jobs", "2")
    assert code == 0
    assert built == [("sky130", "twin_tia", 2, str(tmp_path / "out" / "spice"))]
    database = tmp_path / "out" / "optuna.db"
    assert database.is_file()
    study = optuna.load_study(study_name="twin_tia_sky130_tpe",
                              storage=f"sqlite:///{database}")
    assert len(study.trials) == 8
    first = read_bytes(tmp_path / "out" / "trials.jsonl")

    # A second run deletes the old study, so the log comes out the same
    capsys.readouterr()
    code, _ = size_command(tmp_path, "--jobs", "2")
    assert code == 0
    assert "deleted the old study twin_tia_sky130_tpe" in capsys.readouterr().out
    assert read_bytes(tmp_path / "out" / "trials.jsonl") == first
    study = optuna.load_study(study_name="twin_tia_sky130_tpe",
                              storage=f"sqlite:///{database}")
    assert len(study.trials) == 8


def test_given_storage_joins_a_shared_study(tmp_path):
    import optuna

    url = f"sqlite:///{tmp_path / 'shared.db'}"
    for count in (1, 2):
        print(f"run {count} on the shared study")
        code, _ = size_command(tmp_path, "--storage", url, "--study", "shared")
        assert code == 0
    assert (tmp_path / "shared.db").is_file()
    assert not (tmp_path / "out" / "optuna.db").exists()
    study = optuna.load_study(study_name="shared", storage=url)
    print(f"the shared study holds {len(study.trials)} trials after two runs")
    assert len(study.trials) == 16
    entries = log.read(tmp_path / "out" / "trials.jsonl")
    assert len(entries) == 12
    assert entries[0]["engine_trial"] >= 8


@pytest.mark.parametrize("engine", engines.ENGINES)
def test_best_sizing_is_written_with_its_trial_and_seed(tmp_path, capsys, engine):
    committed = read_bytes(os.path.join(ROOT, "blocks", "twin_tia", "sizing_sky130.toml"))
    code, _ = size_command(tmp_path, "--engine", engine)
    output = capsys.readouterr().out
    assert code == 0
    entries = log.read(tmp_path / "out" / "trials.jsonl")
    feasible = [entry for entry in entries if entry["feasible"]]
    chosen = min(feasible, key=lambda entry: (entry["area"], entry["trial"]))

    path = tmp_path / "out" / "best_sizing.toml"
    text = path.read_text()
    first = text.splitlines()[0]
    print(f"first line: {first}")
    assert first.startswith("#") and "generated by wood size" in first
    assert f"trial {chosen['trial']} " in first and "seed 5" in first
    sizing = tomllib.loads(text)
    assert sizing == chosen["sizing"]
    blocks.check_sizing(sizing, kits.load("sky130"), str(path))
    summary = output.strip().splitlines()[-1]
    assert summary.startswith("size: best of 12 trials") and f"trial {chosen['trial']}," in summary
    assert read_bytes(os.path.join(ROOT, "blocks", "twin_tia", "sizing_sky130.toml")) == committed


def test_no_feasible_trial_writes_the_least_short_and_exits_1(tmp_path):
    code, _ = size_command(tmp_path, "--engine", "scipy", objective=FakeObjective(bw_scale=1e9))
    assert code == 1
    text = (tmp_path / "out" / "best_sizing.toml").read_text()
    assert "No trial was feasible" in text.splitlines()[2]
    assert "bw is furthest from holding" in text


def wood_size(*options):
    return subprocess.run([sys.executable, "-m", "wood", "size", *options], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("options, fragment", [
    (["--engine", "annealing"], "unknown engine"),
    (["--sampler", "grid"], "unknown sampler"),
    (["--trials", "0"], "--trials"),
    (["--trials", "-5"], "--trials"),
    (["--batch", "0"], "--batch"),
    (["--jobs", "0"], "--jobs"),
    (["--kit", "nokit"], "nokit"),
    (["--block", "noblock"], "noblock"),
    (["--start", "MISSING"], "no start file"),
    (["--start", "GARBLED"], "garbled start file"),
    (["--start", "INCOMPLETE"], "has no"),
    (["--start", "GOOD", "MISSING"], "no start file"),
    (["--refine", "-1"], "--refine must be from 0 to --trials (200), not -1"),
    (["--trials", "12", "--refine", "13"], "--refine must be from 0 to --trials (12), not 13"),
    (["--start", "ONE_LENGTH"], "tia.l = 0.15 is one length for both device types, give tia.ln"
                                " and tia.lp"),
], ids=["engine", "sampler", "zero-trials", "negative-trials", "batch", "jobs", "kit", "block",
        "missing-start", "garbled-start", "incomplete-start", "second-start-missing",
        "refine-negative", "refine-above-trials", "one-length-start"])
def test_refusals_exit_with_one_line_and_write_nothing(tmp_path, options, fragment):
    files = {"MISSING": tmp_path / "missing.toml", "GARBLED": tmp_path / "garbled.toml",
             "INCOMPLETE": tmp_path / "incomplete.toml", "GOOD": SEED_FILE,
             "ONE_LENGTH": tmp_path / "one.toml"}
    files["GARBLED"].write_text("[tia\nwn = 2.7\n")
    files["INCOMPLETE"].write_text("[tia]\nwn = 2.7\nwp = 14.3\nln = 0.15\nlp = 0.15\nnf = 1\n")
    files["ONE_LENGTH"].write_text("[tia]\nwn = 2.7\nwp = 14.3\nl = 0.15\nnf = 1\n")
    options = [str(files.get(option, option)) for option in options]
    output = tmp_path / "out"
    print(f"running wood size {' '.join(options)}")
    done = wood_size(*options, "--output", str(output))
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert fragment in done.stderr
    assert not output.exists()
    assert not os.path.exists(os.path.join(ROOT, "runs", "size", "nokit"))


def test_help_names_the_engines_and_the_default():
    done = wood_size("--help")
    print(done.stdout)
    assert done.returncode == 0
    assert "optuna, pymoo or scipy (default: optuna)" in " ".join(done.stdout.split())


def test_an_objective_that_cannot_be_built_ends_in_one_line(tmp_path, capsys):
    from wood.optimise import objective

    def broken(*arguments):
        raise objective.ObjectiveError("the limits have no zt row to take the structural"
                                       " points from")

    print("running wood size with an objective that refuses to build")
    status = size.main(["--trials", "2", "--output", str(tmp_path / "out")], build=broken)
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 2
    assert error.strip().splitlines() == ["wood: the limits have no zt row to take the"
                                          " structural points from"]
