"""Local refinement around the best trial"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

from wood.optimise import engines, space

# Single-variable moves, in units of each variable's own step
SIZES = (1, 2, 4)

# Multi-variable moves: variables moved together, and grid points each
WIDTHS = (2, 3)
JUMPS = (1, 2)

# Draws allowed for each multi-variable move wanted, so that a neighbourhood that is
# scored already ends the round rather than the run
DRAWS = 50

# Linearised moves: the largest move of a variable in units of its own step, the margin
# each constraint is aimed at, the weight of area against shortfall while the centre is
# infeasible, and the fractions of the solved move that are tried
REACH = 4
AIM = 0.005
AREA_WEIGHT = 1e-6
FRACTIONS = (1.0, 0.5, 1.5, 0.75, 2.0, 0.25, 3.0, 1.25)


@dataclass
class Move:
    row: tuple
    delta: tuple
    variable: int | None = None
    linear: bool = False


def probe_first(moves):
    """Put one single step of each variable ahead of the rest, keeping the order otherwise.

    The first step that each variable gets, the shortest of its direction, gives the
    linearised move a slope along every variable in as few trials as there are
    variables.
    """
    first, rest, seen = [], [], set()
    for move in moves:
        size = abs(move.delta[move.variable]) if move.variable is not None else None
        if move.variable is not None and move.variable not in seen and size == min(
                abs(other.delta[move.variable]) for other in moves
                if other.variable == move.variable):
            seen.add(move.variable)
            first.append(move)
        else:
            rest.append(move)
    return first + rest


def centre_key(trial, names):
    """Return the refinement's sort key of a trial, least first.

    Feasible trials come first by area, the rest by shortfall, screened or not: a
    screened trial's mismatch rows carry the margin of the row that screened it, so its
    shortfall is no smaller than a full run would give. Ties go to the earlier trial.
    """
    evaluation = trial.evaluation
    if evaluation.feasible:
        return (0, evaluation.area, trial.count)
    return (1, engines.shortfall(evaluation, names), trial.count)


def measured(evaluation, name):
    """Return the margin of a constraint where it was simulated, or None for a stand-in."""
    margin = evaluation.constraints.get(name)
    worst = evaluation.worst.get(name) if isinstance(evaluation.worst, dict) else None
    if margin is None or not math.isfinite(margin):
        return None
    if isinstance(worst, dict) and worst.get("screened_by"):
        return None
    return float(margin)


def run(tracker, starts, seed):
    """Refine until the tracker's budget is spent, and return why it stopped short, if it did.

    A run whose engine got no trials scores its start points here first.
    """
    if not tracker.trials:
        tracker.phase = "search"
        take = [list(row) for row in starts[:tracker.left]]
        if not take:
            return "the refinement has no trial to start from"
        tracker.evaluate(take, list(range(len(take))))
    tracker.phase = "refine"
    return Refinement(tracker, seed).run()


class Refinement:
    """Pattern search on grid indexes around the best trial of the run so far."""

    def __init__(self, tracker, seed):
        self.tracker = tracker
        self.variables = tracker.objective.variables
        self.upper = [len(variable.values) - 1 for variable in self.variables]
        self.steps = [1] * len(self.variables)
        self.generator = np.random.default_rng(seed)
        self.centre = None
        self.queue = []
        self.follow = []
        self.sweeping = False
        self.batches = 0
        self.proposed = 0
        self.slopes = None
        self.linear_tried = set()

    def best(self):
        names = self.tracker.names
        return min(self.tracker.trials, key=lambda trial: centre_key(trial, names))

    def run(self):
        tracker = self.tracker
        while tracker.left:
            best = self.best()
            if best is not self.centre:
                self.move_to(best)
            moves = self.next_batch(min(tracker.batch, tracker.left))
            if not moves:
                return f"the refinement found no new point near trial {self.centre.count}"

            # Score the batch and learn from the moves that rank before the centre
            self.batches += 1
            numbers = list(range(self.proposed, self.proposed + len(moves)))
            self.proposed += len(moves)
            before = centre_key(self.centre, tracker.names)
            evaluated = len(tracker.trials)
            tracker.evaluate([list(move.row) for move in moves], numbers, self.batches)
            self.learn(before, moves, tracker.trials[evaluated:])
        return None

    # Centre and queue

    def move_to(self, centre):
        self.centre = centre
        self.queue = self.follow + self.linear_moves() + self.single_moves()
        self.follow = []
        self.sweeping = True

    def scored(self):
        return {trial.row for trial in self.tracker.trials}

    def next_batch(self, size):
        """Take up to size moves to points not scored yet, refilling the queue as it empties.

        A batch stops short where a sweep of single steps runs out, so that its last
        moves report back before the sweep is judged.
        """
        scored = self.scored()
        chosen, rows = [], set()
        empty = 0

        # Solve a linearised move once the centre's neighbours give every slope
        if self.centre.row not in self.linear_tried and self.probed():
            self.queue = self.linear_moves() + self.queue
        while len(chosen) < size:
            if not self.queue:
                if chosen:
                    break
                if empty == 2:
                    return []
                empty += 1

                # Halve the steps after a sweep without success and try multi-variable moves
                if self.sweeping:
                    self.steps = [max(1, step // 2) for step in self.steps]
                    self.queue = self.multi_moves(size, scored)
                    self.sweeping = False
                else:
                    self.queue = self.single_moves()
                    self.sweeping = True
                continue
            move = self.queue.pop(0)
            if move.row in scored or move.row in rows:
                continue
            chosen.append(move)
            rows.add(move.row)
            empty = 0
        return chosen

    def learn(self, before, moves, trials):
        """Double the step of each improving single move, and queue the follow-up moves."""
        names = self.tracker.names
        improving = sorted((centre_key(trial, names), index)
                           for index, trial in enumerate(trials)
                           if centre_key(trial, names) < before)
        better = [moves[index] for _, index in improving]
        for move in better:
            if move.variable is not None:
                self.steps[move.variable] = min(2 * self.steps[move.variable],
                                                max(1, self.upper[move.variable]))
        if len(better) < 2:
            return

        # Combine the best two and three moves, and repeat the best one
        centre = self.centre.row
        deltas = [move.delta for move in better[:3]]
        combined = [[sum(parts) for parts in zip(*deltas[:count])]
                    for count in range(2, len(deltas) + 1)]
        combined.append([2 * step for step in deltas[0]])
        self.follow = [Move(row, tuple(delta)) for delta in combined
                       for row in [self.clipped(centre, delta)] if row != centre]

    # Linearised moves

    def neighbours(self):
        """Return, for each variable, the scored trials one variable away from the centre."""
        centre = self.centre.row
        found = {}
        for trial in self.tracker.trials:
            moved = [index for index, (old, new) in enumerate(zip(centre, trial.row))
                     if old != new]
            if len(moved) == 1:
                found.setdefault(moved[0], []).append(trial)
        return found

    def probed(self):
        """Return whether every variable that can move has a scored neighbour."""
        found = self.neighbours()
        return all(variable in found for variable, upper in enumerate(self.upper) if upper > 0)

    def margin_slopes(self):
        """Return each measured constraint's margin per grid point of each variable.

        Each slope comes from the nearest scored neighbour along the variable, or from
        the nearest on both sides where they are equally far. A constraint that is a
        stand-in at the centre or at the neighbour gets no slope from it.
        """
        names = self.tracker.names
        centre = self.centre
        slopes = np.zeros((len(names), len(self.variables)))
        for variable, trials in self.neighbours().items():
            distance = min(abs(trial.row[variable] - centre.row[variable]) for trial in trials)
            nearest = [trial for trial in trials
                       if abs(trial.row[variable] - centre.row[variable]) == distance]
            for index, name in enumerate(names):
                here = measured(centre.evaluation, name)
                found = []
                for trial in nearest:
                    there = measured(trial.evaluation, name)
                    if here is not None and there is not None:
                        found.append((there - here)
                                     / (trial.row[variable] - centre.row[variable]))
                if found:
                    slopes[index, variable] = sum(found) / len(found)
        return slopes

    def area_slopes(self):
        """Return the area model's change per grid point of each variable at the centre."""
        objective = self.tracker.objective
        if not hasattr(objective, "area"):
            return np.zeros(len(self.variables))
        centre = list(self.centre.row)
        here = float(objective.area(space.values_of(self.variables, centre)))
        slopes = []
        for variable, upper in enumerate(self.upper):
            delta = [0] * len(centre)
            delta[variable] = 1 if centre[variable] < upper else -1
            row = list(self.clipped(centre, delta))
            if row == centre:
                slopes.append(0.0)
                continue
            there = float(objective.area(space.values_of(self.variables, row)))
            slope = (there - here) / delta[variable]
            slopes.append(slope if math.isfinite(slope) else 0.0)
        return np.array(slopes)

    def linear_moves(self):
        """Return moves along the least-area step that a linear model says clears every margin.

        The slopes of the centre's neighbours make the margins linear in the grid
        indexes. A new centre whose neighbours are not scored yet takes the slopes of
        the last centre that had them, so that a successful move is followed at once. While the centre is infeasible the step minimises the summed shortfall
        below a small aim (area only breaks ties); around a feasible centre it minimises
        the area with every margin held at the aim. Each variable moves at most REACH
        of its own steps. Several fractions of the step are tried, rounded to the grid.
        """
        probed = self.probed()
        if not probed and self.slopes is None:
            return []
        if self.centre.row in self.linear_tried:
            return []
        if probed:
            self.linear_tried.add(self.centre.row)
            self.slopes = self.margin_slopes()
        names = self.tracker.names
        margins = [measured(self.centre.evaluation, name) for name in names]
        rows = [index for index, margin in enumerate(margins) if margin is not None]
        if not rows:
            return []
        slopes = self.slopes[rows]
        wanted = np.array([AIM - margins[index] for index in rows])
        area = self.area_slopes()
        count = len(self.variables)
        centre = self.centre.row
        bounds = [(max(-REACH * step, -index), min(REACH * step, upper - index))
                  for step, index, upper in zip(self.steps, centre, self.upper)]

        # Minimise the area, or the shortfall with the area as a tie-break
        if self.centre.evaluation.feasible:
            solved = linprog(area, A_ub=-slopes, b_ub=-wanted, bounds=bounds, method="highs")
        else:
            cost = np.concatenate([AREA_WEIGHT * area / max(1.0, float(np.abs(area).max())),
                                   np.ones(len(rows))])
            bounds += [(0, None)] * len(rows)
            matrix = np.hstack([-slopes, -np.eye(len(rows))])
            solved = linprog(cost, A_ub=matrix, b_ub=-wanted, bounds=bounds, method="highs")
        if not solved.success:
            return []
        step = np.asarray(solved.x[:count])

        # Try fractions of the step, rounded to whole grid points
        moves, seen = [], {centre}
        for fraction in FRACTIONS:
            delta = tuple(int(value) for value in np.rint(fraction * step))
            row = self.clipped(centre, delta)
            if row not in seen:
                seen.add(row)
                moves.append(Move(row, delta, None, True))
        return moves

    # Moves

    def clipped(self, centre, delta):
        return tuple(min(max(index + step, 0), upper)
                     for index, step, upper in zip(centre, delta, self.upper))

    def single_moves(self):
        """Return steps of one variable, 1, 2 and 4 times its step each way, in trying order."""
        centre = self.centre.row
        moves, rows = [], {centre}
        for variable, step in enumerate(self.steps):
            for size in SIZES:
                for sign in (1, -1):
                    delta = [0] * len(centre)
                    delta[variable] = sign * size * step
                    row = self.clipped(centre, delta)
                    if row not in rows:
                        rows.add(row)
                        moves.append(Move(row, tuple(delta), variable))
        ordered = self.by_area(moves) if self.centre.evaluation.feasible else self.by_history(moves)
        return probe_first(ordered)

    def multi_moves(self, size, scored):
        """Return up to two batches of moves of two or three variables at once."""
        centre = self.centre.row
        count = len(centre)
        moves, rows = [], set()
        widths = [width for width in WIDTHS if width <= count]
        if not widths:
            return []
        wanted = 2 * size
        for _ in range(wanted * DRAWS):
            if len(moves) == wanted:
                break
            width = int(self.generator.choice(widths))
            chosen = self.generator.choice(count, size=width, replace=False)
            signs = self.generator.choice((-1, 1), size=width)
            jumps = self.generator.choice(JUMPS, size=width)
            delta = [0] * count
            for variable, sign, jump in zip(chosen, signs, jumps):
                delta[int(variable)] = int(sign * jump)
            row = self.clipped(centre, delta)
            if row == centre or row in scored or row in rows:
                continue
            rows.add(row)
            moves.append(Move(row, tuple(delta)))
        if self.centre.evaluation.feasible:
            return self.by_area(moves)
        return moves

    def by_area(self, moves):
        """Order moves by the area the model gives them, least first."""
        objective = self.tracker.objective
        if not hasattr(objective, "area"):
            raise engines.EngineError("the objective has no area model to order the"
                                      " refinement's moves by")
        areas = [float(objective.area(space.values_of(self.variables, list(move.row))))
                 for move in moves]
        order = sorted(range(len(moves)), key=lambda index: areas[index])
        return [moves[index] for index in order]

    def by_history(self, moves):
        """Order moves along which the run has cut its shortfall first, the rest shuffled."""
        gains = self.gains()
        ahead = [move for move in moves if self.gain(gains, move) > 0]
        ahead.sort(key=lambda move: -self.gain(gains, move))
        rest = [move for move in moves if self.gain(gains, move) <= 0]
        order = self.generator.permutation(len(rest))
        return ahead + [rest[int(index)] for index in order]

    def gains(self):
        """Count by variable and sign the moves that cut the least shortfall of the run.

        Each trial that falls less short than every trial before it counts the
        variables in which it differs from the last such trial.
        """
        names = self.tracker.names
        found = {}
        previous, least = None, None
        for trial in self.tracker.trials:
            shortfall = engines.shortfall(trial.evaluation, names)
            if least is not None and shortfall >= least:
                continue
            if previous is not None:
                for variable, (old, new) in enumerate(zip(previous.row, trial.row)):
                    if old != new:
                        key = (variable, 1 if new > old else -1)
                        found[key] = found.get(key, 0) + 1
            previous, least = trial, shortfall
        return found

    @staticmethod
    def gain(gains, move):
        step = move.delta[move.variable]
        return gains.get((move.variable, 1 if step > 0 else -1), 0)
