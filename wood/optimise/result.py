"""Scored trial"""

import math
from dataclasses import dataclass, field

# Margin given to the engines for a constraint that could not be scored
UNSCORED = -1e3


@dataclass
class Evaluation:
    """One trial scored at every point.

    constraints holds each constraint's normalised margin, at or above 0 where the
    worst figure clears its limit and guard band, and None where a figure was
    missing at some point (problems then names the point). screened names the
    nominal row that kept the trial's mismatch samples from running, and the
    mismatch rows then hold stand-in margins.
    """
    values: dict
    sizing: dict
    area: float
    constraints: dict
    worst: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    screened: str | None = None

    @property
    def feasible(self):
        return (not self.problems and not self.screened and math.isfinite(self.area)
                and all(margin is not None and margin >= 0
                        for margin in self.constraints.values()))

    def margins(self, names):
        """Return the margins in the order of names, an unscored or NaN one as UNSCORED."""
        found = []
        for name in names:
            margin = self.constraints.get(name)
            found.append(UNSCORED if margin is None or math.isnan(margin) else margin)
        return found

    @property
    def violation(self):
        """Return the sum of the shortfalls below 0, an unscored constraint as UNSCORED.

        A trial with problems or no area falls short by UNSCORED more, so that it never
        ranks with a trial that ran cleanly.
        """
        shortfall = sum(-margin for margin in self.margins(sorted(self.constraints))
                        if margin < 0)
        if self.problems or not math.isfinite(self.area):
            shortfall -= UNSCORED
        return shortfall
