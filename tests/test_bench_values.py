import math

import pytest

from rovsar.checks import bench

TOLERANCE = 0.1


class OwnError(Exception):
    pass


@pytest.mark.parametrize("measured, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_within_just_inside_and_just_past_the_tolerance(measured, passes):
    difference, within = bench.within(measured, 1.0, TOLERANCE)
    assert within is passes
    assert difference == pytest.approx(measured - 1.0)


def test_within_is_relative_to_the_prediction():
    assert not bench.within(1.15, 1.0, 0.14)[1]
    assert bench.within(1.0, 1.15, 0.14)[1]


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "1.0", True, 0.0, -1.0])
def test_within_fails_a_missing_or_garbled_figure(value):
    with pytest.raises(bench.BenchError, match="measured figure"):
        bench.within(value, 1.0, TOLERANCE)
    with pytest.raises(bench.BenchError, match="predicted figure"):
        bench.within(1.0, value, TOLERANCE)


def test_within_raises_the_callers_error():
    with pytest.raises(OwnError):
        bench.within(math.nan, 1.0, TOLERANCE, OwnError)
