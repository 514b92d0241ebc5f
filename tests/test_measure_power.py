# ==============================================================================
# tests/test_measure_power.py  Tests for supply power averaging
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.power import average_power
from measure.waves import read_wrdata

RC_STEP = Path(__file__).parent / "cases" / "rc_step.txt"


def test_constant_draw_is_positive():
    time = np.linspace(0.0, 1e-6, 11)
    drawn = np.full(11, -2e-3)
    assert average_power(time, drawn, 1.2, 0.0, 1e-6) == pytest.approx(2.4e-3)
    assert average_power(time, -drawn, 1.2, 0.0, 1e-6) == pytest.approx(-2.4e-3)


def test_window_uses_record_points():
    time = np.linspace(0.0, 1.0, 11)
    current = -time
    assert average_power(time, current, 1.0, 0.0, 1.0) == pytest.approx(0.5)
    assert average_power(time, current, 1.0, 0.5, 1.0) == pytest.approx(0.75)
    assert average_power(time, current, 1.0, 0.25, 0.75) == pytest.approx(0.5)


def test_voltage_array():
    time = np.linspace(0.0, 1.0, 101)
    voltage = 1.0 + time
    current = -np.ones_like(time)
    assert average_power(time, current, voltage, 0.0, 1.0) == pytest.approx(1.5)


def test_rc_charge_energy():
    # the source delivers C*V^2*(1 - exp(-5)) over five time constants
    data = read_wrdata(RC_STEP, ["v(in)", "i(vin)"])
    expected = 1e-12 * (1 - np.exp(-5)) / 6e-9
    power = average_power(data["time"], data["i(vin)"], data["v(in)"], 0.0, 6e-9)
    assert power == pytest.approx(expected, rel=0.01)
    # a constant 1 V overstates the 10 ps input ramp slightly
    constant = average_power(data["time"], data["i(vin)"], 1.0, 0.0, 6e-9)
    assert constant == pytest.approx(power, rel=2e-3)


def test_bad_windows():
    time = np.linspace(0.0, 1.0, 11)
    current = np.ones(11)
    with pytest.raises(MeasureError, match="outside"):
        average_power(time, current, 1.0, 0.0, 1.5)
    with pytest.raises(MeasureError, match="empty window"):
        average_power(time, current, 1.0, 0.5, 0.5)
    with pytest.raises(MeasureError, match="fewer than two"):
        average_power(time, current, 1.0, 0.51, 0.59)
