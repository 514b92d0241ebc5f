# ==============================================================================
# measure/bitstream.py  Modulator bits and sinc3 decimation
# ==============================================================================

import numpy as np

from measure import MeasureError


def sample_bits(time, wave, instants, threshold):
    """Return +1 where the wave is above threshold at each instant, else -1."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and wave must be 1-D arrays of equal length, at least 2")
    outside = (instants < time[0]) | (instants > time[-1])
    if outside.any():
        raise MeasureError(
            f"sampling instant {instants[outside][0]:.6g} s is outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    level = np.interp(instants, time, wave)
    return np.where(level > threshold, 1, -1).astype(int)


def sinc3(bits, decimation=64, first_clock=0):
    """Decimate a bitstream with a sinc3 filter of 3*decimation-2 taps.

    Windows start at first_clock and then every decimation clocks, and only
    windows lying wholly inside the record are used. Returns the outputs,
    scaled so that a constant +1 stream gives 1.0, and the start clock of
    each window.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise MeasureError("bits must be a 1-D array")
    if int(decimation) != decimation or decimation < 1:
        raise MeasureError(f"decimation must be a positive integer, got {decimation}")
    if int(first_clock) != first_clock or first_clock < 0:
        raise MeasureError(f"first_clock must be a non-negative integer, got {first_clock}")
    decimation = int(decimation)
    first_clock = int(first_clock)

    box = np.ones(decimation)
    taps = np.convolve(np.convolve(box, box), box)
    length = len(taps)

    starts = np.arange(first_clock, len(bits) - length + 1, decimation)
    if len(starts) == 0:
        return np.zeros(0), starts

    # the taps are symmetric, so convolution equals correlation here
    sums = np.convolve(bits, taps, mode="valid")
    return sums[starts] / decimation**3, starts


def dc_error_pct(outputs, u):
    """Return 100*|mean(outputs) - u| with full scale 1 (the reference)."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0:
        raise MeasureError("no decimated outputs")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("decimated outputs contain NaN or infinite values")
    return 100.0 * abs(float(np.mean(outputs)) - u)
