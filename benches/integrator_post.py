#!/usr/bin/env python3
# ==============================================================================
# integrator_post.py  Charge-transfer error and summing-node levels
# ==============================================================================
"""Reads integrator.txt from $SIGNOFF_DIR and the capacitors of the netlists."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError                                        # noqa: E402
from measure.settling import charge_transfer_error_pct, fit_settling    # noqa: E402
from measure.waves import read_wrdata                                   # noqa: E402
from measure.worst import worst                                         # noqa: E402

CLOCK_S  = 195.3125e-9
CLOCKS   = 36
# first clock of each read group; clocks k..k+3 take (0, +1), (0, -1), (+0.2 V, +1), (-0.2 V, -1)
LEVELS   = {"mid": (8, 12), "high": (20,), "low": (31,)}
MIM_AREA = 1.5e-15               # F/um^2, cap_cmim
MIM_EDGE = 0.04e-15              # F/um

NODES = ["v(x1p)", "v(x1n)", "v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)", "v(vocm)",
         "v(xint1.s1p)", "v(xint1.s1n)", "v(xint2.s2p)", "v(xint2.s2n)", "v(p2e)"]


# ------------------------------------------------------------------------------
# Capacitors of the netlist
# ------------------------------------------------------------------------------
def capacitance(line):
    values = {key: (float(number), unit) for key, number, unit in re.findall(r"(\w+)=([\d.]+)([munpf]?)", line.lower())}
    if "cap_cmim" in line:
        width, length = values["w"][0], values["l"][0]
        return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)
    number, unit = values["c"]
    return number * {"p": 1e-12, "f": 1e-15, "n": 1e-9}[unit]


def node_capacitors(paths, node):
    """Sum of cap_cmim and cparasitic on a node, by the device's other terminal."""
    total = {}
    for line in "\n".join(path.read_text() for path in paths).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] not in ("cap_cmim", "cparasitic"):
            continue
        if node in words[1:3]:
            other = words[2] if words[1] == node else words[1]
            total[other] = total.get(other, 0.0) + capacitance(line)
    if not total:
        raise MeasureError(f"no capacitor on {node} in {', '.join(str(path) for path in paths)}")
    return total


def trim_capacitance(path):
    return sum(capacitance(line) for line in path.read_text().splitlines() if line.startswith("XCp"))


def alphas():
    first = [ROOT / "cells" / "int1core.spice", ROOT / "cells" / "integrator1.spice"]
    second = [ROOT / "cells" / "integrator2.spice"]
    s1, r1 = node_capacitors(first, "s1p"), node_capacitors(first, "r1p")
    s2, r2 = node_capacitors(second, "s2p"), node_capacitors(second, "r2p")
    trim = trim_capacitance(ROOT / "cells" / "trimdac.spice")
    ci1, ci2 = s1["x1p"], s2["x2p"]
    cp1, cp2 = s1.get("vss", 0.0) + r1.get("vss", 0.0), s2.get("vss", 0.0) + r2.get("vss", 0.0)
    cs1, cs2 = r1["l1p"], r2["l2p"] + r2["m2p"]
    return {
        "alpha_s1_ph2": ci1 / (ci1 + cs1 + trim + cp1), "alpha_s1_ph1": ci1 / (ci1 + s1.get("vss", 0.0)),
        "alpha_s2_ph2": ci2 / (ci2 + cs2 + cp2), "alpha_s2_ph1": ci2 / (ci2 + s2.get("vss", 0.0)),
        "ratio_a1": cs1 / ci1,
    }


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def report(folder):
    waves = read_wrdata(folder / "run" / "integrator.txt", NODES)
    time = waves["time"]
    clocks = np.arange(CLOCKS)
    end_ph1, end_ph2 = (clocks + 0.45) * CLOCK_S, (clocks + 0.95) * CLOCK_S

    def at(name, instants, minus=None):
        wave = waves[name] - (waves[minus] if minus else 0.0)
        return np.interp(instants, time, wave)

    ratio = alphas()["ratio_a1"]
    x1 = at("v(x1p)", end_ph1, "v(x1n)")
    vin = at("v(vinp)", end_ph1, "v(vinn)")
    vref = at("v(vrefp)", end_ph2, "v(vrefn)")
    signs = (+1, -1, +1, -1)

    errors, labels, offsets = [], [], []
    for level, groups in LEVELS.items():
        for size, (first, second) in (("large", (0, 1)), ("small", (2, 3))):
            measured, ideal = [], []
            for start in groups:
                steps = [x1[start + k + 1] - x1[start + k] for k in (first, second)]
                ideals = [ratio * (vin[start + k] - signs[k] * vref[start + k]) for k in (first, second)]
                measured.append((steps[1] - steps[0]) / 2)
                ideal.append((ideals[1] - ideals[0]) / 2)
                if level == "mid":
                    offsets.append((steps[0] + steps[1]) / 2 - (ideals[0] + ideals[1]) / 2)
            errors.append(charge_transfer_error_pct(np.mean(measured), np.mean(ideal)))
            labels.append(f"{level}_{size}")
            print(f"cte_{level}_{size}_pct = {errors[-1]:.4f}")
            if level == "mid":
                print(f"step_{size}_mv = {1e3 * np.mean(measured):.4f}")
        print(f"x1_{level}_v = {np.mean([x1[start:start + 4] for start in groups]):.4f}")
    cte, which = worst(errors, labels, "max")
    print(f"cte_pct = {cte:.4f}")
    print(f"step_offset_mv = {1e3 * np.mean(offsets) / ratio:.4f}")

    # settling of x1 in one phase 2, from p2e rising to the end of the phase
    clock = LEVELS["mid"][1]
    p2e = waves["v(p2e)"]
    half = 0.5 * np.max(p2e)
    rise = time[(time > (clock + 0.5) * CLOCK_S) & (p2e > half)]
    if rise.size == 0:
        raise MeasureError("p2e never rises in the fitted clock")
    window = (time > rise[0] + 3e-9) & (time < (clock + 0.97) * CLOCK_S)
    final, _, tau = fit_settling(time[window], (waves["v(x1p)"] - waves["v(x1n)"])[window])
    print(f"settle_tau_ns = {1e9 * tau:.3f}")

    # summing-node common modes at the end of each phase
    settled = slice(8, CLOCKS)
    for name, plus, minus in (("s1", "v(xint1.s1p)", "v(xint1.s1n)"), ("s2", "v(xint2.s2p)", "v(xint2.s2n)")):
        middle = (waves[plus] + waves[minus]) / 2
        print(f"{name}_cm_ph1_v = {np.mean(np.interp(end_ph1, time, middle)[settled]):.4f}")
        print(f"{name}_cm_ph2_v = {np.mean(np.interp(end_ph2, time, middle)[settled]):.4f}")

    for name, value in alphas().items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"integrator_post: {error}")
