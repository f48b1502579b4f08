"""Sizing engines"""

import contextlib
import math
import signal
import threading
from dataclasses import dataclass, field

import numpy as np

from wood.optimise import log as trial_log
from wood.optimise import space
from wood.optimise.result import UNSCORED, Evaluation

ENGINES = ("optuna", "pymoo", "scipy")
SAMPLERS = ("tpe", "nsga2", "random")
PHASES = ("start", "search", "refine")

# Area given to the engines for a trial whose area is not finite (um2)
STAND_IN_AREA = 1e30

# Least population of each population method. A smaller batch is raised to it.
LEAST_POPULATION = {"nsga2": 4, "ga": 4, "de": 5}


class EngineError(Exception):
    pass


class Interrupted(BaseException):
    """SIGINT or SIGTERM stopped the run; done is the count of trials logged by then."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number
        self.done = 0

    @property
    def status(self):
        return 128 + self.number


class Signals:
    """Turn SIGINT and SIGTERM into Interrupted where the run can stop cleanly.

    While the objective runs, a signal raises at once, after stop() (which ends
    the ngspice processes of the real objective). Anywhere else it waits for the
    tracker's next check, so that no log line or Optuna tell is cut in half. A
    second signal while one waits raises at once, wherever the run is. A signal
    that the parent ignores stays ignored, and outside the main thread nothing is
    caught.
    """

    def __init__(self, stop=None):
        self.stop = stop
        self.open = False
        self.pending = None
        self.previous = {}

    def __enter__(self):
        if threading.current_thread() is not threading.main_thread():
            return self
        for number in (signal.SIGINT, signal.SIGTERM):
            if signal.getsignal(number) is not signal.SIG_IGN:
                self.previous[number] = signal.signal(number, self.handle)
        return self

    def __exit__(self, *exception):
        for number, handler in self.previous.items():
            signal.signal(number, handler)

    def handle(self, number, frame):
        again = self.pending is not None
        if not again:
            self.pending = number
        if self.open or again:
            self.interrupt()

    def interrupt(self):
        self.open = False
        if self.stop:
            self.stop()
        raise Interrupted(self.pending)

    def check(self):
        if self.pending is not None:
            self.interrupt()

    @contextlib.contextmanager
    def running(self):
        """Let a signal raise at once inside the block."""
        self.check()
        self.open = True
        try:
            yield
        finally:
            self.open = False


class NoSignals:
    """Signals as the engines see them outside the size command: none at all."""

    def check(self):
        pass

    def running(self):
        return contextlib.nullcontext()


@dataclass
class Trial:
    count: int
    engine: str
    method: str
    number: int
    generation: int | None
    evaluation: Evaluation
    phase: str = "search"
    row: tuple = ()


@dataclass
class Outcome:
    engine: str
    method: str
    seed: int
    budget: int
    trials: list = field(default_factory=list)
    best: Trial | None = None
    stopped: str | None = None


def method_of(engine, sampler):
    return {"optuna": sampler, "pymoo": "ga", "scipy": "de"}[engine]


def population(method, batch):
    return max(batch, LEAST_POPULATION[method])


def engine_margins(evaluation, names):
    """Return the margins the engines hold at 0 or above, and a last one for a failed trial.

    An unscored or NaN margin becomes UNSCORED, and an infinite one is clipped to
    the size of UNSCORED, so that every engine sees finite numbers. The last
    margin is UNSCORED where the trial has problems or no finite area, so that
    the engines and Evaluation.feasible agree on every trial.
    """
    margins = []
    for margin in evaluation.margins(names):
        margin = float(margin)
        if math.isnan(margin):
            margin = UNSCORED
        margins.append(min(max(margin, UNSCORED), -UNSCORED))
    failed = bool(evaluation.problems) or not math.isfinite(evaluation.area)
    margins.append(UNSCORED if failed else 0.0)
    return margins


def engine_area(evaluation):
    area = float(evaluation.area)
    return area if math.isfinite(area) else STAND_IN_AREA


def shortfall(evaluation, names):
    """Return the sum of the engine margins below 0."""
    return sum(-margin for margin in engine_margins(evaluation, names) if margin < 0)


def furthest(evaluation, names):
    """Return a few words on the constraint furthest from holding."""
    margins = engine_margins(evaluation, names)

    # Name the row that screened a trial ahead of the stand-ins that copy its margin
    stand_ins = {name for name, worst in evaluation.worst.items()
                 if isinstance(worst, dict) and worst.get("screened_by")}
    index = min(range(len(margins)), key=lambda position: (
        margins[position], position < len(names) and names[position] in stand_ins, position))
    if index == len(names):
        problem = evaluation.problems[0] if evaluation.problems else "no finite area"
        return f"the trial did not run ({problem})"
    margin = evaluation.constraints.get(names[index])
    if margin is None:
        return f"{names[index]} is unscored"
    return f"{names[index]} is furthest from holding (margin {float(margin):.3g})"


def rank(trial, names):
    """Return the sort key of a trial, least first.

    Feasible trials come first by area. The others follow by shortfall, every fully
    run trial ahead of every screened one, because a screened trial's mismatch rows
    hold stand-ins and its hardest row may never have been simulated. Ties go to
    the earlier trial.
    """
    evaluation = trial.evaluation
    if evaluation.feasible:
        return (0, evaluation.area, trial.count)
    screened = 2 if evaluation.screened else 1
    return (screened, shortfall(evaluation, names), trial.count)


def best(trials, names):
    """Return the feasible trial of least area, or else the one of least shortfall.

    A screened trial is returned only when every trial was screened (see rank).
    """
    if not trials:
        return None
    return min(trials, key=lambda trial: rank(trial, names))


class Tracker:
    """Hand trials to the objective in batches, log them and report progress.

    replay holds the log of an interrupted run as (line, entry) pairs. Its trials
    are answered from the log, and each must come out as the same line, so that a
    resumed run writes the log of an uninterrupted one. The first trials that ask
    the start rows, in order, are logged in the start phase, and the others in
    the tracker's phase. stop_at is where the current phase ends.
    """

    def __init__(self, objective, engine, method, budget, batch, seed, log, progress,
                 replay=(), signals=None, starts=()):
        self.objective = objective
        self.names = list(objective.constraint_names)
        self.engine = engine
        self.method = method
        self.budget = budget
        self.batch = batch
        self.seed = seed
        self.log = log
        self.progress = progress
        self.replay = list(replay)
        self.signals = signals or NoSignals()
        self.starts = [tuple(int(index) for index in row) for row in starts]
        self.phase = "search"
        self.stop_at = budget
        self.trials = []
        self.feasible = 0
        self.screened = 0
        self.best = None

    @property
    def left(self):
        return self.stop_at - len(self.trials)

    def evaluate(self, rows, numbers, generation=None):
        """Score rows of variable indexes, at most one batch an objective call."""
        if len(rows) > self.left:
            raise EngineError(f"{self.engine} asked for {len(rows)} trials with"
                              f" {self.left} left of {self.budget}")
        evaluations = []
        for first in range(0, len(rows), self.batch):
            self.signals.check()
            chunk = rows[first:first + self.batch]
            values = [space.values_of(self.objective.variables, [int(index) for index in row])
                      for row in chunk]

            # Answer logged trials from the log and simulate the rest
            done = len(self.trials)
            logged = self.replay[done:done + len(values)]
            found = [trial_log.evaluation(entry, value)
                     for (_, entry), value in zip(logged, values)]
            fresh = values[len(logged):]
            if fresh:
                with self.signals.running():
                    scored = list(self.objective.evaluate(fresh))
                if len(scored) != len(fresh):
                    raise EngineError(f"the objective returned {len(scored)} evaluations for"
                                      f" {len(fresh)} trials")
                found += scored

            # Log the batch in one write
            texts, phases = [], []
            for evaluation, number, row in zip(found, numbers[first:first + self.batch], chunk):
                trial = self.add(evaluation, number, generation, row)
                texts.append(trial_log.line(trial_log.record(trial, self.objective, self.seed)))
                if trial.phase not in phases:
                    phases.append(trial.phase)
            for offset, (text, _) in enumerate(logged):
                if texts[offset] != text:
                    raise EngineError(f"trial {done + offset + 1} of the log is not what"
                                      f" {self.engine} asks again with the same seed, so the"
                                      f" run can't be resumed")
            if self.log and len(texts) > len(logged):
                self.log.write_lines(texts[len(logged):])
            evaluations += found
            self.report(phases, " (from the log)" if not fresh else "")
        return evaluations

    def phase_of(self, row):
        done = len(self.trials)
        if self.phase == "search" and done < len(self.starts) and row == self.starts[done]:
            return "start"
        return self.phase

    def add(self, evaluation, number, generation, row=()):
        row = tuple(int(index) for index in row)
        trial = Trial(len(self.trials) + 1, self.engine, self.method, number, generation,
                      evaluation, self.phase_of(row), row)
        self.trials.append(trial)
        if evaluation.feasible:
            self.feasible += 1
        if evaluation.screened:
            self.screened += 1
        self.best = best([trial] + ([self.best] if self.best else []), self.names)
        return trial

    def report(self, phases=(), note=""):
        named = " and ".join(phases or [self.phase])
        done = f"{self.engine}, {named}: {len(self.trials)}/{self.budget} trials"
        screened = f"{self.screened} screened"
        evaluation = self.best.evaluation
        if evaluation.feasible:
            self.progress(f"{done}, {self.feasible} feasible, {screened}, best area"
                          f" {evaluation.area:.1f} um2 (trial {self.best.count}){note}")
        else:
            self.progress(f"{done}, none feasible yet, {screened}, trial {self.best.count}"
                          f" falls least short, {furthest(evaluation, self.names)}{note}")


def initial_rows(variables, starts, size, seed):
    """Return a first population: the start points in order, then random grid indexes."""
    generator = np.random.default_rng(seed)
    upper = np.array([len(variable.values) for variable in variables])
    rows = generator.integers(0, upper, size=(size, len(variables)))
    for index, start in enumerate(starts[:size]):
        rows[index] = start
    return rows


def grid_rows(points, variables):
    """Return engine points (one a row) as whole indexes on each variable's grid."""
    upper = np.array([len(variable.values) - 1 for variable in variables])
    return np.clip(np.rint(np.asarray(points, dtype=float)), 0, upper).astype(int)


def run(engine, objective, trials, seed, batch, start=None, log=None, storage=None, study=None,
        sampler="tpe", fresh=False, progress=print, replay=(), signals=None, starts=None,
        refine=0):
    """Minimise the area of the objective's trials under its constraints.

    starts holds the start points, each one grid index a variable, and they are
    the first trials in order (start is the same for one point). The engine gets
    trials less refine, and the refinement around the best trial gets the rest.
    log is the path of the trial log. storage and study name the Optuna study (a
    URL or an opened storage), which lives in memory without a storage, and fresh
    deletes an old study of that name. replay holds the lines of an interrupted
    run's log (see Tracker), and the log is then extended rather than rewritten.
    signals is the size command's Signals.
    """
    from wood.optimise import refine as refinement

    if engine not in ENGINES:
        raise EngineError(f"unknown engine '{engine}' (known: {', '.join(ENGINES)})")
    if sampler not in SAMPLERS:
        raise EngineError(f"unknown sampler '{sampler}' (known: {', '.join(SAMPLERS)})")
    for name, number in (("trials", trials), ("batch", batch)):
        if type(number) is not int or number < 1:
            raise EngineError(f"{name} must be a whole number of 1 or more, not {number!r}")
    if type(refine) is not int or not 0 <= refine <= trials:
        raise EngineError(f"refine must be a whole number from 0 to the {trials} trials,"
                          f" not {refine!r}")
    if starts is None:
        starts = [] if start is None else [start]
    rows = []
    for number, row in enumerate(starts, 1):
        space.values_of(objective.variables, [int(index) for index in row])
        row = [int(index) for index in row]
        if row in rows:
            progress(f"{engine}: start {number} is on the grid point of an earlier start,"
                     f" so it is run once")
            continue
        rows.append(row)
    starts = rows
    if len(replay) > trials:
        raise EngineError(f"the log holds {len(replay)} trials, more than the {trials} asked")

    # Raise a batch below the least population, or below the start count, so that a
    # generation is one batch
    method = method_of(engine, sampler)
    least = LEAST_POPULATION.get(method)
    if least and batch < least:
        progress(f"{engine}: --batch {batch} is below the least population of {method},"
                 f" population and batch raised to {least}")
        batch = least
    if least and batch < len(starts):
        progress(f"{engine}: {len(starts)} start points, population and batch raised to"
                 f" {len(starts)}")
        batch = len(starts)

    outcome = Outcome(engine, method, seed, trials)
    handle = trial_log.TrialLog(log, append=bool(replay)) if log else None
    tracker = Tracker(objective, engine, method, trials, batch, seed, handle, progress,
                      replay, signals, starts)
    tracker.stop_at = trials - refine
    try:
        if tracker.left:
            if engine == "optuna":
                run_optuna(tracker, starts, seed, storage, study, sampler, fresh)
            elif engine == "pymoo":
                run_pymoo(tracker, starts, seed)
            else:
                outcome.stopped = run_scipy(tracker, starts, seed)
        if tracker.left and not outcome.stopped:
            outcome.stopped = "the engine ended"

        # Hand what the engine left to the refinement
        if refine:
            if tracker.left:
                progress(f"{engine}: the search ended after {len(tracker.trials)} trials,"
                         f" {outcome.stopped}, so the refinement takes the"
                         f" {trials - len(tracker.trials)} left")
            tracker.stop_at = trials
            outcome.stopped = refinement.run(tracker, starts, seed)
    except Interrupted as stop:
        stop.done = len(tracker.trials)
        raise
    finally:
        if handle:
            handle.close()
    if len(tracker.trials) < len(tracker.replay):
        raise EngineError(f"{engine} ended after {len(tracker.trials)} trials, short of the"
                          f" {len(tracker.replay)} in the log, so the run can't be resumed")
    outcome.trials = tracker.trials
    outcome.best = best(tracker.trials, tracker.names)
    if outcome.stopped:
        progress(f"{engine}: stopped after {len(tracker.trials)} of {trials} trials,"
                 f" {outcome.stopped}")
    return outcome


def run_optuna(tracker, starts, seed, storage, study_name, sampler_name, fresh):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    variables = tracker.objective.variables

    # Build the sampler
    if sampler_name == "tpe":
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    elif sampler_name == "random":
        sampler = optuna.samplers.RandomSampler(seed=seed)
    else:
        sampler = optuna.samplers.NSGAIISampler(
            seed=seed, population_size=population("nsga2", tracker.batch))

    # Open the study
    study_name = study_name or f"{tracker.objective.block}_{tracker.objective.kit}_{sampler_name}"
    if storage and fresh:
        try:
            optuna.delete_study(study_name=study_name, storage=storage)
            tracker.progress(f"optuna: deleted the old study {study_name} to start afresh")
        except KeyError:
            pass
    study = optuna.create_study(storage=storage, sampler=sampler, study_name=study_name,
                                direction="minimize", load_if_exists=True)
    for start in starts:
        study.enqueue_trial({variable.name: int(index)
                             for variable, index in zip(variables, start)},
                            skip_if_exists=True)

    # Ask a batch, score it in one call, tell it
    while tracker.left:
        asked = [study.ask() for _ in range(min(tracker.batch, tracker.left))]
        told = 0
        try:
            rows = [[trial.suggest_int(variable.name, 0, len(variable.values) - 1)
                     for variable in variables] for trial in asked]
            evaluations = tracker.evaluate(rows, [trial.number for trial in asked])
            for trial, evaluation in zip(asked, evaluations):
                # Set the constraints on the trial, as constraints_func is deprecated in Optuna 5
                margins = engine_margins(evaluation, tracker.names)
                for name, margin in zip(tracker.names + ["scored"], margins):
                    trial.set_constraint(name, -margin)
                study.tell(trial, engine_area(evaluation))
                told += 1
        except BaseException:
            # Fail the asked trials, so that a shared study holds none running forever
            for trial in asked[told:]:
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
            raise


def run_pymoo(tracker, starts, seed):
    from pymoo.algorithms.soo.nonconvex.ga import GA
    from pymoo.config import Config
    from pymoo.core.problem import Problem
    from pymoo.core.termination import Termination
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.optimize import minimize

    Config.warnings["not_compiled"] = False
    variables = tracker.objective.variables
    count = len(tracker.names) + 1
    size = population("ga", tracker.batch)

    class Sizing(Problem):
        def __init__(self):
            super().__init__(n_var=len(variables), n_obj=1, n_ieq_constr=count, xl=0,
                             xu=np.array([len(variable.values) - 1 for variable in variables]),
                             vtype=int, elementwise=False)
            self.generation = 0
            self.handed = 0

        def _evaluate(self, points, out, *args, **kwargs):
            rows = grid_rows(points, variables)
            self.generation += 1

            # Cut the last generation at the budget and give the rest a stand-in
            take = min(len(rows), tracker.left)
            numbers = list(range(self.handed, self.handed + take))
            evaluations = tracker.evaluate(rows[:take].tolist(), numbers, self.generation)
            self.handed += len(rows)
            areas = np.full((len(rows), 1), STAND_IN_AREA)
            margins = np.full((len(rows), count), UNSCORED)
            for index, evaluation in enumerate(evaluations):
                areas[index, 0] = engine_area(evaluation)
                margins[index] = engine_margins(evaluation, tracker.names)
            out["F"] = areas
            out["G"] = -margins

    class Budget(Termination):
        def _update(self, algorithm):
            # Bound the generations too, in case mating runs out of new points
            if tracker.left == 0 or algorithm.n_gen > tracker.stop_at:
                return 1.0
            return 1.0 - tracker.left / tracker.stop_at

    algorithm = GA(
        pop_size=size,
        sampling=initial_rows(variables, starts, size, seed).astype(float),
        crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
        mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
        eliminate_duplicates=True,
    )
    minimize(Sizing(), algorithm, Budget(), seed=seed, verbose=False, copy_termination=False)


def run_scipy(tracker, starts, seed):
    """Run differential evolution and return why it stopped short of the budget, if it did.

    The callback stops DE after the generation that spent the budget. Points of
    that generation past the budget are not simulated, and DE gets stand-in
    margins of UNSCORED for them.
    """
    from scipy.optimize import NonlinearConstraint, differential_evolution

    variables = tracker.objective.variables
    size = population("de", tracker.batch)
    stand_in = (STAND_IN_AREA, np.full(len(tracker.names) + 1, UNSCORED))
    cache = {}
    state = {"generation": 0, "spent": False}

    # Score points once, for the objective and the constraints alike
    def score(points):
        rows = grid_rows(np.atleast_2d(np.asarray(points).T), variables)
        keys = [tuple(int(index) for index in row) for row in rows]
        new = [key for key in dict.fromkeys(keys) if key not in cache]
        take = new[:tracker.left]
        numbers = list(range(len(cache), len(cache) + len(take)))
        if take:
            evaluations = tracker.evaluate(take, numbers, state["generation"])
            for key, evaluation in zip(take, evaluations):
                cache[key] = (engine_area(evaluation),
                              np.array(engine_margins(evaluation, tracker.names)))
        for key in new[len(take):]:
            cache[key] = stand_in
            state["spent"] = True
        return [cache[key] for key in keys]

    def area(points):
        return np.array([found[0] for found in score(points)])

    def margins(points):
        found = np.array([found[1] for found in score(points)]).T
        return found[:, 0] if np.ndim(points) == 1 else found

    def stop(intermediate_result):
        state["generation"] += 1
        return state["spent"] or tracker.left == 0

    # Score the first population in one call, so that DE finds it in the cache
    first = initial_rows(variables, starts, size, seed)
    score(first.T)
    if tracker.left == 0:
        return None

    # Evolve until the budget is spent. tol = 0 turns off the convergence test, and
    # the spread of a population with infeasible members is NaN, hence the errstate.
    bounds = [(0, len(variable.values) - 1) for variable in variables]
    with np.errstate(invalid="ignore"):
        result = differential_evolution(
            area, bounds, constraints=NonlinearConstraint(margins, 0, np.inf),
            integrality=np.ones(len(variables), dtype=bool), init=first.astype(float),
            rng=seed, polish=False, vectorized=True, updating="deferred", tol=0,
            maxiter=tracker.budget, callback=stop)
    if tracker.left and not state["spent"]:
        return f"differential evolution ended ({result.message})"
    return None
