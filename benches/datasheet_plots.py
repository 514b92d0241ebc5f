#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Curves of the datasheet from a sign-off run
# ==============================================================================
"""python3 benches/datasheet_plots.py RUN CORNER CONDITION

RUN is the spec folder of a sign-off run (build/signoff/bhiloop/spec). The
model's spectrum and SNDR curve are copied from the model bench at CORNER,
where model_spectra.py drew them, and integrator 1's settling in one phase 2
is drawn from the integrator bench's run at CONDITION (for example
tt_temp_85_vdd_1.08). The plots go to doc/plots.
"""

import shutil
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError                 # noqa: E402
from measure.settling import fit_settling        # noqa: E402
from measure.waves import read_wrdata            # noqa: E402
import integrator_post                           # noqa: E402

PLOTS = ROOT / "doc" / "plots"


def settling_plot(run, condition, path):
    """x1 through the phase 2 of the mid-scale step that the bench fits."""
    waves = read_wrdata(run / "integrator" / condition / "run" / "integrator.txt", ["v(x1p)", "v(x1n)", "v(p2e)"])
    time, clock_s = waves["time"], integrator_post.CLOCK_S
    clock = integrator_post.LEVELS["mid"][1]
    x1 = waves["v(x1p)"] - waves["v(x1n)"]
    p2e = waves["v(p2e)"]
    rise = time[(time > (clock + 0.5) * clock_s) & (p2e > 0.5 * np.max(p2e))]
    if rise.size == 0:
        raise MeasureError("p2e never rises in the plotted clock")
    window = (time > rise[0] + 3e-9) & (time < (clock + 0.97) * clock_s)
    final, amplitude, tau = fit_settling(time[window], x1[window])

    shown = (time > (clock + 0.45) * clock_s) & (time < (clock + 1.0) * clock_s)
    start = rise[0]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(1e9 * (time[shown] - start), 1e3 * x1[shown], linewidth=1, label="x1, transistors")
    fitted = final + amplitude * np.exp(-(time[window] - time[window][0]) / tau)
    axis.plot(1e9 * (time[window] - start), 1e3 * fitted, "--", linewidth=1,
              label=f"exponential fit, tau {1e9 * tau:.2f} ns")
    axis.set_xlabel("Time after p2e rises (ns)")
    axis.set_ylabel("x1, differential (mV)")
    axis.set_title(f"Integrator 1 settling in phase 2, {condition}, core extracted", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        raise MeasureError("usage: datasheet_plots.py RUN CORNER CONDITION")
    run, corner, condition = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in ("model_spectrum.png", "model_sndr.png"):
        source = run / "model" / corner / name
        if not source.is_file():
            raise MeasureError(f"{source} is missing")
        shutil.copyfile(source, PLOTS / name)
    settling_plot(run, condition, PLOTS / "integrator_settling.png")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")
