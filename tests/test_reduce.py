"""Corner reducer: the worst point of a row, and the margin past its limit"""

import math

import pytest

from wood.optimise import reduce

POINTS = ["ac/tt/27C", "ac/ss_rlow/-40C", "ac/ff_rlow/85C"]


def values(*numbers):
    return dict(zip(POINTS, numbers))


# Worst value and its point
@pytest.mark.parametrize("numbers, expected", [
    ((61.0, 55.0, 70.0), (55.0, "ac/ss_rlow/-40C")),
    ((55.0, 61.0, 70.0), (55.0, "ac/tt/27C")),
    ((70.0, 61.0, 55.0), (55.0, "ac/ff_rlow/85C")),
])
def test_a_lower_limit_takes_the_least(numbers, expected):
    found = reduce.worst(values(*numbers), POINTS, "min")
    print(f"min over {numbers}: {found.value} at {found.point}")
    assert (found.value, found.point) == expected, \
        "the reducer took the wrong end of a lower limit"


@pytest.mark.parametrize("numbers, expected", [
    ((200.0, 260.0, 100.0), (260.0, "ac/ss_rlow/-40C")),
    ((260.0, 200.0, 100.0), (260.0, "ac/tt/27C")),
    ((100.0, 200.0, 260.0), (260.0, "ac/ff_rlow/85C")),
])
def test_an_upper_limit_takes_the_greatest(numbers, expected):
    found = reduce.worst(values(*numbers), POINTS, "max")
    print(f"max over {numbers}: {found.value} at {found.point}")
    assert (found.value, found.point) == expected, \
        "the reducer took the wrong end of an upper limit"


# Points that failed to simulate
@pytest.mark.parametrize("place", [0, 1, 2])
@pytest.mark.parametrize("sense", ["min", "max"])
@pytest.mark.parametrize("bad", [math.nan, None, math.inf, -math.inf])
def test_a_bad_figure_anywhere_leaves_no_worst(place, sense, bad):
    numbers = [35.0, 31.0, 28.0]
    numbers[place] = bad
    found = reduce.worst(values(*numbers), POINTS, sense)
    print(f"{sense} over {numbers}: {found.value}, {found.problems}")
    assert found.value is None
    assert found.problems == [f"{POINTS[place]}: figure {bad!r}"]


@pytest.mark.parametrize("missing", POINTS)
def test_a_missing_point_leaves_no_worst(missing):
    given = {point: 40.0 for point in POINTS if point != missing}
    found = reduce.worst(given, POINTS, "min")
    print(f"without {missing}: {found.problems}")
    assert found.value is None
    assert found.problems == [f"{missing}: no figure"]


def test_an_unknown_sense_and_an_empty_row_are_refused():
    with pytest.raises(reduce.ReduceError):
        reduce.worst(values(1.0, 2.0, 3.0), POINTS, "least")
    with pytest.raises(reduce.ReduceError):
        reduce.worst({}, [], "min")


# Margins just past each limit
def test_margin_of_a_lower_limit_with_its_guard():
    assert reduce.margin(61.0, "min", 60.0, 1.0, 60.0) == 0.0
    assert reduce.margin(60.999, "min", 60.0, 1.0, 60.0) < 0
    assert reduce.margin(61.001, "min", 60.0, 1.0, 60.0) > 0
    assert reduce.margin(60.0, "min", 60.0, 0.0, 60.0) == 0.0
    assert reduce.margin(59.999, "min", 60.0, 0.0, 60.0) < 0


def test_margin_of_an_upper_limit_with_its_guard():
    assert reduce.margin(240.0, "max", 250.0, 10.0, 250.0) == 0.0
    assert reduce.margin(240.001, "max", 250.0, 10.0, 250.0) < 0
    assert reduce.margin(239.999, "max", 250.0, 10.0, 250.0) > 0
    assert reduce.margin(250.001, "max", 250.0, 0.0, 250.0) < 0


def test_margin_is_normalised_by_its_scale():
    assert reduce.margin(66.0, "min", 60.0, 0.0, 60.0) == pytest.approx(0.1, abs=1e-12)
    assert reduce.margin(200.0, "max", 250.0, 0.0, 250.0) == pytest.approx(0.2, abs=1e-12)


def test_no_value_gives_no_margin():
    assert reduce.margin(None, "min", 60.0, 1.0, 60.0) is None
    with pytest.raises(reduce.ReduceError):
        reduce.margin(61.0, "min", 60.0, 1.0, 0.0)
    with pytest.raises(reduce.ReduceError):
        reduce.margin(61.0, "least", 60.0, 1.0, 60.0)
