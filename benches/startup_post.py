#!/usr/bin/env python3
# ==============================================================================
# startup_post.py  Common-mode and bias errors after the supply ramp
# ==============================================================================
"""Reads startup.txt from $SIGNOFF_DIR; the window is 30 to 40 us, settled is 45 to 50 us."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError              # noqa: E402
from measure.waves import read_wrdata         # noqa: E402
from measure.worst import worst               # noqa: E402

CLOCK_S = 195.3125e-9
WINDOW  = (30e-6, 40e-6)
SETTLED = (45e-6, 50e-6)
CURRENTS = ["@n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]", "@n.xdut.xbias.xmb2.nsg13_lv_nmos[ids]"]


def clock_means(time, wave, span):
    """Mean of the wave over each whole clock inside the span."""
    edges = np.arange(np.ceil(span[0] / CLOCK_S), np.floor(span[1] / CLOCK_S) + 1) * CLOCK_S
    return np.array([np.mean(wave[(time >= start) & (time < stop)]) for start, stop in zip(edges[:-1], edges[1:])])


def report(folder):
    waves = read_wrdata(folder / "run" / "startup.txt", ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
                                                 "v(xdut.vocm)", *CURRENTS])
    time = waves["time"]
    if time[-1] < SETTLED[1] * 0.999:
        raise MeasureError(f"the record ends at {time[-1]:.3e} s, before the settled window")

    # output common mode at the end of each phase 1, against VOCM
    instants = (np.arange(np.ceil(WINDOW[0] / CLOCK_S), np.floor(WINDOW[1] / CLOCK_S)) + 0.45) * CLOCK_S
    errors = []
    for plus, minus in (("v(xdut.x1p)", "v(xdut.x1n)"), ("v(xdut.x2p)", "v(xdut.x2n)")):
        middle = (waves[plus] + waves[minus]) / 2 - waves["v(xdut.vocm)"]
        errors.append(float(np.max(np.abs(np.interp(instants, time, middle)))))
    cm_error, _ = worst(errors, ["ota1", "ota2"], "max")

    # bias currents, clock by clock, against their settled means
    bias = []
    for name in CURRENTS:
        settled = float(np.mean(clock_means(time, waves[name], SETTLED)))
        if settled <= 0:
            raise MeasureError(f"{name} settles at {settled} A")
        bias.append(float(np.max(np.abs(clock_means(time, waves[name], WINDOW) - settled))) / settled)
    bias_error, _ = worst(bias, ["ib1", "ib2"], "max")

    print(f"cm_error_mv = {1e3 * cm_error:.4f}")
    print(f"ota1_cm_error_mv = {1e3 * errors[0]:.4f}")
    print(f"ota2_cm_error_mv = {1e3 * errors[1]:.4f}")
    print(f"bias_error_pct = {100 * bias_error:.4f}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")
