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
