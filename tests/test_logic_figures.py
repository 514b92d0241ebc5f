# ==============================================================================
# tests/test_logic_figures.py  Tests for the logic bench's reading of its figures
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError                                      # noqa: E402
from logic import FAILURES_LINE, UNKNOWN_LINE, VALUES_LINE, last_figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
RESET = [VALUES_LINE, UNKNOWN_LINE]


def case(name):
    return (CASES / name).read_text()


def test_reset_figures():
    assert last_figures(case("logic_reset.log"), RESET, "reset test") == [3, 1]


def test_reset_garbled():
    with pytest.raises(MeasureError, match="reset_value_errors = 3x"):
        last_figures(case("logic_reset_garbled.log"), RESET, "reset test")


def test_reset_figure_missing():
    text = case("logic_reset.log").replace("reset_value_errors = 3\n", "")
    with pytest.raises(MeasureError, match="where"):
        last_figures(text, RESET, "reset test")
    with pytest.raises(MeasureError, match="fewer than its 2 figures"):
        last_figures("", RESET, "reset test")


def test_figures_out_of_order():
    text = "reset_unknown_outputs = 0\nreset_value_errors = 0\n"
    with pytest.raises(MeasureError):
        last_figures(text, RESET, "reset test")


def test_bench_failures():
    assert last_figures("case zero pass\nbench_failures = 0\n", [FAILURES_LINE], "case zero") == [0]
