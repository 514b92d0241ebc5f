#!/usr/bin/env python3
# ==============================================================================
# modulator_post.py  Decimated means, power and start-up of the modulator runs
# ==============================================================================
"""Reads the runs of modulator.sp at +LEVEL and -LEVEL from the pos and neg folders."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError                                   # noqa: E402
from measure.bitstream import dc_error_pct, sample_bits, sinc3     # noqa: E402
from measure.power import average_power                            # noqa: E402
from measure.waves import crossing_delays, read_wrdata             # noqa: E402
from measure.worst import worst                                    # noqa: E402

CLOCK_S        = 195.3125e-9
CLOCKS         = 300
STARTUP_CLOCKS = 40
DECIMATION     = 64
CMFB_BAND_V    = 1e-3
CLOCK_MIDDLE_S = 0.5e-9           # 50% of the bench clock's 1 ns rising edge

NODES = ["v(bs)", "i(vavdd)", "i(vdvdd)", "v(avdd)", "v(dvdd)",
         "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
         "v(xdut.xint1.s1p)", "v(xdut.xint1.s1n)", "v(xdut.xint2.s2p)", "v(xdut.xint2.s2n)",
         "v(xdut.xdac.dp)", "v(xdut.xdac.dn)"]


def at(wave, time, instants):
    return np.interp(instants, time, wave)


def settle_clock(common_mode):
    """First clock after which the common mode stays within 1 mV of its steady range.

    The steady range is the lowest to highest value over the last 100 clocks,
    because at a large DC input the common mode moves with the differential
    swing by a millivolt or two from clock to clock after start-up.
    """
    steady = common_mode[-100:]
    low, high = np.min(steady) - CMFB_BAND_V, np.max(steady) + CMFB_BAND_V
    outside = np.nonzero((common_mode < low) | (common_mode > high))[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def overlap_ns(time, first, second, threshold):
    """Time with both drives on, from the first decision on.

    The operating point leaves the SR latch metastable with phase 2 high, so
    both drives start half on; the first phase 1 resolves it.
    """
    both = (first > threshold) & (second > threshold) & (time > CLOCK_S / 2)
    return 1e9 * float(np.sum(np.diff(time) * both[:-1]))


def run_figures(path, u):
    waves = read_wrdata(path, NODES)
    time = waves["time"]
    clocks = np.arange(CLOCKS)
    supply = float(np.median(waves["v(avdd)"]))

    # bitstream, sampled in phase 2 while the latch holds
    bits = sample_bits(time, waves["v(bs)"], (clocks + 0.75) * CLOCK_S, supply / 2)
    outputs, starts = sinc3(bits, DECIMATION, first_clock=STARTUP_CLOCKS)
    error = dc_error_pct(outputs, u)

    # supply power after start-up
    window = (STARTUP_CLOCKS * CLOCK_S, min(CLOCKS * CLOCK_S, time[-1]))
    power = (average_power(time, waves["i(vavdd)"], waves["v(avdd)"], *window)
             + average_power(time, waves["i(vdvdd)"], waves["v(dvdd)"], *window))

    # output common modes at the end of phase 1, summing nodes at the end of each phase
    end_ph1 = (clocks + 0.45) * CLOCK_S
    end_ph2 = (clocks + 0.95) * CLOCK_S
    common = {}
    for name, plus, minus in (("x1", "v(xdut.x1p)", "v(xdut.x1n)"), ("x2", "v(xdut.x2p)", "v(xdut.x2n)"),
                              ("s1", "v(xdut.xint1.s1p)", "v(xdut.xint1.s1n)"),
                              ("s2", "v(xdut.xint2.s2p)", "v(xdut.xint2.s2n)")):
        middle = (waves[plus] + waves[minus]) / 2
        common[name] = (at(middle, time, end_ph1), at(middle, time, end_ph2))
    settled = slice(STARTUP_CLOCKS, CLOCKS)
    return {
        "mean": float(np.mean(outputs)), "outputs": len(outputs), "first_window": int(starts[0]),
        "error": error, "power": power,
        "settle": max(settle_clock(common["x1"][0]), settle_clock(common["x2"][0])),
        "ripple": 1e3 * max(float(np.ptp(common[name][0][-100:])) for name in ("x1", "x2")),
        "s1_ph1": float(np.mean(common["s1"][0][settled])), "s1_ph2": float(np.mean(common["s1"][1][settled])),
        "s2_ph1": float(np.mean(common["s2"][0][settled])), "s2_ph2": float(np.mean(common["s2"][1][settled])),
        "overlap": overlap_ns(time, waves["v(xdut.xdac.dp)"], waves["v(xdut.xdac.dn)"], supply / 2),
        "x2_peak": float(np.max(np.abs(waves["v(xdut.x2p)"] - waves["v(xdut.x2n)"])[time > window[0]])),
        "bs_delays": crossing_delays(time, waves["v(bs)"], clocks[settled] * CLOCK_S + CLOCK_MIDDLE_S,
                                     supply / 2, CLOCK_S),
    }


def report(folder, level=0.4):
    runs = {u: run_figures(folder / case / "modulator.txt", u) for u, case in ((level, "pos"), (-level, "neg"))}
    labels = ["pos", "neg"]

    error, _ = worst([runs[u]["error"] for u in runs], labels, "max")
    power, _ = worst([runs[u]["power"] for u in runs], labels, "max")
    settle, _ = worst([runs[u]["settle"] for u in runs], labels, "max")
    print(f"dc_mean_pos = {runs[level]['mean']:.6f}")
    print(f"dc_mean_neg = {runs[-level]['mean']:.6f}")
    print(f"dc_error_pct = {error:.4f}")
    print(f"decimated_outputs = {runs[level]['outputs']}")
    print(f"first_window_clock = {runs[level]['first_window']}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"cmfb_settle_clock = {settle}")
    print(f"output_cm_ripple_mv = {max(runs[u]['ripple'] for u in runs):.3f}")
    for name in ("s1_ph1", "s1_ph2", "s2_ph1", "s2_ph2"):
        print(f"{name}_cm_v = {np.mean([runs[u][name] for u in runs]):.4f}")
    print(f"drive_overlap_ns = {max(runs[u]['overlap'] for u in runs):.4f}")
    print(f"x2_peak_v = {max(runs[u]['x2_peak'] for u in runs):.4f}")

    # clock to bitstream after start-up, for the controller's input delays
    delays = np.concatenate([runs[u]["bs_delays"] for u in runs])
    print(f"bs_delay_min_ns = {1e9 * np.min(delays):.3f}")
    print(f"bs_delay_max_ns = {1e9 * np.max(delays):.3f}")
    return runs


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"modulator_post: {error}")
