"""Refinement around the best trial, on analytic objectives"""

import os
import tomllib

import pytest

from test_size import FakeObjective
from wood import block as blocks
from wood import size
from wood.optimise import engines, log, refine, space
from wood.optimise.result import Evaluation

GRID = tuple(range(21))


class Diagonal:
    """Three grid variables a, b and c of 0 to 20. Feasible where a equals b and a + b is 20
    or more, area a + b + c + 1.

    A single step of a or b trades the pair margin against the sum margin exactly, so
    the shortfall never falls, and only a and b moved together close it.
    """

    def __init__(self):
        self.kit, self.block = None, "diagonal"
        self.variables = [space.Variable("g", key, GRID) for key in ("a", "b", "c")]
        self.constraint_names = ["pair", "sum"]
        self.calls = []
        self.asked = []

    def evaluate(self, batch):
        self.calls.append(len(batch))
        self.asked += [tuple(values[variable.name] for variable in self.variables)
                       for values in batch]
        return [self.score(values) for values in batch]

    def area(self, values):
        return float(values["g.a"] + values["g.b"] + values["g.c"] + 1)

    def score(self, values):
        a, b = values["g.a"], values["g.b"]
        margins = {"pair": -abs(a - b) / 20, "sum": (a + b) / 20 - 1}
        return Evaluation(dict(values), {"g": dict(values)}, self.area(values), margins)


class Flat(Diagonal):
    """Feasible everywhere, with the area of a + b + c + 1, so that equal areas tie."""

    def score(self, values):
        return Evaluation(dict(values), {"g": dict(values)}, self.area(values),
                          {"pair": 0.0, "sum": 0.0})


class Split(Diagonal):
    """Feasible at a of 15 or more, at any area. Below it, short by (15 - a) / 100 + c / 1000."""

    def score(self, values):
        short = values["g.a"] < 15
        margins = {"pair": min(0.0, (values["g.a"] - 15) / 100),
                   "sum": -values["g.c"] / 1000 if short else 0.0}
        return Evaluation(dict(values), {"g": dict(values)}, self.area(values), margins)


def refined(objective, starts, trials, batch=4, seed=3, refine=None, path=None):
    """Run the refinement alone (or after the engine's share when refine < trials)."""
    refine = trials if refine is None else refine
    lines = []
    outcome = engines.run("optuna", objective, trials, seed, batch, starts=starts,
                          refine=refine, log=path, progress=lines.append)
    for text in lines:
        print(f"  {text}")
    return outcome, lines


def neighbours(centre, row):
    return sum(1 for old, new in zip(centre, row) if old != new) == 1


# The grid and the budget
@pytest.mark.parametrize("corner", [(0, 0, 0), (20, 20, 20), (0, 20, 0)],
                         ids=["lower", "upper", "mixed"])
def test_refinement_never_leaves_the_grid(corner):
    objective = Diagonal()
    outcome, _ = refined(objective, [list(corner)], 60)
    print(f"{len(objective.asked)} points asked from the corner {corner}")
    assert len(objective.asked) == 60
    assert all(index in GRID for row in objective.asked for index in row)
    assert all(0 <= index <= 20 for trial in outcome.trials for index in trial.row)


@pytest.mark.parametrize("trials, refine", [(1, 1), (5, 5), (6, 4), (13, 13), (30, 12)],
                         ids=["one", "inside-a-batch", "two-of-a-batch", "thirteen",
                              "after-the-search"])
def test_refinement_stops_exactly_at_the_budget(trials, refine):
    objective = Diagonal()
    outcome, _ = refined(objective, [[3, 3, 0]], trials, refine=refine)
    print(f"budget {trials} ({refine} refinement), objective calls {objective.calls}")
    assert len(outcome.trials) == trials
    assert sum(objective.calls) == trials
    assert max(objective.calls) <= 4
    assert outcome.stopped is None
    phases = [trial.phase for trial in outcome.trials]
    assert phases.count("refine") == refine - (1 if refine == trials else 0)


def test_a_bad_refine_count_is_refused():
    for refine in (-1, 9, 2.5):
        print(f"refine {refine!r} of 8 trials")
        with pytest.raises(engines.EngineError, match="refine must be a whole number from 0"):
            engines.run("optuna", Diagonal(), 8, 3, 4, starts=[[3, 3, 0]], refine=refine)


def test_the_refinement_takes_what_the_engine_leaves(monkeypatch):
    objective = FakeObjective()
    starts = [[0] * len(objective.variables)]
    lines = []

    # Stand in a SciPy run that converges after its first trial
    def short(tracker, starts, seed):
        tracker.evaluate(starts, [0])
        return "differential evolution ended (converged)"

    monkeypatch.setattr(engines, "run_scipy", short)
    outcome = engines.run("scipy", objective, 10, 3, 5, starts=starts, refine=4,
                          progress=lines.append)
    print("\n".join(lines))
    assert len(outcome.trials) == 10
    assert [trial.phase for trial in outcome.trials] == ["start"] + ["refine"] * 9
    assert ("scipy: the search ended after 1 trials, differential evolution ended"
            " (converged), so the refinement takes the 9 left") in lines
    assert outcome.stopped is None


# The centre
@pytest.mark.parametrize("order", ["feasible first", "infeasible first"])
def test_a_feasible_centre_wins_over_a_less_violating_one(order):
    feasible, short = [18, 0, 9], [14, 9, 0]
    objective = Split()
    starts = [feasible, short] if order == "feasible first" else [short, feasible]
    outcome, _ = refined(objective, starts, 6)
    scored = {trial.row: trial.evaluation for trial in outcome.trials}
    assert scored[tuple(feasible)].feasible and not scored[tuple(short)].feasible
    assert scored[tuple(short)].area < scored[tuple(feasible)].area
    first = [trial.row for trial in outcome.trials if trial.phase == "refine"]
    print(f"first refinement batch {first}")
    assert all(neighbours(feasible, row) for row in first)


@pytest.mark.parametrize("order", ["earlier first", "later first"])
def test_equal_areas_tie_to_the_earlier_trial(order):
    one, other = [5, 5, 5], [8, 2, 5]
    starts = [one, other] if order == "earlier first" else [other, one]
    objective = Flat()
    outcome, _ = refined(objective, starts, 6)
    assert outcome.trials[0].evaluation.area == outcome.trials[1].evaluation.area
    first = [trial.row for trial in outcome.trials if trial.phase == "refine"]
    print(f"{order}: first refinement batch {first}")
    assert all(neighbours(starts[0], row) for row in first)


@pytest.mark.parametrize("order", ["smaller first", "smaller second"])
def test_the_smaller_area_is_the_centre_in_either_order(order):
    small, large = [4, 4, 4], [9, 1, 7]
    starts = [small, large] if order == "smaller first" else [large, small]
    outcome, _ = refined(Flat(), starts, 6)
    first = [trial.row for trial in outcome.trials if trial.phase == "refine"]
    print(f"{order}: first refinement batch {first}")
    assert all(neighbours(small, row) for row in first)


def test_a_feasible_centre_probes_each_variable_then_tries_the_least_area():
    # One step down of each of a, b and c (area 30 each) gives every slope, then the
    # rest go by area, least first (27, four steps down)
    objective = Flat()
    outcome, _ = refined(objective, [[10, 10, 10]], 5)
    rows = [trial.row for trial in outcome.trials[1:]]
    areas = [trial.evaluation.area for trial in outcome.trials[1:]]
    print(f"first batch {rows}, areas {areas}")
    assert sorted(rows[:3]) == [(9, 10, 10), (10, 9, 10), (10, 10, 9)]
    assert areas == [30.0, 30.0, 30.0, 27.0]


@pytest.mark.parametrize("reverse", [False, True])
def test_probe_first_takes_the_shortest_step_of_each_variable(reverse):
    moves = [refine.Move((0,), (4, 0), 0), refine.Move((1,), (-1, 0), 0),
             refine.Move((2,), (1, 0), 0), refine.Move((3,), (0, 2), 1),
             refine.Move((4,), (1, 1), None)]
    moves = moves[::-1] if reverse else moves
    ordered = refine.probe_first(moves)
    print([move.delta for move in ordered])
    assert [move.variable for move in ordered[:2]] == ([1, 0] if reverse else [0, 1])
    assert abs(ordered[[move.variable for move in ordered].index(0)].delta[0]) == 1
    assert ordered[2:] == [move for move in moves if move not in ordered[:2]]


def test_an_infeasible_centre_tries_the_moves_that_cut_the_shortfall_first():
    # Trials 1 to 3 cut the shortfall by raising a, so the first refinement move raises a
    objective = Split()
    outcome, _ = refined(objective, [[2, 9, 9], [4, 9, 9], [6, 9, 9]], 4, batch=1)
    move = outcome.trials[3].row
    print(f"first refinement move {move}")
    assert move[1:] == (9, 9) and move[0] > 6


# Scored points and stalls
def test_a_point_already_scored_is_never_simulated_again():
    objective = Diagonal()
    centre = [10, 10, 0]
    around = [centre] + [[10 + step, 10, 0] for step in (1, -1, 2, -2, 4, -4)]
    outcome, _ = refined(objective, around, 60, refine=60 - len(around))
    print(f"{len(objective.asked)} points asked, {len(set(objective.asked))} of them apart")
    assert len(objective.asked) == 60
    assert len(set(objective.asked)) == len(objective.asked)


def test_the_refinement_ends_when_no_new_point_is_left():
    objective = Diagonal()
    objective.variables = [space.Variable("g", key, (0, 1)) for key in ("a", "b", "c")]
    outcome, lines = refined(objective, [[0, 0, 0]], 20)
    print(f"{len(outcome.trials)} trials: {outcome.stopped}")
    assert len(outcome.trials) == 8
    assert outcome.stopped.startswith("the refinement found no new point near trial")
    assert lines[-1].startswith("optuna: stopped after 8 of 20 trials, the refinement")


def test_moves_of_several_variables_get_past_a_single_step_stall():
    objective = Diagonal()
    outcome, _ = refined(objective, [[3, 3, 0]], 160)
    best = outcome.best
    print(f"best trial {best.count} at {best.row}, area {best.evaluation.area},"
          f" feasible {best.evaluation.feasible}")
    assert best.evaluation.feasible
    assert best.row == (10, 10, 0)

    # No single step from the start cut the shortfall
    start = outcome.trials[0]
    names = objective.constraint_names
    first = next(trial for trial in outcome.trials
                 if engines.shortfall(trial.evaluation, names)
                 < engines.shortfall(start.evaluation, names))
    moved = sum(1 for old, new in zip(start.row, first.row) if old != new)
    print(f"first cut of the shortfall: trial {first.count} at {first.row}, {moved} variables")
    assert moved >= 2


def test_same_seed_refines_the_same_way_and_another_differs(tmp_path):
    texts = {}
    for name, seed in (("first", 4), ("again", 4), ("other", 5)):
        path = tmp_path / f"{name}.jsonl"
        refined(Diagonal(), [[3, 3, 0]], 40, seed=seed, path=str(path))
        texts[name] = path.read_bytes()
    assert texts["first"] == texts["again"]
    assert texts["first"] != texts["other"]


# Phases
@pytest.mark.parametrize("engine, sampler", [("optuna", "tpe"), ("optuna", "nsga2"),
                                             ("optuna", "random"), ("pymoo", "tpe"),
                                             ("scipy", "tpe")],
                         ids=["optuna-tpe", "optuna-nsga2", "optuna-random", "pymoo", "scipy"])
def test_every_log_line_names_its_phase(tmp_path, engine, sampler):
    objective = FakeObjective()
    start = [0] * len(objective.variables)
    lines = []
    path = tmp_path / "trials.jsonl"
    engines.run(engine, objective, 20, 3, 5, starts=[start], sampler=sampler, log=str(path),
                refine=8, progress=lines.append)
    print("\n".join(lines))
    phases = [entry["phase"] for entry in log.read(path)]
    assert phases == ["start"] + ["search"] * 11 + ["refine"] * 8
    assert lines[0].startswith(f"{engine}, start and search: 5/20 trials")
    assert lines[-1].startswith(f"{engine}, refine: 20/20 trials")


def size_run(tmp_path, capsys, objective, *options):
    argv = ["--output", str(tmp_path / "out"), "--trials", "10", "--batch", "4", "--seed", "2",
            *options]
    print(f"wood size {' '.join(argv)}")
    status = size.main(argv, build=lambda *arguments: objective)
    output = capsys.readouterr().out
    print(output)
    with open(tmp_path / "out" / "run.toml", "rb") as handle:
        return status, output.splitlines(), tomllib.load(handle)


def test_the_command_prints_and_records_the_first_feasible_trial_and_the_phases(tmp_path,
                                                                              capsys):
    status, lines, header = size_run(tmp_path, capsys, FakeObjective())
    entries = log.read(tmp_path / "out" / "trials.jsonl")
    first = next(entry for entry in entries if entry["feasible"])
    assert status == 0
    assert header["refine"] == 4
    assert header["phases"] == {"start": 1, "search": 5, "refine": 4}
    assert header["first_feasible"] == first["trial"]
    assert f"size: first feasible trial {first['trial']}, {first['phase']} phase" in lines
    assert "size: trials by phase, start 1, search 5, refine 4" in lines
    assert f", {header['best_phase']} phase, area" in lines[-1]


def test_the_command_records_none_feasible(tmp_path, capsys):
    status, lines, header = size_run(tmp_path, capsys, FakeObjective(bw_scale=1e9),
                                     "--refine", "0")
    assert status == 1
    assert header["first_feasible"] == "none" and "first_feasible_phase" not in header
    assert header["phases"] == {"start": 1, "search": 9, "refine": 0}
    assert "size: no trial is feasible" in lines
    assert lines[-1].startswith(f"size: none of 10 trials is feasible, trial {header['best']}"
                                f" ({header['best_phase']} phase) falls least short")


# The objective's own area
def test_the_objective_area_is_the_area_model_alone(tmp_path):
    from wood import area as areas
    from wood.optimise import objective as objectives

    built = objectives.build("sky130", "twin_tia", 1, str(tmp_path / "spice"))
    with open(os.path.join(blocks.root(), "blocks", "twin_tia", "seed_sky130.toml"),
              "rb") as handle:
        start = space.indexes_of(built.variables, tomllib.load(handle))
    values = space.values_of(built.variables, start)
    expected = areas.estimate("twin_tia", "sky130", space.sizing_of(built.variables, values)).total
    print(f"seed point on the grid: {built.area(values):.3f} um2, model {expected:.3f} um2")
    assert built.area(values) == expected

    # A size the kit refuses has no area, and a missing value is refused
    first = built.variables[0].name
    assert built.area({**values, first: -1.0}) == float("inf")
    with pytest.raises(space.SpaceError, match=f"no value for {first}"):
        built.area({name: value for name, value in values.items() if name != first})


# Linearised moves
def test_a_linearised_move_reaches_the_diagonal_within_two_batches_of_the_probe():
    # The probe of three single steps gives both margins' slopes, and the solved move
    # raises a and b together, where single steps alone first succeeded at trial 40
    objective = Diagonal()
    outcome, _ = refined(objective, [[3, 3, 0]], 40)
    first = next((trial for trial in outcome.trials if trial.evaluation.feasible), None)
    print(f"first feasible trial {first.count if first else None} at"
          f" {first.row if first else None}")
    assert first is not None and first.count <= 12
    assert first.row[0] == first.row[1] and first.row[0] + first.row[1] >= 20


def trial_at(count, row, margins, worst=None, area=10.0):
    evaluation = Evaluation({}, {}, area, dict(margins), worst or {})
    return engines.Trial(count, "optuna", "tpe", count, None, evaluation, "search", tuple(row))


class Tracker:
    def __init__(self, trials):
        self.objective = Diagonal()
        self.names = self.objective.constraint_names
        self.trials = trials


@pytest.mark.parametrize("margin, worst, expected", [
    (-0.25, {}, -0.25),
    (None, {}, None),
    (float("nan"), {}, None),
    (-0.25, {"pair": {"screened_by": "sum", "note": "not run, screened"}}, None),
])
def test_measured_takes_simulated_margins_only(margin, worst, expected):
    evaluation = Evaluation({}, {}, 1.0, {"pair": margin}, worst)
    print(f"margin {margin} with worst {worst}")
    assert refine.measured(evaluation, "pair") == expected


@pytest.mark.parametrize("order", ["centre first", "neighbour first"])
def test_slopes_come_from_the_nearest_neighbour_and_skip_stand_ins(order):
    centre = trial_at(1, (5, 5, 5), {"pair": -0.2, "sum": -0.1})
    near = trial_at(2, (7, 5, 5), {"pair": -0.1, "sum": 0.1})
    far = trial_at(3, (1, 5, 5), {"pair": -0.9, "sum": -0.9})
    stand_in = trial_at(4, (5, 6, 5), {"pair": -0.5, "sum": 0.0},
                        {"pair": {"screened_by": "sum"}})
    trials = [centre, near, far, stand_in] if order == "centre first" else [
        stand_in, far, near, centre]
    refinement = refine.Refinement(Tracker(trials), 3)
    refinement.centre = centre
    slopes = refinement.margin_slopes()
    print(f"{order}: slopes by constraint and variable {slopes.tolist()}")

    # a: from the neighbour 2 points up, never the one 4 points down
    assert slopes[0][0] == pytest.approx(0.05) and slopes[1][0] == pytest.approx(0.1)

    # b: the stand-in gives pair no slope, sum its own
    assert slopes[0][1] == 0.0 and slopes[1][1] == pytest.approx(0.1)

    # c: no neighbour
    assert slopes[0][2] == 0.0 and slopes[1][2] == 0.0
