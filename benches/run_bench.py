#!/usr/bin/env python3
# ==============================================================================
# run_bench.py  Runs a clocked bench deck and its measurements
# ==============================================================================
"""python3 benches/run_bench.py integrator|startup

Each deck carries its own option set. A run that ngspice stops, with
'timestep too small' or any other error, fails the bench.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError                 # noqa: E402
from measure.ngspice_log import check_log        # noqa: E402


def deck_text(bench, replacements):
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for old, new in replacements:
        if old not in body:
            raise MeasureError(f"{bench}.sp has no line '{old}'")
        body = body.replace(old, new)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, text):
    """Run one deck in its own folder; any ngspice failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exit {done.returncode} in {folder}")


def simulate(bench, folder, replacements=()):
    run_deck(folder, bench, deck_text(bench, replacements))


def main():
    bench = sys.argv[1] if len(sys.argv) == 2 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "integrator":
        import integrator_post
        simulate(bench, folder / "run")
        integrator_post.report(folder)
    elif bench == "startup":
        import startup_post
        simulate(bench, folder / "run")
        startup_post.report(folder)
    else:
        raise MeasureError(f"unknown bench '{bench}'")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"run_bench: {error}")
