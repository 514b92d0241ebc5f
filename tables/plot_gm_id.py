#!/usr/bin/env python3
# ==============================================================================
# tables/plot_gm_id.py  gm/ID against current density plot
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
TABLES  = ROOT / "build" / "tables"
PLOT    = ROOT / "doc" / "plots" / "gm_id.png"
LENGTHS = [0.13, 0.5, 2, 5]


def main():
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axis, device in zip(axes, ("nmos", "pmos")):
        path = TABLES / f"{device}_tt.csv"
        if not path.is_file():
            sys.exit(f"plot_gm_id: {path} is missing, run make tables first")
        table = np.genfromtxt(path, delimiter=",", names=True)
        for length in LENGTHS:
            rows = table[np.isclose(table["L_um"], length)]
            axis.semilogx(rows["id_per_w"], rows["gm_id"], label=f"L = {length:g} um")
        axis.set_title(f"sg13_lv_{device}, tt, 27 C, W = 10 L, |VDS| = 0.6 V", fontsize=9)
        axis.set_xlabel("ID/W (A/um)")
        axis.set_xlim(1e-10, 1e-3)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_ylim(0, 35)
    axes[1].legend(fontsize=8)

    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=100)
    print(f"plot_gm_id: wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
