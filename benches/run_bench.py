#!/usr/bin/env python3
# ==============================================================================
# run_bench.py  Runs a clocked bench deck and its measurements
# ==============================================================================
"""python3 benches/run_bench.py modulator|integrator|startup

ngspice now and then stops a clocked run of the whole loop with 'timestep too
small', at the operating point or at a switching edge after tens to hundreds
of clocks, at random (see the failure notes, entry 4). Runs start with a
relative tolerance of 1e-4, which has helped with this kit's MOS models. A
collapsed run is repeated with a 100 Gohm node shunt in place of 10 Gohm
(which let a failed ss_cold operating point converge), then with a 1 ns step
ceiling and a 1 Gohm shunt, and the bench
prints how many repeats it took. Any other error, or three collapsed runs,
fails the bench.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError                 # noqa: E402
from measure.ngspice_log import check_log        # noqa: E402

ATTEMPTS = (("2n", ".option reltol=1e-4"), ("2n", ".option rshunt=1e11"), ("1n", ".option reltol=1e-4 rshunt=1e9"))
COLLAPSE = "Timestep too small"


def deck_text(bench, ceiling, extra, replacements):
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for old, new in replacements:
        if old not in body:
            raise MeasureError(f"{bench}.sp has no line '{old}'")
        body = body.replace(old, new)
    body, count = re.subn(r"(?m)^(tran\s+\S+\s+\S+\s+0\s+)2n\b", rf"\g<1>{ceiling}", body)
    if count != 1:
        raise MeasureError(f"{bench}.sp needs one 'tran ... 0 2n' line, found {count}")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body, count = re.subn(r"(?m)^\.control$", f"{extra}\n.control", body)
    if count != 1:
        raise MeasureError(f"{bench}.sp needs one .control line, found {count}")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_with_repeats(folder, name, text_for):
    """Run the deck that text_for(ceiling, extra) gives in folder; returns the number of repeats."""
    folder.mkdir(parents=True, exist_ok=True)
    for repeat, (ceiling, extra) in enumerate(ATTEMPTS):
        deck = folder / f"{name}.sp"
        deck.write_text(text_for(ceiling, extra))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.{repeat}.log").write_text(log)
        if COLLAPSE in log:
            continue
        if done.returncode != 0:
            raise MeasureError(f"ngspice exit {done.returncode} in {folder}")
        check_log(log)
        return repeat
    raise MeasureError(f"every run of {name} in {folder} stopped with '{COLLAPSE}'")


def simulate(bench, folder, replacements=()):
    return run_with_repeats(folder, bench, lambda ceiling, extra: deck_text(bench, ceiling, extra, replacements))


def main():
    bench = sys.argv[1] if len(sys.argv) == 2 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "modulator":
        import modulator_post
        cases = {"pos": "0.4", "neg": "-0.4"}
        with ThreadPoolExecutor(max_workers=2) as pool:
            repeats = dict(zip(cases, pool.map(
                lambda case: simulate(bench, folder / case, [(".param u    = 0.4", f".param u    = {cases[case]}")]), cases)))
        modulator_post.report(folder)
    elif bench == "integrator":
        import integrator_post
        repeats = {"run": simulate(bench, folder / "run")}
        integrator_post.report(folder)
    elif bench == "startup":
        import startup_post
        repeats = {"run": simulate(bench, folder / "run")}
        startup_post.report(folder)
    else:
        raise MeasureError(f"unknown bench '{bench}'")
    print(f"sim_repeats = {sum(repeats.values())}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"run_bench: {error}")
