"""Screening: a trial runs its mismatch samples only within reach of every nominal row"""

import json
import os
import shutil

import pytest

from wood import block as blocks
from wood.optimise import engines, log, objective, space
from wood.optimise.result import Evaluation
from wood.spice import batch

KITS = ("sky130", "sg13g2")
ROOT = blocks.root()
CASES = os.path.join(ROOT, "tests", "cases")

# Figures that clear every row with room to spare
GOOD = {"zt_dbohm": 70.0, "bw_mhz": 500.0, "idd_ma": 1.0, "zt_sense_ohm": 3000.0,
        "in_rms_na": 100.0, "cmrr_db": 40.0, "pm_deg": 60.0, "gm_rf_l": 5.0, "gm_rf_d": 5.0,
        "rf_ohm": 8000.0, "gm_l_s": 1e-3, "gm_d_s": 1e-3, "trip_l_v": 0.9, "trip_d_v": 0.9}

# Nominal rows, the bench and figure of each
ROWS = [("zt", "ac", "zt_dbohm"), ("bw", "ac", "bw_mhz"), ("noise", "noise", "in_rms_na"),
        ("cmrr", "cmrr", "cmrr_db"), ("pm", "loop", "pm_deg"), ("gm_rf_l", "gmrf", "gm_rf_l"),
        ("gm_rf_d", "gmrf", "gm_rf_d"), ("sense", "ac", "zt_sense_ohm")]
COLD = "ss_rlow/-40C"


@pytest.fixture(scope="module", params=KITS)
def target(request, tmp_path_factory):
    return objective.build(request.param, "twin_tia", 1,
                           str(tmp_path_factory.mktemp(f"screen_{request.param}")))


def row_of(target, name):
    return next(row for row in target.rows if row.name == name)


def evaluation_of(target, changes=(), samples=True):
    """Return a trial with good figures, CHANGES as (point, figure, value) in place."""
    figures = {point.name: dict(GOOD) for point in target.points
               if samples or point.sample is None}
    for point, name, value in changes:
        figures[point][name] = value
    return Evaluation({}, {}, 1500.0, {name: None for name in target.constraint_names},
                      figures=figures)


def screened(target, changes=(), cause=None):
    """Score a trial that ran its nominal points only, screened as the objective does."""
    evaluation = evaluation_of(target, changes, samples=False)
    evaluation.screened = cause or target.screening(evaluation)
    target.score(evaluation)
    return evaluation


def edge(row):
    """Return the worst value at the far side of a row's screening band."""
    return row.limit - row.screen if row.sense == "min" else row.limit + row.screen


# The committed bands
def test_every_nominal_row_has_a_screening_band_and_no_other_row_does(target):
    for row in target.rows:
        print(f"  {target.kit} {row.name}: limit {row.limit}, guard {row.guard},"
              f" screen {row.screen}")
        if row.nominal:
            assert row.screen is not None and row.screen >= 0
        else:
            assert row.screen is None
    names = {row.name for row in target.rows if row.nominal}
    expected = {name for name, _, _ in ROWS}
    if target.kit == "sky130":
        expected |= {"zt_tt_ff", "bw_tt_ff", "noise_tt_ff", "cmrr_tt_ff", "zt_low_supply",
                     "bw_low_supply", "noise_low_supply", "cmrr_low_supply",
                     "zt_tt_rcorners", "bw_tt_rcorners", "noise_tt_rcorners",
                     "cmrr_tt_rcorners"}
    assert names == expected


def test_screening_bands_never_move_a_limit(target):
    limits = {entry["name"]: entry for entry in target.limits["spec"]}
    for row in target.rows:
        if row.name in limits:
            assert row.limit == limits[row.name][row.sense]


@pytest.mark.parametrize("case, message", [
    ("no_bw", "row bw has no screening band in [screen] of variables.toml"),
    ("no_table", "variables.toml of twin_tia has no [screen] table"),
    ("negative", "screen.cmrr = -3.0 is not a band of 0 or more"),
    ("text", "screen.bw = '80 MHz' is not a band of 0 or more"),
])
@pytest.mark.parametrize("kit", KITS)
def test_a_missing_or_garbled_band_stops_the_objective(tmp_path, case, message, kit):
    block = tmp_path / "blocks" / "twin_tia"
    os.makedirs(block)
    shutil.copy(os.path.join(ROOT, "blocks", "twin_tia", "topology.py"), block)
    shutil.copytree(os.path.join(ROOT, "blocks", "twin_tia", "benches"), block / "benches")
    shutil.copy(os.path.join(CASES, f"screen_{case}.toml"), block / "variables.toml")
    shutil.copytree(os.path.join(ROOT, "signoff"), tmp_path / "signoff")
    with pytest.raises(objective.ObjectiveError) as caught:
        objective.build(kit, "twin_tia", 1, str(tmp_path / "runs"), str(tmp_path))
    print(f"{kit} {case}: {caught.value}")
    assert str(caught.value) == message


# Just inside and just outside the band
@pytest.mark.parametrize("name, bench, figure", ROWS, ids=[row[0] for row in ROWS])
def test_a_row_just_inside_its_band_runs_and_just_outside_is_screened(target, name, bench,
                                                                      figure):
    row = row_of(target, name)
    step = 1e-6 * max(abs(row.limit), 1e-3)
    worse = -step if row.sense == "min" else step
    point = f"{bench}/{COLD}"
    at_edge = evaluation_of(target, [(point, figure, edge(row))], samples=False)
    inside = evaluation_of(target, [(point, figure, edge(row) - worse)], samples=False)
    outside = evaluation_of(target, [(point, figure, edge(row) + worse)], samples=False)
    found = [target.screening(each) for each in (at_edge, inside, outside)]
    print(f"{target.kit} {name} ({row.sense} {row.limit}, band {row.screen}): at"
          f" {edge(row):g} {found[0]}, inside {found[1]}, outside {found[2]}")
    assert found[:2] == [None, None]
    assert found[2] == name


@pytest.mark.parametrize("name, value", [("bw", 500.0 - 1e-6), ("noise", 100.0 + 1e-6)])
def test_a_whole_row_part_at_a_fast_corner_screens_by_the_whole_row(name, value):
    target = objective.build("sky130", "twin_tia", 1, "/nonexistent")
    row = row_of(target, name)
    worse = -1e-3 if row.sense == "min" else 1e-3
    figure = {"bw": "bw_mhz", "noise": "in_rms_na"}[name]
    bench = {"bw": "ac", "noise": "noise"}[name]
    evaluation = evaluation_of(target, [(f"{bench}/ff_rhigh/-40C", figure, edge(row) + worse)],
                               samples=False)
    cause = target.screening(evaluation)
    print(f"sky130 {name} past its band at ff_rhigh, -40 C: screened by {cause}")
    assert cause == name


@pytest.mark.parametrize("order", ["bw worse", "cmrr worse"])
def test_the_cause_is_the_row_of_least_margin(target, order):
    bw, cmrr = (200.0, 26.0) if order == "bw worse" else (310.0, 10.0)
    evaluation = evaluation_of(target, [(f"ac/{COLD}", "bw_mhz", bw),
                                        (f"cmrr/{COLD}", "cmrr_db", cmrr)], samples=False)
    target.score(evaluation)
    margins = {name: evaluation.constraints[name] for name in ("bw", "cmrr")}
    cause = target.screening(evaluation)
    print(f"{target.kit} bw {bw} MHz, cmrr {cmrr} dB, margins {margins}: screened by {cause}")
    assert cause == min(margins, key=margins.get)


def test_a_missing_nominal_figure_screens_nothing(target):
    evaluation = evaluation_of(target, [(f"ac/{COLD}", "bw_mhz", None)], samples=False)
    print(f"{target.kit}: bw missing at {COLD}, screened by {target.screening(evaluation)}")
    assert target.screening(evaluation) is None


# Stand-in margins of the mismatch rows
def mismatch_rows(target):
    return [row.name for row in target.rows if row.mismatch]


@pytest.mark.parametrize("cmrr, expected", [(27.0, "cmrr"), (40.0, "zt")])
def test_the_stand_in_is_the_lesser_of_nominal_cmrr_and_the_cause(target, cmrr, expected):
    evaluation = screened(target, [(f"ac/{COLD}", "zt_dbohm", 56.99),
                                   (f"cmrr/{COLD}", "cmrr_db", cmrr)])
    print(f"{target.kit} zt 56.99 dBOhm, cmrr {cmrr} dB: screened by {evaluation.screened},"
          f" margins zt {evaluation.constraints['zt']:.4f},"
          f" cmrr {evaluation.constraints['cmrr']:.4f}")
    assert evaluation.screened == "zt"
    for name in mismatch_rows(target):
        assert evaluation.constraints[name] == evaluation.constraints[expected]
        assert evaluation.worst[name]["note"] == "not run, screened"
        assert evaluation.worst[name]["screened_by"] == "zt"
        assert evaluation.worst[name]["value"] is None
    assert not evaluation.problems


def test_a_screened_trial_is_never_feasible(target):
    evaluation = screened(target, cause="bw")
    print(f"{target.kit}: margins {evaluation.constraints}")
    assert all(margin >= 0 for margin in evaluation.constraints.values())
    assert not evaluation.feasible


def test_a_feasible_trial_is_never_screened(target):
    """Every nominal row at its limit plus its guard band: feasible, and its samples run."""
    changes = []
    for name, bench, figure in ROWS:
        row = row_of(target, name)
        at = row.limit + row.guard if row.sense == "min" else row.limit - row.guard
        changes.append((f"{bench}/{COLD}", figure, at))
    evaluation = evaluation_of(target, changes)
    target.score(evaluation)
    print(f"{target.kit}: margins {evaluation.constraints}")
    assert evaluation.feasible
    assert target.screening(evaluation) is None


# Ranking against measured trials
def trial(count, evaluation):
    return engines.Trial(count, "optuna", "tpe", count - 1, None, evaluation)


@pytest.mark.parametrize("sample_cmrr", [0.0, 20.0, 45.0])
def test_a_screened_trial_never_ranks_above_a_measured_one(target, sample_cmrr):
    bad = [(f"ac/{COLD}", "bw_mhz", 250.0)]
    shut = screened(target, bad)
    measured = evaluation_of(target, bad + [(point.name, "cmrr_db", sample_cmrr)
                                            for point in target.points
                                            if point.sample is not None])
    target.score(measured)
    names = target.constraint_names
    nominal = [row.name for row in target.rows if not row.mismatch]
    assert [shut.constraints[name] for name in nominal] == [measured.constraints[name]
                                                            for name in nominal]
    print(f"{target.kit}: screened shortfall {engines.shortfall(shut, names):.4f}, measured"
          f" with sample cmrr {sample_cmrr} dB {engines.shortfall(measured, names):.4f}")
    assert shut.screened == "bw" and not shut.feasible and not measured.feasible
    for trials in ([trial(1, shut), trial(2, measured)], [trial(1, measured),
                                                          trial(2, shut)]):
        assert engines.best(trials, names).evaluation is measured
    assert engines.best([trial(1, shut)], names).evaluation is shut


def test_the_review_case_falls_further_short_than_the_measured_trial():
    """A trial screened for a nominal bw of 375 MHz against trial 136 of the 200-trial
    SG13G2 run, which fell short by 0.124 in all.

    With the 70 MHz bw band of today the bw margin is (375 - 470)/400 = -0.2375, and
    both mismatch rows take it as their stand-in, where the nominal cmrr margin would
    have added nothing.
    """
    target = objective.build("sg13g2", "twin_tia", 1, "/nonexistent")
    evaluation = screened(target, [(f"ac/{COLD}", "bw_mhz", 375.0)], cause="bw")
    names = target.constraint_names
    nominal_cmrr = evaluation.constraints["cmrr"]
    mismatch = ("cmrr_mismatch", "cmrr_mismatch_corners")
    old = sum(-margin for name, margin in evaluation.constraints.items()
              if name not in mismatch and margin < 0) + max(-nominal_cmrr, 0)
    found = engines.shortfall(evaluation, names)
    print(f"bw margin {evaluation.constraints['bw']:.4f}, shortfall {found:.4f}, with the"
          f" nominal cmrr margin as the stand-in {old:.4f}")
    assert evaluation.constraints["bw"] == pytest.approx(-0.2375)
    assert old == pytest.approx(0.2375)
    assert found == pytest.approx(0.7125)
    assert found > 0.124


def test_the_progress_names_the_screening_row_rather_than_its_stand_in(target):
    evaluation = screened(target, [(f"gmrf/{COLD}", "gm_rf_l", 2.0)])
    words = engines.furthest(evaluation, target.constraint_names)
    print(f"{target.kit}: {words}")
    assert evaluation.screened == "gm_rf_l"
    assert words == "gm_rf_l is furthest from holding (margin -0.333)"


# The log
def test_the_log_marks_the_rows_not_run_and_reads_back_screened(target):
    evaluation = screened(target, [(f"noise/{COLD}", "in_rms_na", 400.0)])
    record = log.record(trial(3, evaluation), target, 1)
    text = log.line(record)
    entry = json.loads(text)
    for name in mismatch_rows(target):
        print(f"{target.kit} {name}: {entry['worst'][name]}, margin {entry['margins'][name]}")
        assert entry["worst"][name]["note"] == "not run, screened"
        assert entry["worst"][name]["screened_by"] == "noise"
    assert entry["feasible"] is False

    # Read back from the log, the trial is screened and writes the same line
    again = log.evaluation(entry, evaluation.values)
    assert again.screened == "noise" and not again.feasible
    assert log.line(log.record(trial(3, again), target, 1)) == text


def test_a_log_line_with_two_screening_rows_is_refused(target):
    entry = json.loads(log.line(log.record(trial(1, screened(target, cause="bw")), target, 1)))
    entry["worst"]["zt"]["screened_by"] = "cmrr"
    with pytest.raises(log.LogError) as caught:
        log.evaluation(entry, {})
    print(caught.value)
    assert "two screening rows" in str(caught.value)


# A batch through the objective, with the batch runner faked
def fake_runner(plan, calls):
    """Return a batch.run that answers each unit with plan(tia_nf, point) and logs its jobs."""
    def run(jobs, workers):
        calls.append(jobs)
        results = []
        for job in jobs:
            outcomes = []
            for unit in range(job.units):
                point, index = job.unit(unit)
                figures = plan(int(job.trials[index].get("tia_nf", 0)), point)
                wanted = ("pm_deg",) if point.bench == "loop" else job.expected
                outcomes.append(batch.Outcome({name: figures[name] for name in wanted}))
            results.append(outcomes)
        return results
    return run


def batch_trials(target, counts):
    """Return trials of the start sizing, one for each TIA finger count."""
    start = space.indexes_of(target.variables, blocks.load_sizing("twin_tia", target.kit))
    values = space.values_of(target.variables, start)
    return [dict(values, **{"tia.nf": count}) for count in counts]


@pytest.fixture
def faked(target, monkeypatch):
    """The target with a fake runner: nf 4 misses bw far, nf 5 just inside the band."""
    row = row_of(target, "bw")

    def plan(count, point):
        figures = dict(GOOD)
        if point.name == f"ac/{COLD}":
            figures["bw_mhz"] = {4: edge(row) - 1.0, 5: edge(row) + 1.0}.get(count, 500.0)
        return figures

    calls = []
    monkeypatch.setattr(batch, "run", fake_runner(plan, calls))
    return target, calls


def test_a_batch_runs_its_nominal_points_first_and_samples_only_within_reach(faked):
    target, calls = faked
    evaluations = target.evaluate(batch_trials(target, [6, 4, 5]))
    good, far, near = evaluations
    for count, evaluation in zip((6, 4, 5), evaluations):
        print(f"{target.kit} nf {count}: screened {evaluation.screened}, feasible"
              f" {evaluation.feasible}, {len(evaluation.figures)} points")
    assert len(calls) == 2
    assert all(job.samples == (None,) for job in calls[0])
    assert {job.point.name for job in calls[0]} == {point.name for point in target.points
                                                    if point.sample is None}
    assert all(None not in job.samples and len(job.samples) == 30 for job in calls[1])
    groups = {(point.bench, point.corner, point.temp) for point in target.points
              if point.sample is not None}
    assert len(calls[1]) == 2 * len(groups)
    assert all(job.trials == [{}] for job in calls[1])
    assert all(".param tia_wn" not in job.deck for job in calls[1])
    ran = {os.path.basename(os.path.dirname(job.folder)) for job in calls[1]}
    assert ran == {"trial_0", "trial_2"}

    # The trial in reach and the good one ran every sample, the far one none
    everything = {point.name for point in target.points}
    nominal = {point.name for point in target.points if point.sample is None}
    assert set(good.figures) == set(near.figures) == set(good.points) == everything
    assert set(far.figures) == set(far.points) == nominal
    assert good.feasible and good.screened is None
    assert near.screened is None and not near.feasible
    assert far.screened == "bw" and not far.feasible
    assert not any(evaluation.problems for evaluation in evaluations)


def test_screening_off_runs_every_trial_fully(faked):
    target, calls = faked
    evaluations = target.evaluate(batch_trials(target, [4, 6]), screen=False)
    print(f"{target.kit}: screened {[evaluation.screened for evaluation in evaluations]},"
          f" {len(calls[1])} sample jobs")
    assert [evaluation.screened for evaluation in evaluations] == [None, None]
    assert {os.path.basename(os.path.dirname(job.folder)) for job in calls[1]} == {
        "trial_0", "trial_1"}
    assert all(len(evaluation.figures) == len(target.points) for evaluation in evaluations)


def test_a_batch_screened_out_whole_runs_no_sample(faked):
    target, calls = faked
    evaluations = target.evaluate(batch_trials(target, [4, 4]))
    print(f"{target.kit}: {len(calls)} runner calls, jobs {[len(jobs) for jobs in calls]}")
    assert [evaluation.screened for evaluation in evaluations] == ["bw", "bw"]
    assert len(calls) == 1 or calls[1] == []


def test_the_progress_line_counts_screened_trials(faked):
    target, _ = faked
    lines = []
    tracker = engines.Tracker(target, "optuna", "tpe", 3, 3, 1, None, lines.append)
    variables = target.variables
    rows = [space.indexes_of(variables, space.sizing_of(variables, values))
            for values in batch_trials(target, [4, 6, 5])]
    tracker.evaluate(rows, [0, 1, 2])
    print(lines)
    assert lines == [f"optuna, search: 3/3 trials, 1 feasible, 1 screened, best area"
                     f" {tracker.best.evaluation.area:.1f} um2 (trial 2)"]
