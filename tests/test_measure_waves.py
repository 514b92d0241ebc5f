# ==============================================================================
# tests/test_measure_waves.py  Tests for wrdata reading
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waves import crossing_delays, read_wrdata

CASES = Path(__file__).parent / "cases"
RC_STEP = CASES / "rc_step.txt"


def rewrite(tmp_path, edit):
    lines = RC_STEP.read_text().splitlines()
    edit(lines)
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_scale_and_vectors():
    data = read_wrdata(RC_STEP, ["v(out)", "i(vin)"])
    assert set(data) == {"time", "v(out)", "i(vin)"}
    assert len(data["time"]) == 137
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(6e-9)
    assert data["v(out)"][-1] == pytest.approx(0.993235537)
    assert data["i(vin)"][-1] == pytest.approx(-6.76446299e-06)


def test_names_ignore_case():
    data = read_wrdata(RC_STEP, ["V(OUT)"])
    assert np.array_equal(data["V(OUT)"], read_wrdata(RC_STEP, ["v(out)"])["v(out)"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path, ["v(out)"])


def test_header_only(tmp_path):
    path = rewrite(tmp_path, lambda lines: lines.__delitem__(slice(1, None)))
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(path, ["v(out)"])


def test_missing_name():
    with pytest.raises(MeasureError, match="no vector v\\(x1\\)"):
        read_wrdata(RC_STEP, ["v(out)", "v(x1)"])


def test_truncated_row(tmp_path):
    def truncate(lines):
        lines[40] = " ".join(lines[40].split()[:3])
    with pytest.raises(MeasureError, match=":41: 3 fields"):
        read_wrdata(rewrite(tmp_path, truncate), ["v(out)"])


def test_garbled_number(tmp_path):
    def garble(lines):
        lines[20] = lines[20].replace("e-", "x-", 1)
    with pytest.raises(MeasureError, match=":21: not a number"):
        read_wrdata(rewrite(tmp_path, garble), ["v(out)"])


def test_nan(tmp_path):
    def poison(lines):
        fields = lines[30].split()
        fields[2] = "nan"
        lines[30] = " ".join(fields)
    with pytest.raises(MeasureError, match=":31: NaN"):
        read_wrdata(rewrite(tmp_path, poison), ["v(out)"])


def test_scale_not_increasing(tmp_path):
    def swap(lines):
        lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(MeasureError, match=":12: scale time decreases"):
        read_wrdata(rewrite(tmp_path, swap), ["v(out)"])


def test_scale_repeated_is_kept(tmp_path):
    # ngspice prints breakpoint neighbours with equal times
    def repeat(lines):
        lines.insert(12, lines[11])
    waves = read_wrdata(rewrite(tmp_path, repeat), ["v(out)"])
    assert waves["time"][11] == waves["time"][10]
    assert len(waves["time"]) == len(read_wrdata(rewrite(tmp_path, lambda lines: None), ["v(out)"])["time"]) + 1


# ------------------------------------------------------------------------------
# Delays from clock edges
# ------------------------------------------------------------------------------
def toggling_wave(delays, period=100e-9):
    """A 0/1 wave that crosses 0.5 delays[k] after edge k, ramping over 1 ns."""
    time, wave, level = [0.0], [0.0], 0.0
    for k, delay in enumerate(delays):
        middle = k * period + delay
        time += [middle - 0.5e-9, middle + 0.5e-9]
        wave += [level, 1.0 - level]
        level = 1.0 - level
    time.append(len(delays) * period)
    wave.append(level)
    return np.array(time), np.array(wave)


def test_crossing_delays_known():
    delays = [3e-9, 7.5e-9, 4e-9, 12e-9]
    time, wave = toggling_wave(delays)
    found = crossing_delays(time, wave, np.arange(4) * 100e-9, 0.5, 50e-9)
    assert found == pytest.approx(delays, abs=1e-15)


def test_crossing_delays_window_and_edge_order():
    time, wave = toggling_wave([3e-9, 60e-9, 4e-9])
    edges = np.array([200e-9, 0.0, 100e-9])
    found = crossing_delays(time, wave, edges, 0.5, 50e-9)
    assert found == pytest.approx([3e-9, 4e-9], abs=1e-15)


def test_crossing_delays_none():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        crossing_delays(time, np.zeros_like(time), [0.0], 0.5, 50e-9)
    with pytest.raises(MeasureError):
        crossing_delays(time, np.zeros(5), [0.0], 0.5, 50e-9)
