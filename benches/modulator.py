#!/usr/bin/env python3
# ==============================================================================
# modulator.py  Whole modulator at DC inputs, and the model beside it
# ==============================================================================
"""python3 benches/modulator.py [LEVEL]

Runs the whole modulator on transistors at +LEVEL and -LEVEL of the reference
(default 0.4) for 300 clocks each, while the model is fitted at the same
corner from the integrator charge steps and the comparator. The model then
runs on the same inputs, and both bitstreams are decimated alike (sinc3 of
decimation 64, windows wholly after the 40 start-up clocks).
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError                 # noqa: E402
from measure.bitstream import sinc3              # noqa: E402
from measure.spectrum import read_bits           # noqa: E402
from measure.worst import worst                  # noqa: E402
import model_fit                                 # noqa: E402
import modulator_post                            # noqa: E402
from run_bench import simulate                   # noqa: E402

CLOCKS         = modulator_post.CLOCKS
STARTUP_CLOCKS = modulator_post.STARTUP_CLOCKS
DECIMATION     = modulator_post.DECIMATION
TIMEOUT_S      = 600


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def model_mean(params_path, u, folder):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "dc.vvp"
    if not compiled.exists():
        command = ["iverilog", "-g2012", "-o", compiled.name,
                   str(ROOT / "model" / "tb_bitstream.sv"), str(ROOT / "model" / "bench_clock.sv"),
                   str(ROOT / "model" / "bhiloop_model.sv")]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        if done.returncode != 0:
            raise MeasureError(f"iverilog exit {done.returncode}: {done.stderr.strip()}")

    bits_path = folder / f"bits_{u:+g}.txt"
    bits_path.unlink(missing_ok=True)
    command = ["vvp", "-N", compiled.name, f"+model={Path(params_path).resolve()}",
               f"+dc_v={u * model_fit.REFERENCE_V:.9g}", "+amplitude_v=0", "+tone_hz=0", "+skip=0",
               f"+clocks={CLOCKS}", f"+out={bits_path.name}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = done.stdout + done.stderr
    (folder / f"vvp_{u:+g}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise MeasureError(f"model run at {u:+g} failed, see {folder / f'vvp_{u:+g}.log'}")

    outputs, _ = sinc3(read_bits(bits_path, CLOCKS), DECIMATION, first_clock=STARTUP_CLOCKS)
    if outputs.size == 0:
        raise MeasureError("no decimated model outputs")
    return float(outputs.mean())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    level = float(sys.argv[1]) if len(sys.argv) == 2 else 0.4
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    cases = {"pos": level, "neg": -level}

    # transistor runs beside the fit
    def transistor(case):
        simulate("modulator", folder / case, [(".param u    = 0.4", f".param u    = {cases[case]}")])

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(transistor, case) for case in cases]
        parameters, details = model_fit.fit(folder / "fit", noise=False)
        for run in runs:
            run.result()

    figures = modulator_post.report(folder, level)

    params_path = folder / "model.params"
    model_fit.write_parameters(parameters, params_path, corner)
    model_fit.report(parameters, details)

    differences = []
    for case, u in cases.items():
        circuit = figures[u]["mean"]
        model = model_mean(params_path, u, folder / "model")
        differences.append(100 * abs(model - circuit))
        print(f"model_mean_{case} = {model:.6f}")
    agreement, _ = worst(differences, list(cases), "max")
    print(f"dc_agreement_pct = {agreement:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"modulator: {error}")
