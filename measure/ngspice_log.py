# ==============================================================================
# measure/ngspice_log.py  Figures and failures in ngspice logs
# ==============================================================================

import re

from measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# .meas prints its own context after the value (targ=, trig=, from=, to=, at=)
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)\s*$")
CANDIDATE = re.compile(r"^([A-Za-z_]\w*)\s*=")

# ngspice's own memory report ends every batch log
IGNORED = re.compile(r"^Stack = \d+ bytes\.\s*$")

FAILURES = (
    re.compile(r"\bError\b|\bERROR\b"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


def figures(text):
    """Return {name: value} for every 'name = number' line of a log.

    ngspice repeats .meas results at the end of a batch run, so a name may
    appear twice with the same value. Two different values are an error.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not CANDIDATE.match(line) or IGNORED.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"line {number}: figure does not parse: {line.strip()}")
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise MeasureError(
                f"line {number}: {name} given twice ({found[name]:g} and {value:g})")
        found[name] = value
    return found


def check_log(text):
    """Raise MeasureError on the first error, timestep failure or abort."""
    for number, line in enumerate(text.splitlines(), 1):
        for failure in FAILURES:
            if failure.search(line):
                raise MeasureError(f"line {number}: {line.strip()}")
