# ==============================================================================
# measure/worst.py  Worst case over corners
# ==============================================================================

import math

from measure import MeasureError


def worst(values, labels, sense):
    """Return (value, label) of the worst entry.

    sense is 'max' when the largest value is worst and 'min' when the
    smallest is. The first of equal values wins.
    """
    values = [float(value) for value in values]
    labels = list(labels)
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    if not values:
        raise MeasureError("no values")
    if len(values) != len(labels):
        raise MeasureError(f"{len(values)} values but {len(labels)} labels")
    for value, label in zip(values, labels):
        if math.isnan(value):
            raise MeasureError(f"value for {label} is NaN")

    pick = max if sense == "max" else min
    index = pick(range(len(values)), key=values.__getitem__)
    return values[index], labels[index]
