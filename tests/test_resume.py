"""Sizing runs: refusals, run folders, signals, resume and cores, on the analytic objective"""

import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys
import tomllib

import pytest

from test_size import FIELDS, FakeObjective
from wood import block as blocks
from wood import size
from wood.optimise import engines, log, space

ROOT = blocks.root()
CASES = os.path.join(ROOT, "tests", "cases")
RUNNER = os.path.join(CASES, "size_analytic.py")
ON_GRID = os.path.join(CASES, "size_start_on_grid.toml")
OFF_GRID = os.path.join(CASES, "size_start_off_grid.toml")
LOG, HEADER, BEST = "trials.jsonl", "run.toml", "best_sizing.toml"
RUN_FILES = (LOG, HEADER, BEST)
MATCHED = ("block", "kit", "engine", "method", "seed", "trials", "refine", "batch", "study")

# Engine, sampler, trials, batch, the objective call that is stopped and the phase of
# its first trial. The refinement takes the last 40 % of the trials.
STOPS = [
    ("optuna", "tpe", 8, 4, 2, "search"), ("pymoo", "tpe", 8, 4, 2, "search"),
    ("scipy", "tpe", 10, 5, 2, "search"),
    ("optuna", "tpe", 16, 4, 3, "search"), ("optuna", "nsga2", 16, 4, 3, "search"),
    ("optuna", "random", 16, 4, 3, "search"), ("scipy", "tpe", 25, 5, 3, "search"),
    ("optuna", "tpe", 16, 4, 5, "refine"), ("optuna", "nsga2", 16, 4, 5, "refine"),
    ("optuna", "random", 16, 4, 5, "refine"), ("pymoo", "tpe", 24, 8, 3, "refine"),
    ("scipy", "tpe", 25, 5, 5, "refine"),
]
STOP_NAMES = [f"{engine}-{sampler}-{trials}-stop{call}-{phase}" if engine == "optuna"
              else f"{engine}-{trials}-stop{call}-{phase}"
              for engine, sampler, trials, _, call, phase in STOPS]


class Stopped(FakeObjective):
    """The analytic objective, stopped by SIGTERM in objective call STOP."""

    def __init__(self, stop):
        super().__init__()
        self.stop = stop

    def evaluate(self, batch):
        if len(self.calls) + 1 == self.stop:
            raise engines.Interrupted(signal.SIGTERM)
        return super().evaluate(batch)


def options(folder, engine="optuna", sampler="tpe", trials=8, batch=4, seed=5, start=ON_GRID,
            refine=None):
    starts = [start] if isinstance(start, str) else list(start)
    argv = ["--engine", engine, "--trials", str(trials), "--batch", str(batch),
            "--seed", str(seed), "--start", *starts, "--jobs", "1"]
    if engine == "optuna":
        argv += ["--sampler", sampler]
    if refine is not None:
        argv += ["--refine", str(refine)]
    return argv + (["--output", str(folder)] if folder else [])


def size_main(argv, objective=None):
    objective = objective or FakeObjective()
    print(f"wood size {' '.join(argv)}")
    status = size.main(argv, build=lambda *arguments: objective)
    print(f"exit {status}, {len(objective.calls)} objective calls of {objective.calls}")
    return status, objective


def contents(folder):
    found = {}
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, "rb") as handle:
                found[name] = handle.read()
    return found


def sha256(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def last_error(capsys):
    error = capsys.readouterr().err.strip().splitlines()
    print(f"stderr: {error}")
    return error


@pytest.fixture
def copied_root(tmp_path, monkeypatch):
    """Point the package at a copy of blocks/ and signoff/ that a test may edit."""
    base = tmp_path / "tree"
    for folder in ("blocks", "signoff"):
        shutil.copytree(os.path.join(ROOT, folder), base / folder)
    monkeypatch.setattr(blocks, "root", lambda: str(base))
    return base


# Item 2: refusals before any write, run folders and their header

def wood_size(*argv):
    return subprocess.run([sys.executable, "-m", "wood", "size", *argv], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("bad, fragment", [
    (["--seed", "-1"], "--seed must be from 0 to 4294967295, not -1"),
    (["--seed", "4294967296"], "--seed must be from 0"),
    (["--storage", "nonsense"], "--storage is not a database URL"),
    (["--storage", "sqlite:////nonexistent_wood/optuna.db"], "can't open the Optuna storage"),
    (["--storage", "nodb://host/study"], "can't open the Optuna storage nodb://host/study"),
    (["--engine", "pymoo", "--storage", "sqlite:///SHARED"], "--storage is an Optuna option"),
    (["--engine", "scipy", "--study", "shared"], "--study is an Optuna option"),
    (["--resume", "--storage", "sqlite:///SHARED"], "takes no --storage"),
], ids=["seed-negative", "seed-too-large", "storage-garbled", "storage-unreachable",
        "storage-dialect", "storage-pymoo", "study-scipy", "resume-shared"])
def test_a_bad_option_keeps_the_last_run(tmp_path, bad, fragment):
    folder = tmp_path / "run"
    status, _ = size_main(options(folder, "pymoo"))
    assert status == 0
    before = contents(folder)
    assert {LOG, BEST} <= set(before)

    # Run the command line with one bad option into the same folder
    bad = [option.replace("SHARED", str(tmp_path / "shared.db")) for option in bad]
    print(f"running wood size with {' '.join(bad)}")
    done = wood_size(*options(folder), *bad)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert fragment in done.stderr
    assert "Traceback" not in done.stdout + done.stderr
    assert contents(folder) == before
    assert not (tmp_path / "shared.db").exists()


def test_default_run_folder_is_named_by_block_kit_engine_method_and_seed(copied_root):
    made = []
    for engine, sampler, name in (("optuna", "tpe", "twin_tia_sky130_optuna_tpe_seed5"),
                                  ("optuna", "nsga2", "twin_tia_sky130_optuna_nsga2_seed5"),
                                  ("pymoo", "tpe", "twin_tia_sky130_pymoo_ga_seed5"),
                                  ("scipy", "tpe", "twin_tia_sky130_scipy_de_seed5")):
        status, _ = size_main(options(None, engine, sampler))
        assert status == 0
        folder = copied_root / "runs" / "size" / name
        print(f"{engine} {sampler} wrote {sorted(os.listdir(folder))}")
        assert set(RUN_FILES) <= set(os.listdir(folder))
        made.append(name)
    assert sorted(os.listdir(copied_root / "runs" / "size")) == sorted(made)


def test_header_holds_the_totals_start_and_hashes(tmp_path):
    folder = tmp_path / "run"
    status, _ = size_main(options(folder, trials=12))
    assert status == 0
    with open(folder / HEADER, "rb") as handle:
        header = tomllib.load(handle)
    print(f"header: {header}")
    assert (folder / HEADER).read_text().startswith("# Sizing run, generated by wood size")
    assert {key: header[key] for key in MATCHED} == {
        "block": "twin_tia", "kit": "sky130", "engine": "optuna", "method": "tpe", "seed": 5,
        "trials": 12, "refine": 4, "batch": 4, "study": "own"}
    assert header["start"] == [ON_GRID]
    assert header["finished"] is True

    # The results: first feasible trial, best trial and the trials of each phase
    entries = log.read(folder / LOG)
    first = next(entry for entry in entries if entry["feasible"])
    chosen = min((entry for entry in entries if entry["feasible"]),
                 key=lambda entry: (entry["area"], entry["trial"]))
    assert header["first_feasible"] == first["trial"]
    assert header["first_feasible_phase"] == first["phase"]
    assert header["best"] == chosen["trial"] and header["best_phase"] == chosen["phase"]
    assert header["phases"] == {"start": 1, "search": 7, "refine": 4}

    # Hashes of the start file, the search space, the limits and the rows
    with open(os.path.join(ROOT, "signoff", "twin_tia_sky130.toml"), "rb") as handle:
        rows = json.dumps(tomllib.load(handle)["spec"], sort_keys=True, default=str)
    assert header["sha256"] == {
        "start": [sha256(ON_GRID)],
        "variables": sha256(os.path.join(ROOT, "blocks", "twin_tia", "variables.toml")),
        "limits": sha256(os.path.join(ROOT, "signoff", "twin_tia_sky130.limits.toml")),
        "rows": hashlib.sha256(rows.encode()).hexdigest(),
    }

    # The best sizing names its trial in this log
    first = (folder / BEST).read_text().splitlines()[0]
    print(f"best sizing: {first}")
    assert f"from trial {chosen['trial']} of 12 in trials.jsonl (optuna tpe, seed 5)" in first
    assert tomllib.loads((folder / BEST).read_text()) == chosen["sizing"]


# Item 4: SIGINT and SIGTERM

def start_runner(folder, hold, engine, sampler, trials, batch, refine=None):
    environment = dict(os.environ, SIZE_ANALYTIC_HOLD=str(hold))
    argv = [sys.executable, RUNNER, "size",
            *options(folder, engine, sampler, trials, batch, refine=refine)]
    print(f"starting {' '.join(argv[1:])}, held in objective call {hold}")
    return subprocess.Popen(argv, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, preexec_fn=foreground_signals)


def foreground_signals():
    """Take SIGINT and SIGTERM as a run started in the foreground does.

    A shell ignores SIGINT in the commands it starts in the background, and a run
    keeps an ignored signal ignored, so a test started that way would wait forever.
    """
    signal.signal(signal.SIGINT, signal.default_int_handler)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def run_runner(folder, *extra, engine="optuna", sampler="tpe", trials=16, batch=4,
               refine=None):
    argv = [sys.executable, RUNNER, "size",
            *options(folder, engine, sampler, trials, batch, refine=refine), *extra]
    print(f"running {' '.join(argv[1:])}")
    done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


# With no refinement the third call is the search's. With the default 40 % of 12
# trials the search ends after two batches of 4, and the third call is the refinement's.
@pytest.mark.parametrize("engine, sampler, batch, number, refine", [
    ("optuna", "tpe", 4, signal.SIGINT, 0), ("optuna", "tpe", 4, signal.SIGTERM, 0),
    ("optuna", "nsga2", 4, signal.SIGTERM, 0), ("pymoo", "tpe", 4, signal.SIGINT, 0),
    ("scipy", "tpe", 5, signal.SIGTERM, 0), ("optuna", "tpe", 4, signal.SIGTERM, None)],
    ids=["optuna-tpe-SIGINT", "optuna-tpe-SIGTERM", "optuna-nsga2-SIGTERM", "pymoo-SIGINT",
         "scipy-SIGTERM", "optuna-tpe-SIGTERM-refine"])
def test_a_signal_stops_the_run_with_one_line_and_a_valid_log(tmp_path, engine, sampler,
                                                              batch, number, refine):
    trials = 3 * batch
    folder = tmp_path / "run"
    stale = engine == "optuna" and sampler == "tpe"
    if stale:
        done = run_runner(folder, engine=engine, sampler=sampler, trials=trials, batch=batch,
                          refine=refine)
        assert done.returncode == 0 and (folder / BEST).is_file()

    # Stop a second run in its third objective call
    process = start_runner(folder, 3, engine, sampler, trials, batch, refine)
    for text in process.stdout:
        print(f"  {text.rstrip()}")
        if text.startswith("size_analytic: holding"):
            break
    process.send_signal(number)
    try:
        out, error = process.communicate(timeout=120)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        pytest.fail(f"wood size did not stop within 120 s of {number.name}")
    print(f"exit {process.returncode}, stderr: {error.strip()}")
    assert process.returncode == 128 + number
    assert error.strip().splitlines() == [
        f"wood: stopped by {number.name} after {2 * batch} of {trials} trials,"
        f" logged in {folder / LOG}, and --resume goes on from there"]

    # The log holds the two finished batches, and no stale best sizing is left
    with open(folder / LOG) as handle:
        texts = handle.read().splitlines(keepends=True)
    assert len(texts) == 2 * batch and all(text.endswith("\n") for text in texts)
    entries = [json.loads(text) for text in texts]
    assert [entry["trial"] for entry in entries] == list(range(1, 2 * batch + 1))
    assert all(set(entry) == FIELDS for entry in entries)
    assert not (folder / BEST).exists()
    with open(folder / HEADER, "rb") as handle:
        assert tomllib.load(handle)["finished"] is False

    # Optuna holds the asked batch as failed, none running
    if engine == "optuna":
        import optuna

        study = optuna.load_study(study_name=f"twin_tia_sky130_{sampler}",
                                  storage=f"sqlite:///{folder / 'optuna.db'}")
        states = [trial.state.name for trial in study.trials]
        print(f"study states: {states}")
        assert "RUNNING" not in states
        failed = ["FAIL"] * batch if refine == 0 else []
        assert states == ["COMPLETE"] * (2 * batch) + failed

    # Resume, and compare with an uninterrupted run
    if not stale or number != signal.SIGTERM:
        return
    resumed = run_runner(folder, "--resume", engine=engine, sampler=sampler, trials=trials,
                         batch=batch, refine=refine)
    whole = run_runner(tmp_path / "whole", engine=engine, sampler=sampler, trials=trials,
                       batch=batch, refine=refine)
    assert resumed.returncode == whole.returncode == 0
    for name in RUN_FILES:
        assert (folder / name).read_bytes() == (tmp_path / "whole" / name).read_bytes(), name


def test_signals_wait_outside_the_objective_and_stop_ngspice_inside():
    # Take SIGINT as a foreground run does, whatever the shell that started the tests
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        signals_in_and_out_of_the_objective()
    finally:
        signal.signal(signal.SIGINT, previous)


def signals_in_and_out_of_the_objective():
    stopped = []
    with engines.Signals(stop=lambda: stopped.append(True)) as signals:
        print("SIGTERM outside the objective waits for the next check")
        os.kill(os.getpid(), signal.SIGTERM)
        assert signals.pending == signal.SIGTERM and not stopped
        with pytest.raises(engines.Interrupted) as caught:
            signals.check()
        assert caught.value.status == 143 and stopped == [True]

    with engines.Signals(stop=lambda: stopped.append(True)) as signals:
        print("SIGINT inside the objective raises at once")
        with pytest.raises(engines.Interrupted) as caught:
            with signals.running():
                os.kill(os.getpid(), signal.SIGINT)
                signal.pause()
        assert caught.value.status == 130 and stopped == [True, True]

    with engines.Signals() as signals:
        print("a second SIGTERM raises wherever the run is")
        os.kill(os.getpid(), signal.SIGTERM)
        with pytest.raises(engines.Interrupted):
            os.kill(os.getpid(), signal.SIGTERM)
            signal.pause()
    assert signal.getsignal(signal.SIGTERM) is signal.SIG_DFL


# Item 5: resume

@pytest.mark.parametrize("engine, sampler, trials, batch, stop, phase", STOPS, ids=STOP_NAMES)
def test_resume_writes_the_log_of_an_uninterrupted_run(tmp_path, capsys, engine, sampler,
                                                       trials, batch, stop, phase):
    whole, cut = tmp_path / "whole", tmp_path / "cut"
    status, uninterrupted = size_main(options(whole, engine, sampler, trials, batch))
    assert status in (0, 1)

    # Stop a run, then resume it
    stopped, _ = size_main(options(cut, engine, sampler, trials, batch), Stopped(stop))
    done = sum(uninterrupted.calls[:stop - 1])
    print(f"stopped after {done} trials, before a trial of the {phase} phase")
    assert log.read(whole / LOG)[done]["phase"] == phase
    assert stopped == 143
    assert last_error(capsys)[0].startswith(f"wood: stopped by SIGTERM after {done} of {trials}")
    assert len(log.read(cut / LOG)) == done
    again, resumed = size_main(options(cut, engine, sampler, trials, batch) + ["--resume"])
    output = capsys.readouterr().out
    assert f"size: resuming after {done} of {trials} trials" in output
    assert again == status

    # Only the new trials are simulated, in the batches of the uninterrupted run
    assert resumed.calls == uninterrupted.calls[stop - 1:]
    for name in RUN_FILES:
        assert (cut / name).read_bytes() == (whole / name).read_bytes(), name


def stopped_run(folder):
    status, _ = size_main(options(folder), Stopped(2))
    assert status == 143
    assert len(log.read(folder / LOG)) == 4
    return contents(folder)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("change, fragment", [
    ("variables", "differs in variables.toml"),
    ("limits", "differs in the locked limits"),
    ("rows", "differs in the configuration's rows"),
    ("start", "differs in the start file"),
    ("starts", "differs in the start files"),
    ("refine", "differs in refine (3 in the run, 0 asked)"),
    ("trials", "differs in trials (8 in the run, 12 asked), refine (3 in the run, 4 asked)"),
    ("seed", "differs in seed (5 in the run, 6 asked)"),
    ("batch", "differs in batch (4 in the run, 2 asked)"),
    ("engine", "differs in engine (optuna in the run, pymoo asked), method (tpe in the run,"
               " ga asked)"),
], ids=["variables", "limits", "rows", "start", "starts", "refine", "trials", "seed", "batch",
        "engine"])
def test_resume_refuses_a_different_run(copied_root, tmp_path, capsys, change, fragment):
    folder = tmp_path / "run"
    before = stopped_run(folder)
    capsys.readouterr()

    # Change one input or option
    argv = options(folder)
    if change == "variables":
        edit(copied_root / "blocks" / "twin_tia" / "variables.toml",
             "pieces = { min = 1, max = 3 }", "pieces = { min = 1, max = 2 }")
    elif change == "limits":
        with open(copied_root / "signoff" / "twin_tia_sky130.limits.toml", "a") as handle:
            handle.write("\n# edited after the run\n")
    elif change == "rows":
        with open(copied_root / "signoff" / "twin_tia_sky130.toml", "a") as handle:
            handle.write('\n[[spec]]\nname = "extra"\nfigure = "ac.idd_ma"\nmax = 9.0\n')
    elif change == "start":
        argv = options(folder, start=OFF_GRID)
    elif change == "starts":
        argv = options(folder, start=[ON_GRID, OFF_GRID])
    elif change == "refine":
        argv = options(folder, refine=0)
    elif change == "engine":
        argv = options(folder, "pymoo")
    else:
        argv = options(folder, **{change: {"trials": 12, "seed": 6, "batch": 2}[change]})

    objective = FakeObjective()
    status, _ = size_main(argv + ["--resume"], objective)
    error = last_error(capsys)
    assert status == 2
    assert len(error) == 1 and fragment in error[0]
    assert objective.calls == []
    assert contents(folder) == before


def test_resume_refuses_a_finished_run_and_an_empty_folder(tmp_path, capsys):
    folder = tmp_path / "run"
    status, _ = size_main(options(folder))
    assert status == 0
    before = contents(folder)
    capsys.readouterr()
    assert size_main(options(folder) + ["--resume"])[0] == 2
    assert last_error(capsys) == [f"wood: the run in {folder} is finished, so there is nothing"
                                  f" to resume"]
    assert contents(folder) == before

    assert size_main(options(tmp_path / "none") + ["--resume"])[0] == 2
    assert last_error(capsys) == [f"wood: no run to resume in {tmp_path / 'none'} (no run.toml)"]
    assert not (tmp_path / "none").exists()


@pytest.mark.parametrize("damage, fragment", [
    ("cut", "line 4 of"),
    ("garbled", "line 2 of"),
    ("missing", "no trial log"),
    ("renumbered", "is not trial 3"),
    ("moved", "trial 2 of the log is not what optuna asks again"),
], ids=["cut", "garbled", "missing", "renumbered", "moved"])
def test_resume_refuses_a_damaged_log(tmp_path, capsys, damage, fragment):
    folder = tmp_path / "run"
    stopped_run(folder)
    path = folder / LOG
    texts = path.read_text().splitlines(keepends=True)
    if damage == "cut":
        texts[-1] = texts[-1][:40]
    elif damage == "garbled":
        texts[1] = "{" + texts[1]
    elif damage == "renumbered":
        texts[2] = texts[2].replace('"trial": 3', '"trial": 5')
    elif damage == "moved":
        entry = json.loads(texts[1])
        name = sorted(entry["values"])[0]
        entry["values"][name] = entry["values"][name] + 1
        texts[1] = log.line(entry)
    if damage == "missing":
        path.unlink()
    else:
        path.write_text("".join(texts))
    before = contents(folder)
    capsys.readouterr()

    status, _ = size_main(options(folder) + ["--resume"])
    error = last_error(capsys)
    assert status == 2
    assert len(error) == 1 and fragment in error[0]
    assert contents(folder).get(LOG) == before.get(LOG)
    assert BEST not in contents(folder)


# Item 9: cores

def test_jobs_default_to_the_cores_this_process_may_run_on():
    core = min(os.sched_getaffinity(0))
    script = (f"import argparse, os; os.sched_setaffinity(0, {{{core}}});"
              f" from wood import size; parser = argparse.ArgumentParser();"
              f" size.add_arguments(parser); print(size.usable_cores(), parser.parse_args([]).jobs)")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True,
                          text=True)
    print(f"on core {core} alone: {done.stdout.strip()} {done.stderr.strip()}")
    assert done.returncode == 0
    assert done.stdout.split() == ["1", "1"]


# Item 10: raised populations and moved start values

@pytest.mark.parametrize("engine, sampler, batch, least", [
    ("optuna", "nsga2", 2, 4), ("pymoo", "tpe", 3, 4), ("scipy", "tpe", 2, 5)],
    ids=["optuna-nsga2", "pymoo", "scipy"])
def test_a_batch_below_the_population_is_raised_and_said(engine, sampler, batch, least):
    objective = FakeObjective()
    variables = objective.variables
    with open(ON_GRID, "rb") as handle:
        start = space.indexes_of(variables, tomllib.load(handle))
    lines = []
    engines.run(engine, objective, 4 * least, 7, batch, start=start, sampler=sampler,
                progress=lines.append)
    print("\n".join(lines))
    print(f"objective calls {objective.calls}")
    assert lines[0] == (f"{engine}: --batch {batch} is below the least population of"
                        f" {engines.method_of(engine, sampler)}, population and batch raised"
                        f" to {least}")
    assert objective.calls == [least] * 4


def test_tpe_keeps_a_small_batch():
    objective = FakeObjective()
    lines = []
    engines.run("optuna", objective, 6, 7, 2, sampler="tpe", progress=lines.append)
    print(f"objective calls {objective.calls}")
    assert objective.calls == [2, 2, 2]
    assert not any("raised" in text for text in lines)


@pytest.mark.parametrize("start, moves", [
    (OFF_GRID, ["size: start tia.finger_wn 2.7 moved to the grid value 2.8",
                "size: start csda_tail.ln 0.5 moved to the grid value 0.45",
                "size: start csda_tail.lp 0.5 moved to the grid value 0.45",
                "size: start rf.piece_l 8.55 moved to the grid value 8.5"]),
    (ON_GRID, []),
], ids=["off-grid", "on-grid"])
def test_each_move_of_the_start_point_is_printed(tmp_path, capsys, start, moves):
    status, objective = size_main(options(tmp_path / "run", trials=4, start=start))
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert [text for text in output.splitlines() if " moved to " in text] == moves
    first = log.read(tmp_path / "run" / LOG)[0]
    assert first["values"]["tia.finger_wn"] == 2.8 and first["values"]["rf.piece_l"] == 8.5
