#!/usr/bin/env python3
# ==============================================================================
# layout/rules.py  Substrate-tie distance and wide-metal spacing checks
# ==============================================================================

import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ------------------------------------------------------------------------------
# Rules, SG13G2 Layout Rules sections 5.16, 5.17, 5.25 and 7.2 (um)
# ------------------------------------------------------------------------------
TIE_DISTANCE = 20.0

# name, layer, line wider than, parallel run above, least space
WIDE_RULES = [
    ("metal1_wide",    METAL1,    0.30,  1.0, 0.22),
    ("metal1_10um",    METAL1,   10.0,  10.0, 0.60),
    ("metal2_wide",    METAL2,    0.39,  1.0, 0.24),
    ("metal2_10um",    METAL2,   10.0,  10.0, 0.60),
    ("metal3_wide",    METAL3,    0.39,  1.0, 0.24),
    ("metal3_10um",    METAL3,   10.0,  10.0, 0.60),
    ("metal4_wide",    METAL4,    0.39,  1.0, 0.24),
    ("metal4_10um",    METAL4,   10.0,  10.0, 0.60),
    ("metal5_wide",    METAL5,    0.39,  1.0, 0.24),
    ("metal5_10um",    METAL5,   10.0,  10.0, 0.60),
    ("topmetal2_wide", TOPMETAL2, 5.0,  50.0, 5.00),
]

# The reach of a tie is a polygon inscribed in the circle, so a distance can
# read up to 2 nm long at 20 um.
DISK_SIDES = 256
SHOWN      = 10


class RuleError(Exception):
    """A check that cannot run."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
class Flat:
    """The top cell of a GDS file, read flat layer by layer."""

    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: cannot read: {error}") from None

        if top_name is not None:
            if not self.layout.has_cell(top_name):
                raise RuleError(f"{path}: no cell {top_name}")
            self.cell = self.layout.cell(top_name)
            return
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise RuleError(f"{path}: give the top cell, the file has top cells: {names}")
        self.cell = tops[0]

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def microns(self, value):
        return value * self.layout.dbu

    def places(self, region):
        centers = [polygon.bbox().center() for polygon in region.each()][:SHOWN]
        return " ".join(f"({self.microns(point.x):.3f}, {self.microns(point.y):.3f})" for point in centers)


# ------------------------------------------------------------------------------
# LU.b substrate-tie distance
# ------------------------------------------------------------------------------
def reach(ties, radius):
    step = 2 * math.pi / DISK_SIDES
    disk = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_SIDES)])
    return ties.minkowski_sum(disk).merged()


def worst_distance(nplus, ties):
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(top):
    activ = top.region(ACTIV)
    psd = top.region(PSD)
    pwell_outside = top.region(NWELL) + top.region(PWELL_BLOCK)

    # N+ Activ is Activ without pSD or nSD:block, and only the part in PWell counts
    nplus = activ - psd - top.region(NSD_BLOCK) - pwell_outside
    pplus = (activ & psd) - pwell_outside

    # Substrate ties
    tie_contacts = top.region(CONT) & top.region(METAL1) & pplus
    ties = pplus.overlapping(tie_contacts)

    figures = {"lub_nplus_areas": nplus.count(), "lub_ties": ties.count()}
    if nplus.is_empty():
        print("note: no N+ Activ in PWell, LU.b has nothing to judge", file=sys.stderr)
        figures["lub_violations"] = 0
        return figures
    if pplus.is_empty():
        raise RuleError("N+ Activ in PWell but no p+ Activ outside NWell, so no substrate tie")
    if ties.is_empty():
        raise RuleError("N+ Activ in PWell but no p+ Activ outside NWell has a Cont under Metal1")

    far = nplus - reach(ties, top.dbu(TIE_DISTANCE))
    violations = nplus.overlapping(far)
    if not far.is_empty():
        print(f"LU.b: N+ Activ farther than {TIE_DISTANCE} um from a tie at {top.places(far)}",
              file=sys.stderr)
    figures["lub_worst_distance_um"] = round(top.microns(worst_distance(nplus, ties)), 3)
    figures["lub_violations"] = violations.count()
    return figures


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def wide_space(top, layer, width, run, space):
    metal = top.region(layer)

    # TM2.bR exempts inductors
    if layer == TOPMETAL2:
        metal -= top.region(IND)

    # Opening by half the width keeps only parts strictly wider than the width
    half = top.dbu(width / 2)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because a wide part's own outline sits on the metal's
    # outline and would hide every neighbour.
    pairs = wide.separation_check(metal, top.dbu(space), False, db.Metrics.Euclidian, None,
                                  top.dbu(run) + 1, None, False)
    return wide.count(), pairs.polygons().merged()


def wide_spacing(top):
    figures = {}
    for name, layer, width, run, space in WIDE_RULES:
        lines, markers = wide_space(top, layer, width, run, space)
        figures[f"{name}_lines"] = lines
        figures[f"{name}_space_violations"] = markers.count()
        if not markers.is_empty():
            print(f"{name}: space under {space} um at {top.places(markers)}", file=sys.stderr)
    figures["wide_space_violations"] = sum(value for key, value in figures.items() if key.endswith("_violations"))
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def netlist_cells(path):
    """Names of the subcircuits that a SPICE netlist defines."""
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such netlist")
    words = (line.split() for line in Path(path).read_text().splitlines())
    return {line[1].lower() for line in words if len(line) > 1 and line[0].lower() == ".subckt"}


def main(arguments):
    netlist = None
    if len(arguments) >= 2 and arguments[-2] == "--netlist":
        netlist, arguments = arguments[-1], arguments[:-2]
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL] [--netlist SPICE]", file=sys.stderr)
        return 2
    try:
        top = Flat(*arguments)
        if netlist is not None and top.cell.name.lower() not in netlist_cells(netlist):
            raise RuleError(f"{netlist} defines no subcircuit {top.cell.name}, so the GDS is not of this circuit")
        metals = {layer for _, layer, *_ in WIDE_RULES}
        if all(top.region(layer).is_empty() for layer in metals):
            raise RuleError(f"cell {top.cell.name} has no shapes on Metal1 to Metal5 or TopMetal2")
        figures = latchup(top) | wide_spacing(top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
