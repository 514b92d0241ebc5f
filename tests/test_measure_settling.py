# ==============================================================================
# tests/test_measure_settling.py  Tests for settling fits
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.settling import charge_transfer_error_pct, fit_settling
from measure.waves import read_wrdata

RC_STEP = Path(__file__).parent / "cases" / "rc_step.txt"


def test_exact_exponential():
    time = np.linspace(100e-9, 150e-9, 200)
    wave = 0.35 - 0.2 * np.exp(-(time - 100e-9) / 7e-9)
    final, a, tau = fit_settling(time, wave)
    assert final == pytest.approx(0.35, rel=1e-6)
    assert a == pytest.approx(-0.2, rel=1e-6)
    assert tau == pytest.approx(7e-9, rel=1e-6)


def test_falling_exponential():
    time = np.linspace(0.0, 20e-9, 100)
    wave = 0.6 + 0.45 * np.exp(-time / 2.5e-9)
    final, a, tau = fit_settling(time, wave)
    assert (final, a) == pytest.approx((0.6, 0.45), rel=1e-6)
    assert tau == pytest.approx(2.5e-9, rel=1e-6)


def test_noisy_exponential():
    rng = np.random.default_rng(1)
    time = np.linspace(0.0, 40e-9, 400)
    wave = 0.8 - 0.5 * np.exp(-time / 5e-9) + rng.normal(0.0, 1e-3, time.size)
    final, a, tau = fit_settling(time, wave)
    assert final == pytest.approx(0.8, abs=1e-3)
    assert a == pytest.approx(-0.5, abs=5e-3)
    assert tau == pytest.approx(5e-9, rel=0.05)


def test_rc_fixture():
    data = read_wrdata(RC_STEP, ["v(out)"])
    after = data["time"] >= 1.1e-9
    final, a, tau = fit_settling(data["time"][after], data["v(out)"][after])
    assert final == pytest.approx(1.0, abs=2e-3)
    assert tau == pytest.approx(1e-9, rel=0.02)


def test_too_short():
    with pytest.raises(MeasureError, match="too short"):
        fit_settling([0.0, 1.0, 2.0], [1.0, 0.5, 0.25])


def test_flat_record():
    with pytest.raises(MeasureError):
        fit_settling(np.linspace(0.0, 1.0, 50), np.full(50, 0.3))


def test_nan_in_record():
    wave = np.exp(-np.linspace(0.0, 5.0, 50))
    wave[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit_settling(np.linspace(0.0, 5.0, 50), wave)


def test_charge_transfer_error():
    assert charge_transfer_error_pct(0.99, 1.0) == pytest.approx(1.0)
    assert charge_transfer_error_pct(-0.99, -1.0) == pytest.approx(1.0)
    assert charge_transfer_error_pct(0.5, 1.0) == pytest.approx(50.0)
    assert charge_transfer_error_pct(-0.5, 0.5) == pytest.approx(200.0)


def test_charge_transfer_zero_ideal():
    with pytest.raises(MeasureError, match="zero"):
        charge_transfer_error_pct(0.1, 0.0)
