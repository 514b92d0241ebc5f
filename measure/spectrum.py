# ==============================================================================
# measure/spectrum.py  Bitstream spectra and tone SNDR
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.worst import worst

# minimum 4-term Blackman-Harris, periodic
WINDOW_TERMS = (0.35875, -0.48829, 0.14128, -0.01168)
LOBE_BINS    = len(WINDOW_TERMS) - 1
FILL_BINS    = 4


def read_bits(path, count):
    """Read a bitstream written as one '0' or '1' per line into -1/+1 values.

    Every line must hold exactly one bit and end in a newline, and the file
    must hold exactly count bits. A blank line, a space, a carriage return or
    an 'x' from the simulator is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"bit file {path} is missing")
    data = np.frombuffer(path.read_bytes(), dtype=np.uint8)
    if len(data) % 2 or len(data) // 2 != count:
        raise MeasureError(f"{path} has {len(data)} bytes, expected {2 * count} for {count} bits")

    digits, ends = data[0::2], data[1::2]
    bad_end = np.nonzero(ends != ord("\n"))[0]
    if bad_end.size:
        raise MeasureError(f"{path} line {bad_end[0] + 1} is not a single bit")
    bad_digit = np.nonzero((digits != ord("0")) & (digits != ord("1")))[0]
    if bad_digit.size:
        line = bad_digit[0]
        raise MeasureError(f"{path} line {line + 1} holds {chr(digits[line])!r}, not a bit")
    return np.where(digits == ord("1"), 1, -1).astype(int)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum(term * np.cos(order * phase) for order, term in enumerate(WINDOW_TERMS))


def power_bins(samples, fs):
    """One-sided windowed power per bin, with a full-scale (1.0) sine at 1.0."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise MeasureError("samples must be a 1-D array of at least 64 values")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples contain NaN or infinite values")
    if not fs > 0:
        raise MeasureError(f"sample rate must be positive, got {fs}")

    weights = window(len(samples))
    amplitude = np.abs(np.fft.rfft(samples * weights)) / (np.sum(weights) / 2)
    frequencies = np.arange(len(amplitude)) * fs / len(samples)
    return frequencies, amplitude**2


def spectrum_dbfs(samples, fs, full_scale=1.0):
    """Return the bin frequencies and levels in dBFS for a plot.

    A coherent sine of peak full_scale reads 0 dBFS in its centre bin.
    """
    frequencies, power = power_bins(samples, fs)
    return frequencies, 10 * np.log10(np.maximum(power / full_scale**2, 1e-30))


def sndr_db(samples, fs, tone_hz, band_hz):
    """Return the SNDR in dB of a coherent tone over the band from DC to band_hz.

    The signal is the power in the tone's main lobe. Noise and distortion are
    every other bin from bin 1 to band_hz, outside the window's DC lobe. A
    coherent tone falls in exactly 7 bins of the periodic window, so nothing
    leaks beyond its lobe. The
    bins under the two lobes are filled with the mean of the nearest noise
    bins beside them rather than dropped, because dropping them would read
    white noise low by the share of the band they cover (0.4 dB for 11 of
    128 bins).
    """
    _, power = power_bins(samples, fs)
    length = len(samples)

    # tone and band bins
    cycles = tone_hz * length / fs
    tone = int(round(cycles))
    if abs(cycles - tone) > 1e-6:
        raise MeasureError(f"tone at {tone_hz} Hz is {cycles:.6f} cycles in the record, not a whole number")
    edge = int(math.floor(band_hz * length / fs + 1e-9))
    if edge >= len(power):
        raise MeasureError(f"band edge {band_hz} Hz is above fs/2")
    if tone - LOBE_BINS <= LOBE_BINS + FILL_BINS or tone + LOBE_BINS > edge:
        raise MeasureError(f"tone bin {tone} is too close to DC or to the band edge (bin {edge})")

    # signal
    lobe = np.arange(tone - LOBE_BINS, tone + LOBE_BINS + 1)
    signal = float(np.sum(power[lobe]))

    # noise and distortion, with both lobes filled
    measured = np.zeros(len(power), dtype=bool)
    measured[LOBE_BINS + 1:edge + 1] = True
    measured[lobe] = False
    noise = float(np.sum(power[measured]))

    dc_lobe = np.arange(1, LOBE_BINS + 1)
    noise += len(dc_lobe) * neighbour_mean(power, measured, dc_lobe)
    noise += len(lobe) * neighbour_mean(power, measured, lobe)
    if not noise > 0:
        raise MeasureError("no noise in band")
    return 10 * math.log10(signal / noise)


def neighbour_mean(power, measured, lobe):
    below = [index for index in range(lobe[0] - 1, 0, -1) if measured[index]][:FILL_BINS]
    above = [index for index in range(lobe[-1] + 1, len(power)) if measured[index]][:FILL_BINS]
    return float(np.mean(power[below + above]))


# ------------------------------------------------------------------------------
# Peak over amplitude
# ------------------------------------------------------------------------------

def peak(amplitudes, sndrs):
    """Return (sndr, amplitude) of the largest SNDR; the first of equal values wins."""
    amplitudes = [float(amplitude) for amplitude in amplitudes]
    if any(math.isnan(amplitude) for amplitude in amplitudes):
        raise MeasureError("an amplitude is NaN")
    return worst(sndrs, amplitudes, "max")
