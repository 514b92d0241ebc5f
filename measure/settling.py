# ==============================================================================
# measure/settling.py  Exponential settling and transfer error
# ==============================================================================

import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from measure import MeasureError

MIN_POINTS = 8


def _model(x, final, a, tau):
    return final + a * np.exp(-x / tau)


def fit_settling(time, wave):
    """Fit y = final + a*exp(-(t - t0)/tau) with t0 the first time point.

    Returns (final, a, tau). The fit runs on time scaled to the record span
    so that the solver sees numbers near one.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise MeasureError("time and wave must be 1-D arrays of equal length")
    if len(time) < MIN_POINTS:
        raise MeasureError(f"record too short for a settling fit ({len(time)} points)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("NaN or infinite value in the record")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time does not increase")

    span = time[-1] - time[0]
    x = (time - time[0]) / span

    # start values
    tail = max(1, len(wave) // 10)
    final = float(np.mean(wave[-tail:]))
    a = float(wave[0] - final)
    if a == 0.0:
        raise MeasureError("record shows no settling")
    fallen = np.nonzero(np.abs(wave - final) < abs(a) / np.e)[0]
    tau = float(x[fallen[0]]) if len(fallen) and fallen[0] > 0 else 0.2

    with warnings.catch_warnings():
        warnings.simplefilter("error", OptimizeWarning)
        try:
            popt, pcov = curve_fit(
                _model, x, wave, p0=(final, a, tau),
                bounds=([-np.inf, -np.inf, 1e-6], [np.inf, np.inf, 1e3]),
                maxfev=2000)
        except (RuntimeError, ValueError, OptimizeWarning) as error:
            raise MeasureError(f"settling fit failed: {error}") from None

    if not np.all(np.isfinite(pcov)):
        raise MeasureError("settling fit failed: parameters are not determined")
    final, a, tau = popt
    return float(final), float(a), float(tau * span)


def charge_transfer_error_pct(step_measured, step_ideal):
    """Return 100*|measured - ideal|/|ideal| for the output step over one clock."""
    if not (np.isfinite(step_measured) and np.isfinite(step_ideal)):
        raise MeasureError("step is NaN or infinite")
    if step_ideal == 0:
        raise MeasureError("ideal step is zero")
    return 100.0 * abs(step_measured - step_ideal) / abs(step_ideal)
