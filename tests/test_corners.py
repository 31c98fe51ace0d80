"""Worst-corner tests."""

import math

import pytest

from measure import MeasureError
from measure.corners import worst

FIGURES = [("tt", 62.0), ("ss_cold", 57.5), ("ff_hot", 66.0)]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_lower_bound_picks_smallest(order):
    assert worst(dict(FIGURES[::order]), "min") == ("ss_cold", 57.5)
    assert worst(FIGURES[::order], "min") == ("ss_cold", 57.5)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_upper_bound_picks_largest(order):
    assert worst(dict(FIGURES[::order]), "max") == ("ff_hot", 66.0)
    assert worst(FIGURES[::order], "max") == ("ff_hot", 66.0)


@pytest.mark.parametrize("sense", ["min", "max"])
@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_nan_is_worst(sense, order):
    figures = FIGURES + [("ss_hot", math.nan)]
    corner, value = worst(figures[::order], sense)
    assert corner == "ss_hot"
    assert math.isnan(value)


def test_empty_input_refused():
    with pytest.raises(MeasureError, match="no corners"):
        worst({}, "min")
    with pytest.raises(MeasureError, match="no corners"):
        worst([], "max")


def test_bad_sense_and_entries_refused():
    with pytest.raises(MeasureError, match="sense must be"):
        worst(FIGURES, "lowest")
    with pytest.raises(MeasureError, match="not a \\(corner, number\\) pair"):
        worst([("tt", "fast")], "min")
    with pytest.raises(MeasureError, match="not a \\(corner, number\\) pair"):
        worst([("tt", 1.0, 2.0)], "min")
