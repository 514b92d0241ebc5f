#!/usr/bin/env python3
# ==============================================================================
# startup_post.py  Common-mode and bias errors after the supply ramp
# ==============================================================================
"""Reads run/startup.txt and run/startup.log from $SIGNOFF_DIR.

The ramp ends at 10 us. Errors are read over the 20 clocks that follow the
40 clocks of start-up, and the run ends there. Common modes are judged
against VOCM at each instant, bias currents against the operating point at
the full supply.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError              # noqa: E402
from measure.ngspice_log import figures       # noqa: E402
from measure.waves import read_wrdata         # noqa: E402
from measure.worst import worst               # noqa: E402

CLOCK_S        = 195.3125e-9
RAMP_S         = 10e-6
STARTUP_CLOCKS = 40
WINDOW_CLOCKS  = 20
CURRENTS = {"ib1": "@n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]", "ib2": "@n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]"}


def window_clocks():
    """Start times of the whole clocks in the window."""
    first = int(round(RAMP_S / CLOCK_S)) + STARTUP_CLOCKS
    return (first + np.arange(WINDOW_CLOCKS)) * CLOCK_S


def clock_means(time, wave, starts):
    """Mean of the wave over each clock that starts at the given times."""
    means = []
    for start in starts:
        inside = (time >= start) & (time < start + CLOCK_S)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples in the clock from {start:.4e} s")
        span, values = time[inside], wave[inside]
        area = np.sum(np.diff(span) * (values[1:] + values[:-1]) / 2)
        means.append(area / (span[-1] - span[0]))
    return np.array(means)


def report(folder):
    waves = read_wrdata(folder / "run" / "startup.txt",
                        ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.vocm)",
                         *CURRENTS.values()])
    logged = figures((folder / "run" / "startup.log").read_text())
    time = waves["time"]
    starts = window_clocks()
    if time[-1] < starts[-1] + CLOCK_S * 0.999:
        raise MeasureError(f"the record ends at {time[-1]:.4e} s, before the window ends")

    # output common mode at the end of each phase 1, against VOCM
    instants = starts + 0.45 * CLOCK_S
    errors = []
    for plus, minus in (("v(xdut.x1p)", "v(xdut.x1n)"), ("v(xdut.x2p)", "v(xdut.x2n)")):
        middle = (waves[plus] + waves[minus]) / 2 - waves["v(xdut.vocm)"]
        errors.append(float(np.max(np.abs(np.interp(instants, time, middle)))))
    cm_error, _ = worst(errors, ["ota1", "ota2"], "max")

    # bias currents, clock by clock, against the full-supply operating point
    bias = []
    for name, vector in CURRENTS.items():
        key = f"settled_{name}_a"
        if key not in logged:
            raise MeasureError(f"startup.log has no {key}")
        settled = logged[key]
        if settled <= 0:
            raise MeasureError(f"{name} settles at {settled} A")
        bias.append(float(np.max(np.abs(clock_means(time, waves[vector], starts) - settled))) / settled)
    bias_error, _ = worst(bias, list(CURRENTS), "max")

    print(f"cm_error_mv = {1e3 * cm_error:.4f}")
    print(f"ota1_cm_error_mv = {1e3 * errors[0]:.4f}")
    print(f"ota2_cm_error_mv = {1e3 * errors[1]:.4f}")
    print(f"bias_error_pct = {100 * bias_error:.4f}")
    print(f"window_start_us = {1e6 * starts[0]:.4f}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")
