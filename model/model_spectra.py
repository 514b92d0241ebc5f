#!/usr/bin/env python3
# ==============================================================================
# model_spectra.py  SNDR against amplitude of the model
# ==============================================================================
"""python3 model/model_spectra.py PARAMS

Runs the real-number model with the parameter file PARAMS at every amplitude
of the default list, in the folder SIGNOFF_DIR (default the current one), and
writes the spectrum at the peak and the SNDR curve there as PNG plots.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError                                       # noqa: E402
from measure.spectrum import peak, read_bits, sndr_db, spectrum_dbfs   # noqa: E402

MODEL      = ROOT / "model" / "bhiloop_model.sv"
TESTBENCH  = ROOT / "model" / "tb_bitstream.sv"
CLOCK      = ROOT / "model" / "bench_clock.sv"
FS_HZ      = 5.12e6
CLOCKS     = 2**16
SKIP       = 1024
TONE_HZ    = 1015.625
BAND_HZ    = 10e3
WORKERS    = 2
TIMEOUT_S  = 900
AMPLITUDES_DBFS = [-80, -60, -40, -20, -12, -9, -6, -5, -4, -3, -2.5, -2, -1.5, -1, -0.5]


def reference_v(params_path):
    """Return vref from the model's parameter file."""
    params_path = Path(params_path)
    if not params_path.is_file():
        raise MeasureError(f"parameter file {params_path} is missing")
    values = []
    for line in params_path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "vref":
            if len(words) != 2:
                raise MeasureError(f"{params_path}: cannot read '{line}'")
            try:
                values.append(float(words[1]))
            except ValueError:
                raise MeasureError(f"{params_path}: cannot read '{line}'") from None
    if len(values) != 1:
        raise MeasureError(f"{params_path} holds {len(values)} vref lines, expected 1")
    if not values[0] > 0:
        raise MeasureError(f"{params_path}: vref must be positive, got {values[0]}")
    return values[0]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def compile_model(folder, model=MODEL):
    command = ["iverilog", "-g2012", "-o", "spectrum.vvp", str(TESTBENCH), str(CLOCK), str(Path(model).resolve())]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"iverilog failed: {error}") from None
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"iverilog exit {done.returncode}, see {folder / 'iverilog.log'}")


def run_amplitude(folder, params_path, amplitude_dbfs, vref):
    """Simulate one amplitude and return its bits."""
    name = f"{amplitude_dbfs:g}dBFS"
    bits_path = folder / f"bits_{name}.txt"
    bits_path.unlink(missing_ok=True)
    command = ["vvp", "-N", "spectrum.vvp",
               f"+model={Path(params_path).resolve()}",
               "+dc_v=0", f"+amplitude_v={vref * 10**(amplitude_dbfs / 20):.12g}",
               f"+tone_hz={TONE_HZ}", f"+clocks={CLOCKS}", f"+skip={SKIP}",
               f"+out={bits_path.name}"]

    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"vvp at {name} failed: {error}") from None

    log = done.stdout + done.stderr
    (folder / f"vvp_{name}.log").write_text(log)
    if done.returncode != 0 or "ERROR" in log or "FATAL" in log:
        raise MeasureError(f"vvp at {name} exit {done.returncode}, see {folder / f'vvp_{name}.log'}")
    return read_bits(bits_path, CLOCKS)


def sweep(params_path, folder, amplitudes_dbfs=AMPLITUDES_DBFS, model=MODEL):
    """Return [(amplitude_dbfs, sndr_db), ...] and (amplitude, frequencies, dBFS) at the peak."""
    if not amplitudes_dbfs:
        raise MeasureError("no amplitudes")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vref = reference_v(params_path)
    compile_model(folder, model)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda amplitude: run_amplitude(folder, params_path, amplitude, vref),
                             amplitudes_dbfs))

    rows = [(float(amplitude), sndr_db(bits, FS_HZ, TONE_HZ, BAND_HZ))
            for amplitude, bits in zip(amplitudes_dbfs, runs)]
    sndrs = [row[1] for row in rows]
    best, amplitude = peak([row[0] for row in rows], sndrs)
    frequencies, levels = spectrum_dbfs(runs[sndrs.index(best)], FS_HZ)
    return rows, (amplitude, frequencies, levels)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def write_plots(rows, spectrum, spectrum_path, sndr_path):
    # spectrum at the peak, DC bin left out of the log axis
    amplitude, frequencies, levels = spectrum
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(frequencies[1:], levels[1:], linewidth=0.5)
    axis.axvline(BAND_HZ, color="tab:red", linestyle="--", linewidth=1, label="band edge, 10 kHz")
    axis.set_title(f"Model output, {TONE_HZ} Hz at {amplitude:g} dBFS, {CLOCKS} clocks", fontsize=9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Level (dBFS per bin)")
    axis.set_xlim(frequencies[1], FS_HZ / 2)
    axis.set_ylim(-180, 10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, spectrum_path)

    # SNDR against amplitude
    amplitudes, sndrs = np.array(rows).T
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(amplitudes, sndrs, marker="o")
    axis.set_title(f"Model SNDR, {TONE_HZ} Hz tone, 10 kHz band", fontsize=9)
    axis.set_xlabel("Input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, alpha=0.3)
    save(figure, sndr_path)
    plt.close("all")


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def report(rows):
    """SNDR at every amplitude and the peak, as 'name = number'."""
    for amplitude, sndr in rows:
        print(f"sndr_at_{abs(amplitude):g}dbfs_down_db = {sndr:.2f}")
    best, amplitude = peak([row[0] for row in rows], [row[1] for row in rows])
    print(f"sndr_peak_dbfs = {amplitude:g}")
    print(f"sndr_peak_db = {best:.2f}")


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: model_spectra.py PARAMS")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows, spectrum = sweep(sys.argv[1], folder)
    write_plots(rows, spectrum, folder / "model_spectrum.png", folder / "model_sndr.png")

    report(rows)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_spectra: {error}")
