# ==============================================================================
# tests/test_measure_worst.py  Tests for worst-case selection
# ==============================================================================

import math

import pytest

from measure import MeasureError
from measure.worst import worst


@pytest.mark.parametrize("values, labels, sense, expected", [
    ([1.0, 2.0], ["tt", "ss_cold"], "max", (2.0, "ss_cold")),
    ([2.0, 1.0], ["tt", "ss_cold"], "max", (2.0, "tt")),
    ([1.0, 2.0], ["tt", "ss_cold"], "min", (1.0, "tt")),
    ([2.0, 1.0], ["tt", "ss_cold"], "min", (1.0, "ss_cold")),
    ([-1.0, -5.0, 3.0], ["tt", "ss_cold", "ff_hot"], "min", (-5.0, "ss_cold")),
    ([-1.0, -5.0, 3.0], ["tt", "ss_cold", "ff_hot"], "max", (3.0, "ff_hot")),
])
def test_picks_worst(values, labels, sense, expected):
    assert worst(values, labels, sense) == expected


def test_equal_values_keep_first():
    assert worst([1.0, 1.0], ["tt", "ff_hot"], "max") == (1.0, "tt")


def test_empty():
    with pytest.raises(MeasureError, match="no values"):
        worst([], [], "max")


def test_nan():
    with pytest.raises(MeasureError, match="NaN"):
        worst([1.0, math.nan], ["tt", "ss_cold"], "max")


def test_bad_sense_and_lengths():
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0], ["tt"], "largest")
    with pytest.raises(MeasureError, match="labels"):
        worst([1.0, 2.0], ["tt"], "max")
