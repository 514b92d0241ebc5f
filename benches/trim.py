#!/usr/bin/env python3
# ==============================================================================
# trim.py  Offset trim from integrator 1 charge steps, cal high
# ==============================================================================
"""The offset at a code is the mean of integrator 1's charge steps at v = +1
and v = -1, both taken from the same x1 level, divided by the measured gain,
so a charge-transfer error never reads as offset. The sample's offset and
trim step come from codes 32 and 0. The trim controller then searches on the
model carrying those figures, and a third run measures the offset at the
code that it found.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError                 # noqa: E402
from measure.waves import read_wrdata            # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from run_bench import run_deck                   # noqa: E402
import controller                                # noqa: E402
import model_fit                                 # noqa: E402

CLOCK_S      = 195.3125e-9
GROUPS       = (2,)               # read groups, clocks 4g..4g+3
REFERENCE_V  = 0.5
FIRST_CODE   = 32
SECOND_CODE  = 0

# decisions per clock: v = +1 in clocks 3, 4, 7, 8 and 11, so that clocks
# 4g..4g+3 carry +1, -1, -1, +1 from the second group on
DECISIONS    = [-1, -1, -1] + [+1, +1, -1, -1] * 2 + [+1]
CLOCKS       = len(DECISIONS)


def offset_at(code, folder):
    """Input-referred offset (V), gain of integrator 1, and the gains of
    integrator 2 from x1 and from the DAC, at one trim code."""
    data = folder / f"trim_code{code}.txt"
    run_deck(folder, f"trim_code{code}", model_fit.steps_deck(code, DECISIONS, data.name))

    waves = read_wrdata(data, ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)"])
    instants = (np.arange(CLOCKS) + 0.45) * CLOCK_S
    x1 = np.interp(instants, waves["time"], waves["v(x1p)"] - waves["v(x1n)"])
    x2 = np.interp(instants, waves["time"], waves["v(x2p)"] - waves["v(x2n)"])
    step_plus = np.array([x1[4 * g + 1] - x1[4 * g] for g in GROUPS])
    step_minus = np.array([x1[4 * g + 3] - x1[4 * g + 2] for g in GROUPS])
    gain = float(np.mean(step_minus - step_plus)) / (2 * REFERENCE_V)
    if gain <= 0:
        raise MeasureError(f"integrator 1 gain {gain} at code {code} is not positive")

    # dx2 = d2 + a2*x1 - b2*v over the four steps that end inside the read
    # groups, x in units of the reference
    clocks = np.concatenate([np.arange(4 * g - 1, 4 * g + 3) for g in GROUPS])
    decision = np.array([DECISIONS[k] for k in clocks], dtype=float)
    design = np.column_stack([np.ones(len(clocks)), x1[clocks] / REFERENCE_V, -decision])
    (_, a2, b2), _, rank, _ = np.linalg.lstsq(design, (x2[clocks + 1] - x2[clocks]) / REFERENCE_V, rcond=None)
    if rank < 3 or a2 <= 0 or b2 <= 0:
        raise MeasureError(f"integrator 2 fit at code {code} is degenerate (a2 {a2}, b2 {b2})")
    return float(np.mean(step_plus + step_minus)) / 2 / gain, gain, float(a2), float(b2)


def write_model(path, offset, step, gain, a2, b2):
    """The sample's figures for the model; what these runs do not measure is ideal."""
    values = dict(vref=REFERENCE_V, a1=gain, a1_slope=0, a1_curve=0, pole1=1, a2=a2, b2=b2, pole2=1,
                  offset=offset, trim_step=step, comp_offset=0, comp_hyst=0, noise=0, flicker=0,
                  clock_hz=1 / CLOCK_S, seed=1)
    Path(path).write_text("".join(f"{name:<12} {value:.9g}\n" for name, value in values.items()))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first, gain, a2, b2 = offset_at(FIRST_CODE, folder)
    second, _, _, _ = offset_at(SECOND_CODE, folder)
    step = (first - second) / (FIRST_CODE - SECOND_CODE)
    if step <= 0:
        raise MeasureError(f"trim step {step} V is not positive")

    write_model(folder / "trim_model.params", first, step, gain, a2, b2)
    code, counts = controller.search(folder / "trim_model.params", folder / "controller")
    trimmed, _, _, _ = offset_at(code, folder)

    print("note: the controller searched on the model carrying this sample's offset, trim step and integrator "
          "gains; its leak, comparator offset and noise are zero there, because these runs do not measure them")
    print(f"offset_untrimmed_mv = {abs(first) * 1e3:.4f}")
    print(f"offset_code32_mv = {first * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"search_windows = {len(counts)}")
    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"integrator_gain = {gain:.5f}")
    print(f"integrator2_a2 = {a2:.5f}")
    print(f"integrator2_b2 = {b2:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"trim: {error}")
