#!/usr/bin/env python3
# ==============================================================================
# run_flow.py  Place and route of the trim controller, timed per corner
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"

DESIGN       = "trim_search"
PLATFORM     = "ihp-sg13g2"
FLOW_MINUTES = 30
STA_MINUTES  = 5

# Liberty file and capacitance scale of each corner. The kit's extraction
# rules are nominal, so wiring capacitance is taken 12% higher at the slow
# corner and 12% lower at the fast one.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

EXTRACT = """\
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
"""

# The parasitics are read again after the constraints, because a load set
# by them is otherwise timed on the net models reduced before it.
TIMING = """\
read_liberty {lib}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
sta::set_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > {report}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> {report}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {electrical}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    """A flow step, report or figure that cannot be trusted."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def route_violations(text):
    """Violations left by the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the routing log holds no violation count")
    return int(counts[-1])


def worst_slacks(text):
    """Worst setup and hold slack (ns) from report_worst_slack."""
    slacks = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if side in slacks:
            raise FlowError(f"the timing log gives the {side} slack twice")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise FlowError(f"the {side} slack '{value}' is not a number") from None
        if not math.isfinite(slacks[side]):
            raise FlowError(f"the {side} slack is {value}: no constrained path")
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"the timing log holds no {side} slack")
    return slacks["max"], slacks["min"]


def electrical_violations(text):
    """Pins over a slew, capacitance or fanout limit in report_check_types."""
    return len(re.findall(r"\(VIOLATED\)\s*$", text, re.M))


def scale_capacitance(spef, scale):
    """The SPEF with every capacitance multiplied by scale."""
    text, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {scale:g} PF", spef, count=1, flags=re.M)
    if not count or "*D_NET" not in text:
        raise FlowError("the SPEF has no capacitance unit in pF or no routed net")
    return text


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run(command, log, work, minutes, environment=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=60 * minutes)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran over {minutes} minutes; see {log}") from None
    if result.returncode:
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def openroad(script, name, folder, work):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)],
               folder / f"{name}.log", work, STA_MINUTES)


def read(path, what):
    if not path.is_file():
        raise FlowError(f"the {what} {path} is missing")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def place_and_route(work, flow_home):
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "route"],
        work / "flow.log", work, FLOW_MINUTES, environment)
    return work / "results" / PLATFORM / DESIGN / "base" / "5_route.odb"


def extract(odb, platform, folder, work):
    spef = folder / "nominal.spef"
    openroad(EXTRACT.format(odb=odb, rules=platform / "rcx_patterns.rules", spef=spef), "extract", folder, work)
    return read(spef, "parasitics")


def time_corner(corner, odb, nominal, platform, folder, work):
    lib, scale = CORNERS[corner]
    spef = folder / f"{corner}.spef"
    spef.write_text(scale_capacitance(nominal, scale))
    electrical = folder / f"{corner}_electrical.rpt"
    log = openroad(TIMING.format(lib=platform / "lib" / lib, odb=odb, spef=spef, sdc=FLOW / "constraint.sdc",
                                 report=folder / f"{corner}.rpt", electrical=electrical), corner, folder, work)
    over = electrical_violations(read(electrical, "electrical report"))
    if over:
        print(f"note: {over} pins over a slew, capacitance or fanout limit at the {corner} corner; see {electrical}")
    return worst_slacks(log)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    platform = flow_home / "platforms" / PLATFORM
    timing = work / "timing"
    if not (ROOT / "rtl" / f"{DESIGN}.sv").is_file():
        raise FlowError(f"rtl/{DESIGN}.sv is missing")

    # Results of an earlier run are removed, so a step that fails can never
    # leave an old report to be read.
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    timing.mkdir(parents=True)

    odb = place_and_route(work, flow_home)
    read(odb, "routed database")
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.log", "routing log"))

    nominal = extract(odb, platform, timing, work)
    slacks = {corner: time_corner(corner, odb, nominal, platform, timing, work) for corner in CORNERS}

    print(f"note: work folder {work}")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
