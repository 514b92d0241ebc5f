# ==============================================================================
# measure/waves.py  Read ngspice wrdata files
# ==============================================================================

from pathlib import Path

import numpy as np

from measure import MeasureError


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested names, plus the scale
    under its own header name (time, frequency, v-sweep). Names are matched
    without regard to case because ngspice folds vector names to lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1]
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data")

    # columns
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), index)
    wanted = {header[0]: 0}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no vector {name} (header: {' '.join(header)})")
        wanted[name] = columns[name.lower()]

    # rows
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {field}") from None
        raise

    bad = ~np.isfinite(table)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise MeasureError(f"{path}:{rows[row][0]}: NaN or infinite value")

    # ngspice can write two points closer than its 11 printed digits at a
    # breakpoint, so a repeated scale value is kept; a step back is not.
    scale = table[:, 0]
    if len(scale) > 1 and np.any(np.diff(scale) < 0):
        row = int(np.argmax(np.diff(scale) < 0)) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: scale {header[0]} decreases")

    return {name: table[:, index].copy() for name, index in wanted.items()}


def crossing_delays(time, wave, edges, threshold, window):
    """Delay from the latest edge before it to every crossing of threshold.

    A crossing more than window after its edge, or before the first edge, is
    left out. Raises when no crossing is left.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2 or edges.size == 0:
        raise MeasureError("time and wave must be 1-D arrays of equal length, at least 2, with edges")

    # crossings by linear interpolation between the samples that straddle them
    above = wave > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])

    slot = np.searchsorted(edges, crossings, side="right") - 1
    valid = slot >= 0
    delays = crossings[valid] - edges[slot[valid]]
    delays = delays[delays <= window]
    if delays.size == 0:
        raise MeasureError(f"no crossing of {threshold:.4g} within {window:.4g} s after an edge")
    return delays
