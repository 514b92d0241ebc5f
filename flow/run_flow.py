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
report_parasitic_annotation -report_unannotated > {annotation}
sta::set_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > {report}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> {report}
report_check_types -max_slew -max_capacitance -max_fanout > {limits}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {electrical}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Cell outputs that reach no load, such as the clock tree's balancing loads,
# have no net to annotate.
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{![$iterm isOutputSignal]}} continue
    set net [$iterm getNet]
    set loads 0
    if {{$net ne "NULL"}} {{
      foreach other [$net getITerms] {{ if {{[$other isInputSignal]}} {{ incr loads }} }}
      foreach port [$net getBTerms] {{ if {{[$port getIoType] eq "OUTPUT"}} {{ incr loads }} }}
    }}
    if {{!$loads}} {{ puts "unloaded_driver [$inst getName]/[[$iterm getMTerm] getName]" }}
  }}
}}
"""

# Limits of report_check_types by their section names, and their figures.
# OpenSTA's own count of fanout violations (sta::max_fanout_violation_count)
# stopped with a segmentation fault on this design, so all three are counted
# from the report.
ELECTRICAL = {"slew": "slew_violations", "capacitance": "cap_violations", "fanout": "fanout_violations"}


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


def limit_sections(text, where):
    """Rows (pin, MET or VIOLATED) of each limit section of report_check_types."""
    sections, kind = {}, None
    for line in text.splitlines():
        line = line.strip()
        header = re.fullmatch(r"max (slew|capacitance|fanout)", line)
        row = re.fullmatch(r"(\S+)\s+(?:-?[\d.]+\s+){3}\((MET|VIOLATED)\)", line)
        if header:
            kind = header.group(1)
            if kind in sections:
                raise FlowError(f"the {where} gives the max {kind} section twice")
            sections[kind] = []
        elif row and kind:
            sections[kind].append(row.groups())
        elif line and not (kind and (line.startswith("Pin ") or set(line) == {"-"})):
            raise FlowError(f"the {where} holds the line '{line}', which is not read")
    return sections


def electrical_counts(limits, violators):
    """Pins over the slew, capacitance and fanout limits, by limit.

    limits is report_check_types without -violators, which gives the worst pin
    of every limit checked, and violators the same with -violators, which lists
    every pin over a limit and leaves out a limit that none passes.
    """
    worst = limit_sections(limits, "limit report")
    over = limit_sections(violators, "electrical report")
    counts = {}
    for kind in ELECTRICAL:
        if len(worst.get(kind, [])) != 1:
            raise FlowError(f"the limit report gives no single worst pin for max {kind}")
        rows = over.get(kind, [])
        if kind in over and not rows:
            raise FlowError(f"the electrical report has a max {kind} section without pins")
        if any(status != "VIOLATED" for _, status in rows):
            raise FlowError(f"the electrical report lists a pin within max {kind} among its violators")
        if (worst[kind][0][1] == "VIOLATED") != bool(rows):
            raise FlowError(f"the limit and electrical reports disagree on max {kind}")
        counts[kind] = len(rows)
    return counts


def unannotated_drivers(text):
    """Driver pins whose nets lack parasitics, whole or in part, from report_parasitic_annotation."""
    drivers, expected = [], 0
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the annotation report gives the {kind} drivers {len(found)} times, not once")
        expected += int(found[0])
    for line in text.splitlines():
        if line.strip() and not line.startswith("Found "):
            if not re.fullmatch(r" \S+\s*", line):
                raise FlowError(f"the annotation report holds the line '{line.strip()}', which is not read")
            drivers.append(line.strip())
    if len(drivers) != expected:
        raise FlowError(f"the annotation report counts {expected} drivers but lists {len(drivers)}")
    return drivers


def pin_name(name):
    """A pin's name without OpenSTA's escapes of bus brackets, as the database spells it."""
    return re.sub(r"\\([\[\]])", r"\1", name)


def unloaded_drivers(text):
    """Cell outputs that reach no load, as the timing script lists them."""
    return {pin_name(name) for name in re.findall(r"^unloaded_driver (\S+)\s*$", text, re.M)}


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
    limits = folder / f"{corner}_limits.rpt"
    electrical = folder / f"{corner}_electrical.rpt"
    annotation = folder / f"{corner}_annotation.rpt"
    log = openroad(TIMING.format(lib=platform / "lib" / lib, odb=odb, spef=spef, sdc=FLOW / "constraint.sdc",
                                 report=folder / f"{corner}.rpt", limits=limits, electrical=electrical,
                                 annotation=annotation),
                   corner, folder, work)

    # A loaded net without parasitics is timed as a wire of no load, so the
    # corner cannot be trusted.
    drivers = {pin_name(name) for name in unannotated_drivers(read(annotation, "annotation report"))}
    missing = sorted(drivers - unloaded_drivers(log))
    if missing:
        raise FlowError(f"{len(missing)} loaded nets at the {corner} corner have no parasitics, "
                        f"driven by {', '.join(missing[:5])}; see {annotation}")

    counts = electrical_counts(read(limits, "limit report"), read(electrical, "electrical report"))
    return worst_slacks(log), counts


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
    results = {corner: time_corner(corner, odb, nominal, platform, timing, work) for corner in CORNERS}

    print(f"note: work folder {work}")
    for corner, (_, counts) in results.items():
        print(f"note: {corner} corner, " + ", ".join(f"{counts[kind]} over max {kind}" for kind in ELECTRICAL))
    print(f"route_violations = {violations}")
    for corner, ((setup, hold), _) in results.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    for kind, figure in ELECTRICAL.items():
        print(f"{figure} = {max(counts[kind] for _, counts in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
