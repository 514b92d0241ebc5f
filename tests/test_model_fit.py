# ==============================================================================
# tests/test_model_fit.py  Tests for the model's parameter fits
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from measure import MeasureError          # noqa: E402
import model_fit                          # noqa: E402


# ------------------------------------------------------------------------------
# Integrators, states made by the model's own equations
# ------------------------------------------------------------------------------
def walk(a1=0.2497, slope=-2e-3, curve=-8e-3, pole1=0.9999, offset=4e-4,
         a2=0.4991, b2=0.2493, pole2=0.9995):
    x1, x2 = [0.0], [0.0]
    for v in model_fit.PATTERN:
        gain = a1 * (1 + slope * x1[-1] + curve * x1[-1] ** 2)
        x1.append(pole1 * x1[-1] + gain * (offset - v))
        x2.append(pole2 * x2[-1] + a2 * x1[-2] - b2 * v)
    return np.array(x1), np.array(x2)


def test_integrator1_known_answer():
    x1, _ = walk()
    fit = model_fit.fit_integrator1(x1)
    assert fit["a1"] == pytest.approx(0.2497, rel=1e-4)
    assert fit["pole1"] == pytest.approx(0.9999, abs=2e-6)
    assert fit["a1_slope"] == pytest.approx(-2e-3, abs=2e-4)
    assert fit["a1_curve"] == pytest.approx(-8e-3, abs=1e-3)
    assert fit["offset_ref"] == pytest.approx(4e-4, rel=2e-2)


def test_integrator1_sign_of_offset():
    x1, _ = walk(offset=-4e-4)
    assert model_fit.fit_integrator1(x1)["offset_ref"] == pytest.approx(-4e-4, rel=2e-2)


def test_integrator1_gain_doubled():
    x1, _ = walk(a1=0.5)
    assert model_fit.fit_integrator1(x1)["a1"] == pytest.approx(0.5, rel=1e-4)


def test_integrator2_known_answer():
    x1, x2 = walk()
    fit = model_fit.fit_integrator2(x1, x2)
    assert fit["a2"] == pytest.approx(0.4991, rel=1e-4)
    assert fit["b2"] == pytest.approx(0.2493, rel=1e-4)
    assert fit["pole2"] == pytest.approx(0.9995, abs=1e-5)


def test_integrator2_wrong_sign_is_kept():
    x1, x2 = walk(b2=-0.2493)
    assert model_fit.fit_integrator2(x1, x2)["b2"] == pytest.approx(-0.2493, rel=1e-4)


def test_integrator1_flat_record_fails():
    with pytest.raises(MeasureError):
        model_fit.fit_integrator1(np.zeros(len(model_fit.PATTERN) + 1))


# ------------------------------------------------------------------------------
# Comparator staircase
# ------------------------------------------------------------------------------
def staircase(threshold_up, threshold_down):
    rising = np.where(model_fit.STAIR_V > threshold_up, 1, -1)
    falling = np.where(model_fit.STAIR_V[::-1] > threshold_down, 1, -1)
    return np.concatenate([rising, falling])


def test_comparator_offset_both_signs():
    plus = model_fit.comparator_figures(staircase(0.3e-3, 0.3e-3))
    minus = model_fit.comparator_figures(staircase(-0.3e-3, -0.3e-3))
    assert plus["comp_offset"] * model_fit.REFERENCE_V == pytest.approx(-0.3e-3, abs=1e-9)
    assert minus["comp_offset"] * model_fit.REFERENCE_V == pytest.approx(0.3e-3, abs=1e-9)
    assert plus["comp_hyst"] == pytest.approx(0.0, abs=1e-12)


def test_comparator_hysteresis():
    figures = model_fit.comparator_figures(staircase(0.2e-3, -0.2e-3))
    assert figures["comp_hyst"] * model_fit.REFERENCE_V == pytest.approx(0.4e-3, abs=1e-9)
    assert figures["comp_offset"] == pytest.approx(0.0, abs=1e-12)


def test_comparator_outside_staircase_fails():
    with pytest.raises(MeasureError, match="outside"):
        model_fit.comparator_figures(staircase(2e-3, 2e-3))


def test_comparator_garbled_decisions_fail():
    decisions = staircase(0.0, 0.0)
    decisions[3] = 1
    with pytest.raises(MeasureError, match="more than once"):
        model_fit.comparator_figures(decisions)
    with pytest.raises(MeasureError):
        model_fit.comparator_figures(decisions[:-1])


# ------------------------------------------------------------------------------
# Noise split
# ------------------------------------------------------------------------------
def sweeps(white=20e-9, flicker=1e-10, sampled=45e-6, corner_hz=50e6):
    frequency = np.logspace(3, 10, 141)
    density = np.sqrt((white**2 + flicker / frequency) / (1 + (frequency / corner_hz) ** 2))
    total = np.sqrt(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency)))
    return {1: (sampled, None, None), 2: (total, frequency, density)}


def test_noise_known_split():
    budget = model_fit.noise_budget(sweeps())
    assert budget["flicker"] == pytest.approx(1e-10, rel=0.02)
    white_v2 = (20e-9) ** 2 * 50e6 * np.pi / 2
    assert budget["per_clock_v"] ** 2 == pytest.approx(2 * (45e-6) ** 2 + white_v2, rel=0.05)
    assert budget["inband_uv"]["flicker"] == pytest.approx(1e6 * np.sqrt(1e-10 * np.log(1e4)), rel=0.02)


def test_noise_flicker_doubled():
    one = model_fit.noise_budget(sweeps(flicker=1e-10))["flicker"]
    two = model_fit.noise_budget(sweeps(flicker=2e-10))["flicker"]
    assert two / one == pytest.approx(2.0, rel=0.02)
