#!/usr/bin/env python3
# ==============================================================================
# trim.py  Offset trim from integrator 1 charge steps, cal high
# ==============================================================================
"""The offset at a code is the mean of integrator 1's charge steps at v = +1
and v = -1, both taken from the same x1 level, divided by the measured gain,
so a charge-transfer error never reads as offset. One transient reads codes
32 and 0, pauses while the trim controller searches on the model carrying
those figures, then reads the searched code and code 32 once more.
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
sys.path.insert(0, str(ROOT / "model"))
from run_bench import run_deck                   # noqa: E402
import controller                                # noqa: E402
import model_fit                                 # noqa: E402

CLOCK_S      = 195.3125e-9
REFERENCE_V  = 0.5
FIRST_CODE   = 32
SECOND_CODE  = 0

# decisions per clock: v = +1 in clocks 3, 4, 7, 8, ... and 27, so that
# clocks 4g..4g+3 carry +1, -1, -1, +1 from the second group on
DECISIONS    = [-1, -1, -1] + [+1, +1, -1, -1] * 6 + [+1]
CLOCKS       = len(DECISIONS)

# Read groups. Start-up needs the first three, because at tt group 2 still
# read 50 uV off the settled offset. A code change needs no settling clock:
# the group right after one agreed within 1 uV with a run held at that code,
# once integrator 1's leak at the other x1 level was allowed for. x2 can
# reach its rail from group 3 on, so integrator 2 is fitted on group 2.
FIT_GROUP      = 2
FIRST_GROUP    = 3
SECOND_GROUP   = 4
SEARCHED_GROUP = 5
REPEAT_GROUP   = 6
PAUSE_S        = (4 * SEARCHED_GROUP - 0.4) * CLOCK_S

DECK_NAME      = "trim_steps"
PAUSED_DATA    = "trim_steps_paused.txt"
DATA           = "trim_steps.txt"
SEARCH_SCRIPT  = "trim_searched.ngs"
SEARCH_RESULT  = "trim_search.txt"
MODEL_PARAMS   = "trim_model.params"
BITS           = [f"v(trim{bit})" for bit in range(6)]
VECTORS        = ["v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)"] + BITS


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def clock_codes():
    """Code of every clock before the search; the searched group reads 0
    here and gets its bits from the searched sources."""
    codes = [FIRST_CODE] * CLOCKS
    for clock in range(4 * SECOND_GROUP, 4 * REPEAT_GROUP):
        codes[clock] = SECOND_CODE
    return codes


def trim_sources():
    # Bits change 10 ns into phase 1, with the decisions, so the trim array
    # samples the new taps in phase 1 and transfers them in phase 2 of the
    # same clock. The searched bits are altered while the run is paused and
    # act only through the gate, which opens at the searched group.
    at = lambda k: k * CLOCK_S + 10e-9     # noqa: E731
    codes = clock_codes()
    gate = ["1" if clock // 4 == SEARCHED_GROUP else "0" for clock in range(CLOCKS)]
    lines = ["* trim code per clock, searched bits set in the pause",
             f"Vgate   gate 0 PWL({model_fit.pwl(gate, at)})"]
    for bit in range(6):
        levels = ["{vdd}" if code >> bit & 1 else "0" for code in codes]
        lines += [f"Vtrim{bit}f trim{bit}f 0 PWL({model_fit.pwl(levels, at)})",
                  f"Vtrim{bit}s trim{bit}s 0 0",
                  f"Btrim{bit}  trim{bit} 0 V = v(trim{bit}f) + v(gate) * v(trim{bit}s)"]
    return "\n".join(lines)


def control():
    vectors = " ".join(VECTORS)
    return "\n".join([
        "* The pause is set ahead of the saves, so it is entry 1 for delete.",
        f"stop when time > {PAUSE_S:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1n {(CLOCKS + 0.6) * CLOCK_S:.6e} 0 2n",
        "delete 1",
        "",
        "* search on the figures so far",
        f"wrdata {PAUSED_DATA} {vectors}",
        f"shell {sys.executable} {Path(__file__).resolve()} search",
        f"source {SEARCH_SCRIPT}",
        "resume",
        f"wrdata {DATA} {vectors}"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def read_levels(path, clocks):
    """x1, x2 and the trim code at the middle of phase 1 of the first clocks."""
    waves = read_wrdata(path, VECTORS)
    instants = (np.arange(clocks) + 0.45) * CLOCK_S
    if waves["time"][-1] < instants[-1]:
        raise MeasureError(f"{path} ends at {waves['time'][-1]:.4g} s, before clock {clocks - 1} is read")
    x1 = np.interp(instants, waves["time"], waves["v(x1p)"] - waves["v(x1n)"])
    x2 = np.interp(instants, waves["time"], waves["v(x2p)"] - waves["v(x2n)"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    codes = sum((np.interp(instants, waves["time"], waves[name]) > threshold).astype(int) << bit
                for bit, name in enumerate(BITS))
    return x1, x2, codes


def group_offset(x1, codes, group, code):
    """Input-referred offset (V) and gain of integrator 1 at one read group."""
    clocks = np.arange(4 * group, 4 * group + 4)
    if np.any(codes[clocks] != code):
        raise MeasureError(f"read group {group} ran at codes {sorted(set(codes[clocks]))}, expected {code}")
    step_plus = x1[clocks[1]] - x1[clocks[0]]
    step_minus = x1[clocks[3]] - x1[clocks[2]]
    gain = (step_minus - step_plus) / (2 * REFERENCE_V)
    if gain <= 0:
        raise MeasureError(f"integrator 1 gain {gain} at code {code} is not positive")
    return (step_plus + step_minus) / 2 / gain, gain


def integrator2_fit(x1, x2, group):
    """dx2 = d2 + a2*x1 - b2*v over the four steps that end inside the read
    group, x in units of the reference."""
    clocks = np.arange(4 * group - 1, 4 * group + 3)
    decision = np.array([DECISIONS[k] for k in clocks], dtype=float)
    design = np.column_stack([np.ones(len(clocks)), x1[clocks] / REFERENCE_V, -decision])
    (_, a2, b2), _, rank, _ = np.linalg.lstsq(design, (x2[clocks + 1] - x2[clocks]) / REFERENCE_V, rcond=None)
    if rank < 3 or a2 <= 0 or b2 <= 0:
        raise MeasureError(f"integrator 2 fit is degenerate (a2 {a2}, b2 {b2})")
    return float(a2), float(b2)


def search_figures(x1, x2, codes):
    """Offsets at the first two codes, trim step and integrator gains."""
    first, gain = group_offset(x1, codes, FIRST_GROUP, FIRST_CODE)
    second, _ = group_offset(x1, codes, SECOND_GROUP, SECOND_CODE)
    step = (first - second) / (FIRST_CODE - SECOND_CODE)
    if step <= 0:
        raise MeasureError(f"trim step {step} V is not positive")
    a2, b2 = integrator2_fit(x1, x2, FIT_GROUP)
    return dict(first=first, second=second, step=step, gain=gain, a2=a2, b2=b2)


def write_model(path, offset, step, gain, a2, b2):
    """The sample's figures for the model; what these runs do not measure is ideal."""
    values = dict(vref=REFERENCE_V, a1=gain, a1_slope=0, a1_curve=0, pole1=1, a2=a2, b2=b2, pole2=1,
                  offset=offset, trim_step=step, comp_offset=0, comp_hyst=0, noise=0, flicker=0,
                  clock_hz=1 / CLOCK_S, seed=1)
    Path(path).write_text("".join(f"{name:<12} {value:.9g}\n" for name, value in values.items()))


# ------------------------------------------------------------------------------
# Search, run by ngspice while the transient is paused
# ------------------------------------------------------------------------------
def search():
    folder = Path.cwd()
    found = search_figures(*read_levels(folder / PAUSED_DATA, 4 * SEARCHED_GROUP))
    write_model(folder / MODEL_PARAMS, found["first"], found["step"], found["gain"], found["a2"], found["b2"])
    code, counts = controller.search(folder / MODEL_PARAMS, folder / "controller")
    (folder / SEARCH_RESULT).write_text(f"{code}\n{' '.join(str(count) for count in counts)}\n")

    vdd = float(os.environ["SIGNOFF_VDD"])
    alters = [f"alter vtrim{bit}s dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
    (folder / SEARCH_SCRIPT).write_text("\n".join(["*ng_script"] + alters) + "\n")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in (PAUSED_DATA, DATA, SEARCH_SCRIPT, SEARCH_RESULT, MODEL_PARAMS):
        (folder / name).unlink(missing_ok=True)
    title = f"{FIRST_CODE}, {SECOND_CODE}, the searched code and {FIRST_CODE} again"
    run_deck(folder, DECK_NAME, model_fit.steps_deck(title, DECISIONS, DATA, trim_sources(), control()))

    lines = (folder / SEARCH_RESULT).read_text().split("\n")
    try:
        code, counts = int(lines[0]), [int(count) for count in lines[1].split()]
    except (ValueError, IndexError):
        raise MeasureError(f"cannot read {folder / SEARCH_RESULT}") from None
    x1, x2, codes = read_levels(folder / DATA, CLOCKS)
    found = search_figures(x1, x2, codes)
    trimmed, _ = group_offset(x1, codes, SEARCHED_GROUP, code)
    repeat, _ = group_offset(x1, codes, REPEAT_GROUP, FIRST_CODE)
    first = found["first"]

    print("note: the controller searched on the model carrying this sample's offset, trim step and integrator "
          "gains; its leak, comparator offset and noise are zero there, because these runs do not measure them")
    print("note: one transient reads codes 32 and 0, pauses for the search, then reads the searched code and "
          "code 32 again; the repeat shows that every code ran on the same mismatch draw")
    print(f"offset_untrimmed_mv = {abs(first) * 1e3:.4f}")
    print(f"offset_code32_mv = {first * 1e3:.4f}")
    print(f"offset_code32_repeat_mv = {repeat * 1e3:.4f}")
    print(f"offset_repeat_difference_uv = {(repeat - first) * 1e6:.2f}")
    print(f"trim_step_mv = {found['step'] * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"search_windows = {len(counts)}")
    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"integrator_gain = {found['gain']:.5f}")
    print(f"integrator2_a2 = {found['a2']:.5f}")
    print(f"integrator2_b2 = {found['b2']:.5f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["search"]:
            search()
        else:
            main()
    except (MeasureError, KeyError, OSError) as error:
        # ngspice does not stop on a failed shell command, so the search
        # prints an error line that the log check catches
        prefix = "Error: " if sys.argv[1:] == ["search"] else ""
        sys.exit(f"{prefix}trim: {error}")
