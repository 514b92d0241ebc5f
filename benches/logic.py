#!/usr/bin/env python3
# ==============================================================================
# logic.py  Trim search logic bench and reset test
# ==============================================================================
"""python3 benches/logic.py

Each case of the logic bench is one vvp run of trim_search_tb.sv on the
model, with its planted offset written into a copy of
tests/cases/logic_loop.params. bench_failures is the sum of the failed
checks that the runs print on their last lines. The reset test prints
reset_value_errors (outputs off their reset values) and
reset_unknown_outputs (output bits unknown) on its last two lines.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError                 # noqa: E402
from controller import run                       # noqa: E402

MODEL      = ROOT / "model" / "bhiloop_model.sv"
CLOCK      = ROOT / "model" / "bench_clock.sv"
RTL        = ROOT / "rtl" / "trim_search.sv"
SEARCH_TB  = ROOT / "rtl" / "tb" / "trim_search_tb.sv"
RESET_TB   = ROOT / "rtl" / "tb" / "trim_reset_tb.sv"
LOOP       = ROOT / "tests" / "cases" / "logic_loop.params"
WORKERS    = 2

# planted offset in V, or in trim steps with "step"
CASES = [
    ("zero",        "0",         "normal"),
    ("p0.1mV",      "0.1e-3",    "normal"),
    ("m0.1mV",      "-0.1e-3",   "normal"),
    ("p0.71mV",     "0.71e-3",   "normal"),
    ("m0.71mV",     "-0.71e-3",  "normal"),
    ("p5.5step",    "5.5step",   "normal"),
    ("m5.5step",    "-5.5step",  "normal"),
    ("p21.5step",   "21.5step",  "normal"),
    ("m21.5step",   "-21.5step", "normal"),
    ("p14.9mV",     "14.9e-3",   "normal"),
    ("m14.9mV",     "-14.9e-3",  "normal"),
    ("m14.70mV",    "-14.70e-3", "last_trial_63"),
    ("p15.2mV",     "15.2e-3",   "normal"),
    ("m15.2mV",     "-15.2e-3",  "normal"),
    ("p20mV",       "20e-3",     "normal"),
    ("m20mV",       "-20e-3",    "normal"),
    ("stuck_high",  "-1.0e-3",   "stuck_high"),
    ("stuck_low",   "1.0e-3",    "stuck_low"),
    ("stuck_all",   "0",         "stuck_high_all"),
    ("ready_drop",  "3.3e-3",    "ready_drop"),
]

FAILURES_LINE = re.compile(r"bench_failures = (\d+)")
VALUES_LINE   = re.compile(r"reset_value_errors = (\d+)")
UNKNOWN_LINE  = re.compile(r"reset_unknown_outputs = (\d+)")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def loop_lines():
    """Return the template's lines and its trim step, checking one offset line."""
    if not LOOP.is_file():
        raise MeasureError(f"{LOOP} is missing")
    lines = LOOP.read_text().splitlines()
    offsets = [line for line in lines if line.split()[:1] == ["offset"]]
    steps = [line.split() for line in lines if line.split()[:1] == ["trim_step"]]
    if len(offsets) != 1 or len(steps) != 1 or len(steps[0]) != 2:
        raise MeasureError(f"{LOOP} must hold one offset and one trim_step line")
    try:
        return lines, float(steps[0][1])
    except ValueError:
        raise MeasureError(f"{LOOP}: cannot read '{' '.join(steps[0])}'") from None


def write_params(folder, name, offset, lines, step):
    value = f"{float(offset[:-4]) * step:.6e}" if offset.endswith("step") else offset
    text = "\n".join(f"offset       {value}" if line.split()[:1] == ["offset"] else line for line in lines)
    path = folder / f"{name}.params"
    path.write_text(text + "\n")
    return path


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def last_figures(output, patterns, where):
    """The figures of the last len(patterns) lines, each matching its pattern in order."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if len(lines) < len(patterns):
        raise MeasureError(f"{where} printed {len(lines)} lines, fewer than its {len(patterns)} figures")
    figures = []
    for line, pattern in zip(lines[len(lines) - len(patterns):], patterns):
        match = pattern.fullmatch(line)
        if match is None:
            raise MeasureError(f"{where} printed '{line}' where '{pattern.pattern}' belongs")
        figures.append(int(match.group(1)))
    return figures


def last_figure(output, pattern, where):
    return last_figures(output, [pattern], where)[0]


def run_case(folder, case, lines, step):
    name, offset, scenario = case
    params = write_params(folder, name, offset, lines, step)
    output = run(["vvp", "-N", "search.vvp", f"+model={params.name}", f"+case={name}",
                  f"+scenario={scenario}"], folder, f"{name}.log")
    shown = [line for line in output.splitlines() if line.startswith(("case ", "check failed"))]
    if sum(line.startswith("case ") for line in shown) != 1:
        raise MeasureError(f"case {name} printed no single case line, see {folder / (name + '.log')}")
    return shown, last_figure(output, FAILURES_LINE, f"case {name}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    lines, step = loop_lines()

    run(["iverilog", "-g2012", "-o", "search.vvp", str(SEARCH_TB), str(CLOCK), str(MODEL), str(RTL)],
        folder, "iverilog_search.log")
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_TB), str(CLOCK), str(RTL)],
        folder, "iverilog_reset.log")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder, case, lines, step), CASES))
    values, unknown = last_figures(run(["vvp", "-N", "reset.vvp"], folder, "reset.log"),
                                   [VALUES_LINE, UNKNOWN_LINE], "the reset test")

    for shown, _ in results:
        for line in shown:
            print(f"# {line}")
    print(f"bench_failures = {sum(failures for _, failures in results)}")
    print(f"reset_value_errors = {values}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"logic: {error}")
