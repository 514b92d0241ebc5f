#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Model fit and long spectra at one corner
# ==============================================================================
"""Fits the real-number model at the corner that signoff sets, then runs a
1 kHz tone (1015.625 Hz, coherent) for 2^16 clocks at each amplitude of the
sweep and prints the peak SNDR in the 10 kHz band."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
from measure import MeasureError                 # noqa: E402
import model_fit                                 # noqa: E402
import model_spectra                             # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # fit
    parameters, details = model_fit.fit(folder / "fit")
    params_path = folder / "model.params"
    model_fit.write_parameters(parameters, params_path, corner)
    model_fit.report(parameters, details)

    # long spectra
    rows, spectrum = model_spectra.sweep(params_path, folder / "spectra")
    model_spectra.write_plots(rows, spectrum, folder / "model_spectrum.png", folder / "model_sndr.png")
    model_spectra.report(rows)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"model: {error}")
