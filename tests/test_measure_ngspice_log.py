# ==============================================================================
# tests/test_measure_ngspice_log.py  Tests for log figures and failures
# ==============================================================================

from pathlib import Path

import pytest

from measure import MeasureError
from measure.ngspice_log import check_log, figures

RC_MEAS = Path(__file__).parent / "cases" / "rc_meas.log"


def test_figures_from_batch_log():
    found = figures(RC_MEAS.read_text())
    assert found == {
        "tdel": pytest.approx(6.932009e-10),
        "vavg": pytest.approx(9.100049e-01),
        "vmax": pytest.approx(9.932355e-01),
        "vat": pytest.approx(6.302891e-01),
        "rc_tau_ns": 1.0,
        "tau": pytest.approx(1e-9),
    }


def test_clean_log_passes():
    check_log(RC_MEAS.read_text())


@pytest.mark.parametrize("line, value", [
    ("ota_pm_deg = 62.5", 62.5),
    ("ota_gain_db=-3", -3.0),
    ("i_total = 4.5e-04", 4.5e-4),
    ("x = .5", 0.5),
])
def test_figure_formats(line, value):
    assert figures(f"Circuit: t\n{line}\n") == {line.split("=")[0].strip(): value}


@pytest.mark.parametrize("line", [
    "ota_pm_deg = ",
    "ota_pm_deg = nan",
    "ota_pm_deg = 62.5 deg",
    "ota_pm_deg = 1.2.3",
])
def test_unparsable_figure(line):
    with pytest.raises(MeasureError, match="does not parse"):
        figures(f"Circuit: t\n{line}\n")


def test_conflicting_duplicate():
    with pytest.raises(MeasureError, match="given twice"):
        figures("gain = 1.0\ngain = 2.0\n")
    assert figures("gain = 1.0\ngain = 1.0\n") == {"gain": 1.0}


@pytest.mark.parametrize("line", [
    "Error: measure  bad  trig(TARG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "ERROR: no convergence",
])
def test_failures(line):
    with pytest.raises(MeasureError, match="line 2"):
        check_log(f"Circuit: t\n{line}\n")


def test_figure_names_with_error_pass():
    check_log("dc_error_pct = 0.02\ncharge_transfer_error_pct = 0.1\n")
