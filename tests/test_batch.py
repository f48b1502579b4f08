"""Batch ngspice runner: trials on one loaded circuit, and every way a figure goes missing"""

import os
import threading
import time

import pytest

from wood import block as blocks
from wood.optimise import objective, space
from wood.spice import batch, deck, netlist

POINT = batch.Point("divider", "tt", "tt", 1.0, 27.0)

# A divider whose output is the trial's ratio of two resistors
DIVIDER = """* divider
.param top=1k
.param bottom=1k
v1 in 0 1
r1 in out {top}
r2 out 0 {bottom}
"""


def divider_job(folder, trials, control, expected=("ratio",)):
    circuit, lines, defaults = batch.bench_parts(DIVIDER + ".control\n" + "\n".join(control)
                                                 + "\n.endc\n.end\n")
    text = "\n".join([circuit, *batch.control_lines(trials, lines, defaults), ".end", ""])
    return batch.Job(POINT, str(folder), text, trials, expected)


def run(folder, trials, control, expected=("ratio",)):
    print(f"running {len(trials)} trials in {folder}")
    return batch.run_job(divider_job(folder, trials, control, expected))


PRINT_RATIO = ["op", "let ratio = v(out)", 'echo "ratio = $&ratio"']


# Trials on one circuit
def test_each_trial_gets_its_own_values(tmp_path):
    trials = [{"top": "1k", "bottom": "1k"}, {"top": "3k", "bottom": "1k"},
              {"top": "1k", "bottom": "3k"}]
    outcomes = run(tmp_path, trials, PRINT_RATIO)
    ratios = [outcome.figures["ratio"] for outcome in outcomes]
    print(f"ratios {ratios}")
    assert ratios == pytest.approx([0.5, 0.25, 0.75], rel=1e-9, abs=0)
    assert not any(outcome.problems for outcome in outcomes)


def test_bench_parameters_go_back_to_their_defaults(tmp_path):
    control = ["op", "let ratio = v(out)", 'echo "ratio = $&ratio"', "alterparam bottom=3k",
               "reset"]
    outcomes = run(tmp_path, [{"top": "1k"}, {"top": "1k"}], control)
    print(f"ratios {[outcome.figures['ratio'] for outcome in outcomes]}")
    assert [outcome.figures["ratio"] for outcome in outcomes] == pytest.approx([0.5, 0.5],
                                                                               abs=0)


# Missing, empty and garbled figures
def test_a_deck_that_prints_nothing_fails_every_trial(tmp_path):
    outcomes = run(tmp_path, [{"top": "1k"}, {"top": "2k"}], ["op"])
    for outcome in outcomes:
        print(outcome.problems)
        assert outcome.figures["ratio"] is None
        assert any("ratio printed 0 times" in problem for problem in outcome.problems)


def test_an_empty_figure_fails_the_trial(tmp_path):
    outcomes = run(tmp_path, [{"top": "1k"}], ["op", 'echo "bw_mhz ="'], ("bw_mhz",))
    print(outcomes[0].problems)
    assert outcomes[0].figures["bw_mhz"] is None
    assert any("divider/tt/27C" in problem and "bw_mhz" in problem
               for problem in outcomes[0].problems)


def test_a_figure_printed_twice_fails_the_trial(tmp_path):
    outcomes = run(tmp_path, [{"top": "1k"}], PRINT_RATIO + ['echo "ratio = $&ratio"'])
    print(outcomes[0].problems)
    assert outcomes[0].figures["ratio"] is None
    assert any("printed 2 times" in problem for problem in outcomes[0].problems)


@pytest.mark.parametrize("place", [0, 1, 2])
def test_nan_in_any_place_fails_that_trial_only(tmp_path, place):
    trials = [{"top": "1k", "bottom": "1k", "flag": "0"} for _ in range(3)]
    trials[place]["flag"] = "1"
    control = ["op", "if v(flag) > 0.5", 'echo "ratio = nan"', "else", "let ratio = v(out)",
               'echo "ratio = $&ratio"', "end"]
    job = divider_job(tmp_path, trials, control)
    job.deck = job.deck.replace("v1 in 0 1", ".param flag=0\nvflag flag 0 {flag}\nv1 in 0 1")
    outcomes = batch.run_job(job)
    for index, outcome in enumerate(outcomes):
        print(f"trial {index}: {outcome.figures} {outcome.problems}")
        if index == place:
            assert outcome.figures["ratio"] is None
            assert any("'nan'" in problem for problem in outcome.problems)
        else:
            assert outcome.figures["ratio"] == pytest.approx(0.5, abs=0)
            assert not outcome.problems


def test_a_logarithm_of_zero_is_not_a_figure(tmp_path):
    control = ["op", "let zero = v(out)-v(out)", "let ratio = ln(zero)", 'echo "ratio = $&ratio"']
    outcomes = run(tmp_path, [{"top": "1k"}], control)
    print(outcomes[0].problems)
    assert outcomes[0].figures["ratio"] is None
    assert outcomes[0].problems


def test_printed_nan_and_infinity_are_not_figures(tmp_path):
    control = ["op", 'echo "ratio = nan"', 'echo "gain = inf"']
    outcomes = run(tmp_path, [{"top": "1k"}], control, ("ratio", "gain"))
    print(outcomes[0].problems)
    assert outcomes[0].figures == {"ratio": None, "gain": None}
    assert len(outcomes[0].problems) == 2


def test_a_failed_operating_point_fails_the_trial(tmp_path):
    control = ["op", "let ratio = v(nowhere)", 'echo "ratio = $&ratio"']
    outcomes = run(tmp_path, [{"top": "1k"}], control)
    print(outcomes[0].problems)
    assert outcomes[0].figures["ratio"] is None
    assert outcomes[0].problems


def test_a_run_that_stops_early_fails_the_trials_left(tmp_path):
    control = PRINT_RATIO + ["quit 3"]
    outcomes = run(tmp_path, [{"top": "1k"}, {"top": "2k"}], control)
    for outcome in outcomes:
        print(outcome.problems)
    assert any("stopped before trial 0 ended" in problem for problem in outcomes[0].problems)
    assert any("stopped before trial 1 ended" in problem for problem in outcomes[1].problems)


def test_a_parameter_that_alterparam_skips_fails_the_trial(tmp_path):
    outcomes = run(tmp_path, [{"top": "1k"}, {"nothere": "3"}, {"top": "3k"}], PRINT_RATIO)
    for outcome in outcomes:
        print(outcome.figures, outcome.problems)
    assert not outcomes[0].problems and not outcomes[2].problems
    assert any("nothere" in problem for problem in outcomes[1].problems)


def test_an_error_while_loading_fails_every_trial():
    text = ("Error: unknown subckt: xdl 0 inl photodiode\n"
            f"{batch.BEGIN} 0\nratio = 0.5\n{batch.END} 0\n"
            f"{batch.BEGIN} 1\nratio = 0.5\n{batch.END} 1\n")
    outcomes = batch.read_output(text, 2, ("ratio",), "divider/tt/27C")
    for outcome in outcomes:
        print(outcome.problems)
        assert any("loading" in problem for problem in outcome.problems)


def test_read_output_refuses_a_marker_out_of_range():
    text = f"{batch.BEGIN} 4\nratio = 1\n{batch.END} 4\n"
    with pytest.raises(batch.BatchError):
        batch.read_output(text, 2, ("ratio",), "divider/tt/27C")


def test_a_bench_without_control_is_refused():
    with pytest.raises(batch.BatchError):
        batch.bench_parts(DIVIDER + ".end\n")


# Iteration limits
def test_every_deck_runs_with_the_iteration_limits(tmp_path):
    outcomes = run(tmp_path, [{"top": "1k"}, {"top": "3k"}], PRINT_RATIO + ["option"])
    with open(tmp_path / "batch.sp") as handle:
        lines = handle.read().splitlines()
    with open(tmp_path / "batch.log") as handle:
        log = handle.read()
    shown = [line for line in log.splitlines() if line.startswith(("itl", "gminsteps",
                                                                   "srcsteps"))]
    print(f"deck line 2: {lines[1]}; ngspice shows {shown}")
    assert lines[0] == "* divider" and lines[1] == batch.ITERATION_LIMITS
    assert not any(outcome.problems for outcome in outcomes)
    assert shown == ["itl1 (DC iterations) = 100", "itl2 (DC transfer curve iterations) = 50",
                     "itl4 (transient iterations) = 10", "gminsteps = 1", "srcsteps = 1"] * 2


# Stall guard
STALL_DECK = os.path.join(os.path.dirname(__file__), "cases", "batch_stall.spice")


def stall_job(folder, stalls):
    """A job of the stall deck, one trial a flag, stall=1 looping in its control section."""
    with open(STALL_DECK) as handle:
        circuit, control, defaults = batch.bench_parts(handle.read())
    trials = [{"stall": "1" if flag else "0"} for flag in stalls]
    text = "\n".join([circuit, *batch.control_lines(trials, control, defaults), ".end", ""])
    return batch.Job(POINT, str(folder), text, trials, ("ratio",))


def ngspice_in(folder, command_name="ngspice"):
    """Return the pids of processes of a command whose working folder lies under FOLDER."""
    found = []
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/comm") as handle:
                command = handle.read().strip()
            where = os.readlink(f"/proc/{name}/cwd")
        except OSError:
            continue
        if command == command_name and where.startswith(str(folder)):
            found.append(int(name))
    return found


@pytest.mark.parametrize("place", [0, 1, 2])
def test_only_the_stalled_trial_of_three_fails(tmp_path, monkeypatch, place):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 3.0)
    print(f"running 3 trials, trial {place} loops, guard 3 s")
    start = time.monotonic()
    outcomes = batch.run_job(stall_job(tmp_path, [index == place for index in range(3)]))
    for index, outcome in enumerate(outcomes):
        print(f"trial {index}: {outcome.figures} {outcome.problems}")
    print(f"took {time.monotonic() - start:.1f} s")
    for index, outcome in enumerate(outcomes):
        if index == place:
            assert outcome.figures["ratio"] is None
            assert "stopped by the stall guard after 3 s" in outcome.problems[0]
        else:
            assert outcome.figures["ratio"] == pytest.approx(0.5, abs=0)
            assert not outcome.problems

    # Trials that ended before the stall are kept, the stalled one and those after it ran
    # again alone
    for index in range(3):
        assert (tmp_path / f"trial_{index}.log").exists() == (index >= place)
    assert ngspice_in(tmp_path) == []


def test_a_finished_trial_without_its_figures_runs_again(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 3.0)
    job = stall_job(tmp_path, [False, True])
    job.expected = ("ratio", "gain")
    outcomes = batch.run_job(job)
    for index, outcome in enumerate(outcomes):
        print(f"trial {index}: {outcome.figures} {outcome.problems}")
    assert (tmp_path / "trial_0.log").exists()
    assert outcomes[0].figures["ratio"] == pytest.approx(0.5, abs=0)
    assert any("gain printed 0 times" in problem for problem in outcomes[0].problems)
    assert not any("stall guard" in problem for problem in outcomes[0].problems)
    assert "stall guard" in outcomes[1].problems[0]


def test_a_job_of_one_trial_that_stalls_fails_with_the_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 2.0)
    outcomes = batch.run_job(stall_job(tmp_path, [True]))
    print(outcomes[0].problems)
    assert outcomes[0].figures["ratio"] is None
    assert outcomes[0].problems[0].startswith("divider/tt/27C: stopped by the stall guard"
                                              " after 2 s")
    assert not (tmp_path / "trial_0.log").exists()
    assert ngspice_in(tmp_path) == []


def test_the_guard_stops_the_children_of_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 2.0)
    start = time.monotonic()
    outcomes = run(tmp_path, [{"top": "1k"}], ["shell sleep 60"] + PRINT_RATIO)
    seconds = time.monotonic() - start
    print(f"returned after {seconds:.1f} s: {outcomes[0].problems}")

    # A sleep left running would hold the output pipe open for its 60 s
    assert seconds < 20
    assert "stall guard" in outcomes[0].problems[0]
    assert ngspice_in(tmp_path) == [] and ngspice_in(tmp_path, "sleep") == []


def test_a_process_that_ends_is_untouched_by_the_guard(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 5.0)
    outcomes = batch.run_job(stall_job(tmp_path, [False, False, False]))
    print([outcome.figures for outcome in outcomes])
    assert [outcome.figures["ratio"] for outcome in outcomes] == pytest.approx([0.5] * 3,
                                                                               abs=0)
    assert not any(outcome.problems for outcome in outcomes)
    assert sorted(os.listdir(tmp_path)) == [".spiceinit", "batch.log", "batch.sp"]


def test_single_trial_keeps_the_trial_number():
    job = stall_job("/nowhere", [False, True, False])
    text = batch.single_trial(job.deck, 1)
    print(text)
    assert f'echo "{batch.BEGIN} 1"' in text and f'echo "{batch.END} 1"' in text
    assert "trial 0" not in text and "trial 2" not in text
    assert text.splitlines()[-2:] == [".endc", ".end"]
    assert batch.single_trial(job.deck, 3) is None
    assert batch.single_trial(job.deck.replace("* trial 1", "* trial 7"), 0) is None
    assert batch.single_trial(job.deck.replace(".endc", ".end c"), 0) is None


# Samples sharing one process
SAMPLE_STALL_DECK = os.path.join(os.path.dirname(__file__), "cases", "batch_sample_stall.spice")


def sample_job(folder, samples, trials, stall_unit=None):
    """A job of the drawn divider at each sample, the unit STALL_UNIT looping forever."""
    with open(SAMPLE_STALL_DECK) as handle:
        circuit, control, defaults = batch.bench_parts(handle.read())
    if stall_unit is not None:
        trials = [dict(trial, stall_unit=str(stall_unit)) for trial in trials]
    text = "\n".join([circuit, *batch.control_lines(trials, control, defaults, samples), ".end",
                      ""])
    return batch.Job(POINT, str(folder), text, trials, ("ratio",), samples=tuple(samples))


def test_a_sample_job_returns_a_unit_for_each_sample_and_trial(tmp_path):
    job = sample_job(tmp_path, (5, 6), [{"top": "1k"}, {"top": "3k"}])
    outcomes = batch.run_job(job)
    names = [job.unit(unit)[0].name for unit in range(job.units)]
    ratios = [outcome.figures["ratio"] for outcome in outcomes]
    print(f"units {names}: ratios {ratios}")
    assert names == ["divider/tt/27C/sample5"] * 2 + ["divider/tt/27C/sample6"] * 2
    assert [job.unit(unit)[1] for unit in range(job.units)] == [0, 1, 0, 1]
    assert not any(outcome.problems for outcome in outcomes)

    # One draw a sample, the same for both trials of it
    assert ratios[0] != ratios[2]
    for first, second in ((ratios[0], ratios[1]), (ratios[2], ratios[3])):
        bottom = first / (1 - first) * 1e3
        assert second == pytest.approx(bottom / (bottom + 3e3), rel=1e-5, abs=0)


def test_one_seed_repeats_and_another_differs_in_one_process(tmp_path):
    job = sample_job(tmp_path, (5, 6, 5), [{"top": "1k"}])
    outcomes = batch.run_job(job)
    ratios = [outcome.figures["ratio"] for outcome in outcomes]
    print(f"samples 5, 6, 5 in one process: ratios {ratios}")
    assert ratios[0] == ratios[2] != ratios[1]


def test_a_seed_option_would_undo_setseed(tmp_path):
    """The draw ngspice makes when the deck also sets the seed option: every sample alike."""
    job = sample_job(tmp_path, (5, 6), [{"top": "1k"}])
    title, body = job.deck.split("\n", 1)
    job.deck = f"{title}\n.option seed=5\n{body}"
    ratios = [outcome.figures["ratio"] for outcome in batch.run_job(job)]
    print(f"with .option seed=5, samples 5 and 6 give {ratios}")
    assert ratios[0] == ratios[1]


@pytest.mark.parametrize("stall_unit", [0, 3, 5])
def test_only_the_stalled_sample_of_a_trial_fails(tmp_path, monkeypatch, stall_unit):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 3.0)
    samples, trials = (1, 2, 3), [{"top": "1k"}, {"top": "2k"}]
    clean = [outcome.figures["ratio"]
             for outcome in batch.run_job(sample_job(tmp_path / "clean", samples, trials))]
    job = sample_job(tmp_path / "stall", samples, trials, stall_unit)
    print(f"running 3 samples of 2 trials, unit {stall_unit} loops, guard 3 s")
    outcomes = batch.run_job(job)
    for unit, outcome in enumerate(outcomes):
        print(f"unit {unit} ({job.unit(unit)[0].name}, trial {job.unit(unit)[1]}):"
              f" {outcome.figures} {outcome.problems}")
    point, trial = job.unit(stall_unit)
    for unit, outcome in enumerate(outcomes):
        if unit == stall_unit:
            assert outcome.figures["ratio"] is None
            assert outcome.problems[0].startswith(f"{point.name}: stopped by the stall guard"
                                                  f" after 3 s")
        else:
            assert outcome.figures["ratio"] == clean[unit]
            assert not outcome.problems

    # Units that ended before the stall are kept, the rest ran again alone with their seed
    for unit in range(job.units):
        assert (tmp_path / "stall" / f"trial_{unit}.log").exists() == (unit >= stall_unit)
    assert ngspice_in(tmp_path) == []


# Stopping the runner
def test_terminate_all_stops_every_process_and_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "STALL_GUARD_S", 300.0)
    jobs = [stall_job(tmp_path / f"job{number}", [True, False]) for number in range(4)]
    ended = {}

    def go():
        start = time.monotonic()
        try:
            batch.run(jobs, 2)
        except BaseException as error:
            ended["error"] = error
        ended["seconds"] = time.monotonic() - start

    worker = threading.Thread(target=go)
    worker.start()
    try:
        deadline = time.monotonic() + 30
        while len(ngspice_in(tmp_path)) < 2 and time.monotonic() < deadline:
            time.sleep(0.05)
        print(f"ngspice running: {ngspice_in(tmp_path)}")
        assert len(ngspice_in(tmp_path)) == 2
        start = time.monotonic()
        stopped = batch.terminate_all()
        worker.join(10)
        seconds = time.monotonic() - start
        print(f"stopped {stopped}, run ended {seconds:.2f} s after terminate_all with"
              f" {ended.get('error')!r}")
        assert not worker.is_alive() and seconds < 5
        assert isinstance(ended["error"], batch.BatchStopped)
        assert stopped == 2
        assert ngspice_in(tmp_path) == []
        assert not (tmp_path / "job2" / "batch.log").exists()
        assert not (tmp_path / "job3" / "batch.log").exists()

        # Refuse a new run until the runner resumes
        with pytest.raises(batch.BatchStopped):
            batch.run(jobs[:1], 1)
    finally:
        batch.resume()
    outcomes = batch.run([stall_job(tmp_path / "after", [False])], 1)
    print(f"after resume: {outcomes[0][0].figures}")
    assert outcomes[0][0].figures["ratio"] == pytest.approx(0.5, abs=0)


# Mismatch draws on the twin TIA
@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    return objective.build("sky130", "twin_tia", 3, str(tmp_path_factory.mktemp("objective")))


def cmrr_job(target, folder, sample, trials, sizing):
    point = batch.Point("cmrr", "tt", "tt", 1.8, 27.0, sample=sample)
    path = os.path.join(folder, "netlist.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(netlist.parametric("twin_tia", "sky130", sizing))
    text = target.deck_text(point, path, dict(netlist.counts(sizing)), trials)
    return batch.Job(point, folder, text, trials, ("cmrr_db",))


def test_one_seed_repeats_and_two_seeds_differ(sky130, tmp_path):
    sizing = blocks.load_sizing("twin_tia", "sky130")
    trial = {name: f"{value:.10g}" for name, value in netlist.parameters(sizing).items()}
    figures = {}
    for sample in (5, 6):
        job = cmrr_job(sky130, str(tmp_path / f"sample{sample}"), sample, [trial, trial], sizing)
        outcomes = batch.run_job(job)
        figures[sample] = [outcome.figures["cmrr_db"] for outcome in outcomes]
        print(f"sample {sample}: cmrr {figures[sample]} dB")
        assert not any(outcome.problems for outcome in outcomes)
    assert figures[5][0] == figures[5][1]
    assert figures[6][0] == figures[6][1]
    assert figures[5][0] != figures[6][0]


def test_sample_matches_a_fresh_run_at_its_seed(sky130, tmp_path):
    """The second trial of a batch draws the mismatch of a fresh run at the same seed."""
    sizing = blocks.load_sizing("twin_tia", "sky130")
    other = {group: dict(table) for group, table in sizing.items()}
    other["csda_tail"]["wn"] = 24.0
    first = {name: f"{value:.10g}" for name, value in netlist.parameters(other).items()}
    second = {name: f"{value:.10g}" for name, value in netlist.parameters(sizing).items()}
    batched = batch.run_job(cmrr_job(sky130, str(tmp_path / "batched"), 9, [first, second],
                                     sizing))
    fresh = batch.run_job(cmrr_job(sky130, str(tmp_path / "fresh"), 9, [second], sizing))
    print(f"batched {batched[1].figures}, fresh {fresh[0].figures}")
    assert batched[0].figures["cmrr_db"] != batched[1].figures["cmrr_db"]
    assert batched[1].figures["cmrr_db"] == fresh[0].figures["cmrr_db"]


def shared_job(target, folder, bench, samples, trials, sizing):
    """A job of one bench at tt, 27 C with every sample in one process, as the objective runs it."""
    point = batch.Point(bench, "tt", "tt", 1.8, 27.0)
    path = os.path.join(folder, "netlist.spice")
    os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(netlist.parametric("twin_tia", "sky130", sizing))
    text = target.deck_text(point, path, dict(netlist.counts(sizing)), trials, samples)
    return batch.Job(point, folder, text, trials, target.expected(bench), samples=samples)


def test_one_seed_twice_gives_equal_rf_and_two_seeds_differ_in_one_process(sky130, tmp_path):
    sizing = blocks.load_sizing("twin_tia", "sky130")
    trial = {name: f"{value:.10g}" for name, value in netlist.parameters(sizing).items()}
    job = shared_job(sky130, str(tmp_path), "gmrf", (5, 6, 5), [trial, trial], sizing)
    assert ".option seed" not in job.deck and "MC_MM_SWITCH=1" in job.deck
    outcomes = batch.run_job(job)
    rf = [outcome.figures["rf_ohm"] for outcome in outcomes]
    print(f"samples 5, 6, 5 of two equal trials in one process: Rf {rf} Ohm")
    assert not any(outcome.problems for outcome in outcomes)
    assert rf[0] == rf[1] == rf[4] == rf[5]
    assert rf[2] == rf[3] != rf[0]


def test_a_shared_process_draws_the_samples_of_a_process_each(sky130, tmp_path):
    """Each sample of a shared process gives the figure of a process of its own that is
    seeded as signoff seeds it, by the seed option and no setseed, on the same netlist."""
    sizing = blocks.load_sizing("twin_tia", "sky130")
    trial = {name: f"{value:.10g}" for name, value in netlist.parameters(sizing).items()}
    samples = (3, 9, 30)
    job = shared_job(sky130, str(tmp_path / "shared"), "cmrr", samples, [trial], sizing)
    shared = [outcome.figures["cmrr_db"] for outcome in batch.run_job(job)]
    own = []
    for sample in samples:
        point = batch.Point("cmrr", "tt", "tt", 1.8, 27.0, sample=sample)
        circuit, control, _ = sky130.circuit(point, os.path.join(tmp_path, "shared",
                                                                 "netlist.spice"),
                                             dict(netlist.counts(sizing)))
        header = sky130.header(point)
        assert f".option seed={sample}" in header
        text = "\n".join([f"* {point.name}, one process", header, *circuit, ".control",
                          f'echo "{batch.BEGIN} 0"', *control, f'echo "{batch.END} 0"',
                          ".endc", ".end", ""])
        folder = str(tmp_path / f"own{sample}")
        own.append(batch.run_job(batch.Job(point, folder, text, [{}], ("cmrr_db",)))[0]
                   .figures["cmrr_db"])
    print(f"samples {samples}: shared {shared} dB, own process {own} dB")
    assert shared == own
    assert len(set(shared)) == len(samples)


# Second simulation: the batch against one written netlist a run
def grid_sizing(kit):
    variables = space.load("twin_tia", kit)
    start = blocks.load_sizing("twin_tia", kit)
    return variables, space.sizing_of(variables,
                                      space.values_of(variables,
                                                      space.indexes_of(variables, start)))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_batch_matches_a_written_netlist(kit, tmp_path):
    """Trial 1 of a batch, reached by alterparam from another point with other finger
    counts, gives the figures of the ac deck run once on the netlist written with numbers."""
    variables, sizing = grid_sizing(kit)
    other = {group: dict(table) for group, table in sizing.items()}
    other["tia"]["nf"] = sizing["tia"]["nf"] + 1
    other["csda_tail"]["nf"] = sizing["csda_tail"]["nf"] + 1
    lengths = next(variable for variable in variables if variable.name == "csda_pair.ln")
    other["csda_pair"]["ln"] = lengths.values[1]
    other["csda_pair"]["lp"] = lengths.values[2]
    target = objective.build(kit, "twin_tia", 2, str(tmp_path / "objective"))
    point = next(point for point in target.points if point.name == "ac/ss_rlow/-40C")
    path = str(tmp_path / "netlist.spice")
    with open(path, "w") as handle:
        handle.write(netlist.parametric("twin_tia", kit, other))
    trials = [{name: f"{value:.10g}" for name, value in netlist.parameters(each).items()}
              for each in (other, sizing)]
    text = target.deck_text(point, path, dict(netlist.counts(sizing)), trials)
    batched = batch.run_job(batch.Job(point, str(tmp_path / "batch"), text, trials,
                                      ("zt_dbohm", "bw_mhz", "idd_ma"),
                                      tuple(target.kit_module.spiceinit())))

    # Run the committed bench once on the netlist with numbers
    cell = netlist.write("twin_tia", kit, sizing=sizing, source="the grid sizing")
    corner = deck.corners("twin_tia", kit)["ss_rlow"]
    fresh = deck.bench("twin_tia", "ac", cell, deck.header(kit, corner, -40),
                       str(tmp_path / "fresh"), deck.spiceinit(kit))
    print(f"{kit}: batch {batched[1].figures}, written {fresh}")
    assert not batched[1].problems
    for name in ("zt_dbohm", "bw_mhz", "idd_ma"):
        assert batched[1].figures[name] == pytest.approx(fresh[name], rel=1e-4, abs=0)
    assert batched[0].figures["idd_ma"] != pytest.approx(fresh["idd_ma"], rel=1e-3, abs=0)


def test_no_grid_size_sits_on_a_model_bin_edge():
    from wood import kits
    for kit_name in ("sky130", "sg13g2"):
        kit = kits.load(kit_name)
        for variable in space.load("twin_tia", kit_name):
            edges = {"finger_wn": "w", "finger_wp": "w", "ln": "l", "lp": "l"}.get(variable.key)
            if not edges:
                continue
            for value in variable.values:
                near = [edge for edge in kit.BIN_EDGES[edges] if abs(edge - value) < 0.005]
                assert not near, f"{kit_name} {variable.name} = {value} sits on bin edge {near}"
        print(f"{kit_name}: no size within 5 nm of a bin edge")

