#!/usr/bin/env python3
# ==============================================================================
# controller.py  Trim search of the RTL on the model
# ==============================================================================
"""python3 benches/controller.py PARAMS

Runs trim_search on the real-number model with the parameter file PARAMS and
the inputs shorted, from reset to done, in the folder SIGNOFF_DIR (default
the current one).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError                 # noqa: E402

MODEL      = ROOT / "model" / "bhiloop_model.sv"
CLOCK      = ROOT / "model" / "bench_clock.sv"
RTL        = ROOT / "rtl" / "trim_search.sv"
TESTBENCH  = ROOT / "rtl" / "tb" / "trim_run_tb.sv"
WINDOW     = 16384
TIMEOUT_S  = 600

WINDOW_LINE = re.compile(r"window (\d+) code (\d+) count (\d+)")
CLOCKS_LINE = re.compile(r"search_clocks = (\d+)")
CODE_LINE   = re.compile(r"trim_code = (\d+)")


def run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]} failed: {error}") from None
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasureError(f"{command[0]} exit {done.returncode}, see {folder / log_name}")
    return done.stdout


def search(params_path, folder):
    """Return the code found and the count of ones in each window."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise MeasureError(f"parameter file {params_path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    run(["iverilog", "-g2012", "-o", "trim_run.vvp", str(TESTBENCH), str(CLOCK), str(MODEL), str(RTL)],
        folder, "iverilog_trim_run.log")
    output = run(["vvp", "-N", "trim_run.vvp", f"+model={params_path}"], folder, "trim_run.log")

    # windows in order, then the search length and the code
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if len(lines) < 2 or CLOCKS_LINE.fullmatch(lines[-2]) is None:
        raise MeasureError(f"no search length before the end of {folder / 'trim_run.log'}")
    counts = []
    for line in lines[:-2]:
        match = WINDOW_LINE.fullmatch(line)
        if match is None or int(match.group(1)) != len(counts) + 1 or int(match.group(3)) > WINDOW:
            raise MeasureError(f"cannot read '{line}' in {folder / 'trim_run.log'}")
        counts.append(int(match.group(3)))
    if len(counts) not in (6, 8):
        raise MeasureError(f"{len(counts)} windows in {folder / 'trim_run.log'}, expected 6 or 8")
    match = CODE_LINE.fullmatch(lines[-1])
    if match is None or not 0 <= int(match.group(1)) <= 63:
        raise MeasureError(f"no trim code at the end of {folder / 'trim_run.log'}")
    return int(match.group(1)), counts


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: controller.py PARAMS")
    code, counts = search(sys.argv[1], Path(os.environ.get("SIGNOFF_DIR", ".")))
    for number, count in enumerate(counts, 1):
        print(f"# window {number}  {count} ones of {WINDOW}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"controller: {error}")
