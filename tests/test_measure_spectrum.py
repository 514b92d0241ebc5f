# ==============================================================================
# tests/test_measure_spectrum.py  Tests for bit files, tone SNDR and peak
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import peak, read_bits, sndr_db, spectrum_dbfs

FS      = 5.12e6
CLOCKS  = 2**16
TONE_HZ = 1015.625
BAND_HZ = 10e3


def tone(amplitude, cycles=13, length=CLOCKS):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def expected_sndr(amplitude, sigma, band_hz):
    return 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * band_hz / FS))


def second_order(u):
    x1, x2, v, bits = 0.0, 0.0, 1.0, []
    for sample in u:
        x1 += (sample - v) / 4
        x2 += (x1 - v / 2) / 2
        v = 1.0 if x2 > 0 else -1.0
        bits.append(v)
    return np.array(bits)


# ------------------------------------------------------------------------------
# sndr_db
# ------------------------------------------------------------------------------

def test_tone_in_white_noise_wide_band():
    rng = np.random.default_rng(11)
    samples = tone(0.5) + rng.normal(0.0, 1e-3, CLOCKS)
    band = 640e3
    assert sndr_db(samples, FS, TONE_HZ, band) == pytest.approx(expected_sndr(0.5, 1e-3, band), abs=0.3)


def test_tone_in_white_noise_signal_band():
    # 128 bins scatter by 0.7 dB from record to record, so the mean of 32 is taken
    rng = np.random.default_rng(12)
    values = [sndr_db(tone(0.25) + rng.normal(0.0, 2e-4, CLOCKS), FS, TONE_HZ, BAND_HZ)
              for _ in range(32)]
    assert np.mean(values) == pytest.approx(expected_sndr(0.25, 2e-4, BAND_HZ), abs=0.3)


def test_third_harmonic_sets_sndr():
    rng = np.random.default_rng(13)
    samples = tone(0.5) + tone(0.5e-3, cycles=39) + rng.normal(0.0, 1e-7, CLOCKS)
    assert sndr_db(samples, FS, TONE_HZ, BAND_HZ) == pytest.approx(60.0, abs=0.05)


def test_harmonic_above_band_ignored():
    rng = np.random.default_rng(14)
    noise = rng.normal(0.0, 1e-4, CLOCKS)
    clean = sndr_db(tone(0.5) + noise, FS, TONE_HZ, BAND_HZ)
    distorted = sndr_db(tone(0.5) + tone(0.05, cycles=13 * 11) + noise, FS, TONE_HZ, BAND_HZ)
    assert distorted == pytest.approx(clean, abs=0.01)


def test_second_order_loop():
    bits = second_order(tone(10**(-6 / 20)))
    assert 90.0 < sndr_db(bits, FS, TONE_HZ, BAND_HZ) < 110.0


def test_full_scale_reads_zero_dbfs():
    frequencies, levels = spectrum_dbfs(tone(1.0), FS)
    assert frequencies[13] == pytest.approx(TONE_HZ)
    assert levels[13] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.delete(levels, range(10, 17))) < -200.0


def test_bad_tone_and_band():
    samples = tone(0.5)
    with pytest.raises(MeasureError, match="whole number"):
        sndr_db(samples, FS, 1000.0, BAND_HZ)
    with pytest.raises(MeasureError, match="too close"):
        sndr_db(tone(0.5, cycles=5), FS, 5 * FS / CLOCKS, BAND_HZ)
    with pytest.raises(MeasureError, match="too close"):
        sndr_db(samples, FS, TONE_HZ, 1e3)
    with pytest.raises(MeasureError, match="NaN"):
        sndr_db(np.full(CLOCKS, np.nan), FS, TONE_HZ, BAND_HZ)


# ------------------------------------------------------------------------------
# peak
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitudes, sndrs, expected", [
    ([-6.0, -3.0], [80.0, 85.0], (85.0, -3.0)),
    ([-3.0, -6.0], [85.0, 80.0], (85.0, -3.0)),
    ([-12.0, -6.0, -3.0], [75.0, 88.0, 70.0], (88.0, -6.0)),
])
def test_peak(amplitudes, sndrs, expected):
    assert peak(amplitudes, sndrs) == expected


def test_peak_equal_values_keep_first():
    assert peak([-6.0, -3.0], [80.0, 80.0]) == (80.0, -6.0)


def test_peak_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        peak([], [])
    with pytest.raises(MeasureError, match="NaN"):
        peak([-6.0, -3.0], [80.0, math.nan])
    with pytest.raises(MeasureError, match="NaN"):
        peak([-6.0, math.nan], [80.0, 81.0])
    with pytest.raises(MeasureError, match="labels"):
        peak([-6.0, -3.0], [80.0])


# ------------------------------------------------------------------------------
# read_bits
# ------------------------------------------------------------------------------

def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert read_bits(path, 4).tolist() == [1, -1, -1, 1]


def test_read_bits_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_bits(tmp_path / "none.txt", 4)


@pytest.mark.parametrize("text, message", [
    ("1\n0\n2\n1\n", "line 3 holds '2'"),
    ("1\nx\n0\n1\n", "line 2 holds 'x'"),
    ("1\n0\n1\n", "for 4 bits"),
    ("1\n0\n1\n1\n0\n", "for 4 bits"),
    ("", "for 4 bits"),
    ("10011001", "line 1 is not a single bit"),
    ("1\r\n0\r\n1\r\n1\r\n", "for 4 bits"),
    ("1\n0\n1\n1", "for 4 bits"),
])
def test_read_bits_garbled(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text, newline="")
    with pytest.raises(MeasureError, match=message):
        read_bits(path, 4)
