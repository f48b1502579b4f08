"""Corner reducer"""

import math
from dataclasses import dataclass, field


class ReduceError(Exception):
    pass


@dataclass
class Worst:
    """The worst figure of a row over its points, or the problems that left it open."""
    value: float | None
    point: str | None
    problems: list = field(default_factory=list)


def worst(values, points, sense):
    """Return the worst of a row's values over every one of its points.

    VALUES maps a point name to its figure. A lower limit (sense "min") takes the
    least value and an upper limit ("max") the greatest. A point that is missing or
    holds None, NaN or an infinity leaves the row without a worst value, since a
    point that failed to simulate must never drop out of the reduction.
    """
    if sense not in ("min", "max"):
        raise ReduceError(f"unknown sense {sense!r}")
    if not points:
        raise ReduceError("a row with no points")
    problems = []
    found = []
    for point in points:
        if point not in values:
            problems.append(f"{point}: no figure")
            continue
        value = values[point]
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"{point}: figure {value!r}")
            continue
        found.append((value, point))
    if problems:
        return Worst(None, None, problems)

    # Take the least for a lower limit, the greatest for an upper limit
    if sense == "min":
        value, point = min(found, key=lambda item: item[0])
    else:
        value, point = max(found, key=lambda item: item[0])
    return Worst(value, point)


def margin(value, sense, limit, guard, scale):
    """Return the normalised margin of a worst value past its limit and guard band.

    The margin is at or above 0 where the value clears the limit by the guard band,
    and None where there is no value.
    """
    if value is None:
        return None
    if scale <= 0:
        raise ReduceError(f"scale {scale} is not above 0")
    if sense == "min":
        return (value - (limit + guard)) / scale
    if sense == "max":
        return ((limit - guard) - value) / scale
    raise ReduceError(f"unknown sense {sense!r}")
