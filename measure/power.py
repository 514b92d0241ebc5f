# ==============================================================================
# measure/power.py  Supply power from ngspice currents
# ==============================================================================

import numpy as np

from measure import MeasureError


def average_power(time, current, voltage, t_start, t_stop):
    """Time-averaged power drawn from a supply over [t_start, t_stop].

    current is ngspice's i(vsource), which is positive for current entering
    the + terminal from the circuit. A supply feeding the circuit therefore
    reads negative, and the sign is flipped here so that drawn power is
    positive. voltage is the supply voltage, as an array or a constant.
    The trapezoid rule is applied to the record's own time points inside the
    window, and the integral is divided by the span of those points.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if time.ndim != 1 or current.shape != time.shape:
        raise MeasureError("time and current must be 1-D arrays of equal length")
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:.6g} to {t_stop:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start:.6g} to {t_stop:.6g} s is outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    inside = (time >= t_start) & (time <= t_stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two time points in the window")
    t = time[inside]
    drawn = -(voltage[inside] * current[inside])
    if not np.all(np.isfinite(drawn)):
        raise MeasureError("NaN or infinite value in the window")

    energy = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(t))
    return float(energy / (t[-1] - t[0]))
