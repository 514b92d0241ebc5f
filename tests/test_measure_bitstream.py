# ==============================================================================
# tests/test_measure_bitstream.py  Tests for bit sampling and sinc3
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure.bitstream import dc_error_pct, sample_bits, sinc3


# ------------------------------------------------------------------------------
# Reference modulators
# ------------------------------------------------------------------------------

def first_order(u, clocks):
    x, v, bits = 0.0, 1.0, []
    for _ in range(clocks):
        x += u - v
        v = 1.0 if x > 0 else -1.0
        bits.append(v)
    return np.array(bits)


def second_order(u, clocks):
    x1, x2, v, bits = 0.0, 0.0, 1.0, []
    for _ in range(clocks):
        x1 += (u - v) / 4
        x2 += (x1 - v / 2) / 2
        v = 1.0 if x2 > 0 else -1.0
        bits.append(v)
    return np.array(bits)


# ------------------------------------------------------------------------------
# sample_bits
# ------------------------------------------------------------------------------

def test_sample_bits_polarity():
    time = np.linspace(0.0, 10.0, 101)
    wave = time - 5.0
    bits = sample_bits(time, wave, [1.0, 4.9, 5.0, 5.1, 9.0], 0.0)
    assert bits.tolist() == [-1, -1, -1, 1, 1]


def test_sample_bits_threshold_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.2, 1.2, 0.0])
    assert sample_bits(time, wave, [0.4, 0.6, 2.4, 2.6], 0.6).tolist() == [-1, 1, 1, -1]


def test_sample_bits_outside_record():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="outside the record"):
        sample_bits(time, time, [0.5, 1.01], 0.5)
    with pytest.raises(MeasureError, match="outside the record"):
        sample_bits(time, time, [-0.01], 0.5)


# ------------------------------------------------------------------------------
# sinc3
# ------------------------------------------------------------------------------

def test_sinc3_all_ones():
    outputs, starts = sinc3(np.ones(1000), decimation=16)
    assert np.all(outputs == 1.0)
    assert len(outputs) == (1000 - 46) // 16 + 1


def test_sinc3_taps():
    # three boxcars of four give 1 3 6 10 12 12 10 6 3 1, gain 64
    taps = [1, 3, 6, 10, 12, 12, 10, 6, 3, 1]
    for position, tap in enumerate(taps):
        bits = np.zeros(10)
        bits[position] = 1.0
        outputs, starts = sinc3(bits, decimation=4)
        assert starts.tolist() == [0]
        assert outputs[0] == pytest.approx(tap / 64)


def test_sinc3_decimation_one_is_identity():
    bits = np.array([1, -1, -1, 1, 1, 1, -1])
    outputs, starts = sinc3(bits, decimation=1, first_clock=2)
    assert outputs.tolist() == bits[2:].tolist()
    assert starts.tolist() == [2, 3, 4, 5, 6]


def test_sinc3_window_start():
    bits = np.concatenate([-np.ones(100), np.ones(900)])
    outputs, starts = sinc3(bits, decimation=16, first_clock=100)
    assert starts[0] == 100
    assert np.all(np.diff(starts) == 16)
    assert starts[-1] + 46 <= len(bits)
    assert starts[-1] + 16 + 46 > len(bits)
    assert np.all(outputs == 1.0)

    outputs, starts = sinc3(bits, decimation=16, first_clock=60)
    assert starts[0] == 60
    assert outputs[0] < 1.0
    assert np.all(outputs[3:] == 1.0)


def test_sinc3_record_shorter_than_window():
    outputs, starts = sinc3(np.ones(100), decimation=64)
    assert len(outputs) == 0 and len(starts) == 0


@pytest.mark.parametrize("u", [0.4, -0.4])
@pytest.mark.parametrize("modulator", [first_order, second_order])
def test_sinc3_recovers_dc_input(modulator, u):
    bits = modulator(u, 64 * 200)
    outputs, _ = sinc3(bits, decimation=64, first_clock=256)
    assert abs(np.mean(outputs) - u) < 1e-3
    assert dc_error_pct(outputs, u) < 0.1


def test_sinc3_rejects_bad_arguments():
    with pytest.raises(MeasureError):
        sinc3(np.ones(100), decimation=0)
    with pytest.raises(MeasureError):
        sinc3(np.ones(100), first_clock=-1)
    with pytest.raises(MeasureError):
        sinc3(np.ones((10, 10)))


# ------------------------------------------------------------------------------
# dc_error_pct
# ------------------------------------------------------------------------------

def test_dc_error_pct():
    assert dc_error_pct([0.41, 0.39], 0.4) == pytest.approx(0.0, abs=1e-12)
    assert dc_error_pct([0.5], 0.4) == pytest.approx(10.0)
    assert dc_error_pct([0.4], -0.4) == pytest.approx(80.0)


def test_dc_error_pct_no_outputs():
    with pytest.raises(MeasureError, match="no decimated outputs"):
        dc_error_pct([], 0.4)
