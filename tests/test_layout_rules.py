# ==============================================================================
# tests/test_layout_rules.py  Tests for the LU.b and wide-metal checks
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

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
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)


# ------------------------------------------------------------------------------
# Test layouts and runs
# ------------------------------------------------------------------------------
def write_gds(folder, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{top}.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(RULES), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(path, *arguments):
    result = run(path, *arguments)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tie(x, y, layer_extra=()):
    """A 1 x 1 um substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1)),
            (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
            (METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7)),
            *[(layer, (x - 1, y - 1, x + 2, y + 2)) for layer in layer_extra]]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("far_edge, violations", [(19.99, 0), (20.01, 1)])
def test_lub_straight(tmp_path, far_edge, violations):
    path = write_gds(tmp_path, tie(0, 0) + nplus(3, 0, 1 + far_edge, 1))
    values = figures(path)
    assert values["lub_nplus_areas"] == 1
    assert values["lub_ties"] == 1
    assert values["lub_worst_distance_um"] == pytest.approx(far_edge, abs=0.002)
    assert values["lub_violations"] == violations


@pytest.mark.parametrize("offset, violations", [(14.1, 0), (14.2, 1)])
def test_lub_diagonal_is_euclidean(tmp_path, offset, violations):
    corner = 1 + offset
    path = write_gds(tmp_path, tie(0, 0) + nplus(corner - 0.5, corner - 0.5, corner, corner))
    values = figures(path)
    assert values["lub_worst_distance_um"] == pytest.approx(offset * 2 ** 0.5, abs=0.003)
    assert values["lub_violations"] == violations


@pytest.mark.parametrize("inner, violations", [(39.98, 0), (40.02, 1)])
def test_lub_guard_ring(tmp_path, inner, violations):
    outer = inner + 2
    ring = [(ACTIV, (0, 0, outer, 1)), (ACTIV, (0, outer - 1, outer, outer)),
            (ACTIV, (0, 0, 1, outer)), (ACTIV, (outer - 1, 0, outer, outer)),
            (PSD, (-0.1, -0.1, outer + 0.1, 1.1)), (PSD, (-0.1, outer - 1.1, outer + 0.1, outer + 0.1)),
            (PSD, (-0.1, -0.1, 1.1, outer + 0.1)), (PSD, (outer - 1.1, -0.1, outer + 0.1, outer + 0.1)),
            (CONT, (10.42, 0.42, 10.58, 0.58)), (METAL1, (10.3, 0.3, 10.7, 0.7))]
    middle = outer / 2
    values = figures(write_gds(tmp_path, ring + nplus(middle - 1, middle - 1, middle + 1, middle + 1)))
    assert values["lub_ties"] == 1
    assert values["lub_worst_distance_um"] == pytest.approx(inner / 2, abs=0.002)
    assert values["lub_violations"] == violations


def test_lub_counts_every_part_of_a_long_area(tmp_path):
    path = write_gds(tmp_path, tie(0, 0) + nplus(1.5, 0, 30, 1))
    values = figures(path)
    assert values["lub_worst_distance_um"] == pytest.approx(29, abs=0.002)
    assert values["lub_violations"] == 1


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, PSD, NSD_BLOCK])
def test_lub_skips_activ_that_is_no_nplus_in_pwell(tmp_path, cover):
    shapes = tie(0, 0) + nplus(3, 0, 10, 1) + nplus(40, 0, 42, 1) + [(cover, (39, -1, 43, 2))]
    values = figures(write_gds(tmp_path, shapes))
    assert values["lub_nplus_areas"] == 1
    assert values["lub_violations"] == 0


@pytest.mark.parametrize("missing", [CONT, METAL1])
def test_lub_tie_needs_contact_and_metal1(tmp_path, missing):
    near = [shape for shape in tie(30, 0) if shape[0] != missing]
    path = write_gds(tmp_path, tie(0, 0) + near + nplus(27, 0, 29, 1))
    values = figures(path)
    assert values["lub_ties"] == 1
    assert values["lub_violations"] == 1


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    path = write_gds(tmp_path, tie(0, 0) + tie(30, 0, [NWELL]) + nplus(24, 0, 27, 1))
    values = figures(path)
    assert values["lub_ties"] == 1
    assert values["lub_violations"] == 1


@pytest.mark.parametrize("missing, reason", [
    (CONT,   "Cont under Metal1"),
    (METAL1, "Cont under Metal1"),
    (PSD,    "no p+ Activ"),
])
def test_lub_without_tie_fails(tmp_path, missing, reason):
    shapes = [shape for shape in tie(0, 0) if shape[0] != missing] + nplus(3, 0, 5, 1) + [(METAL2, (0, 5, 5, 6))]
    result = run(write_gds(tmp_path, shapes))
    assert result.returncode != 0
    assert reason in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def pair(layer, width, space, length, overlap=None, neighbour=None):
    """A line and a neighbour above it, running side by side over overlap."""
    overlap = length if overlap is None else overlap
    neighbour = width if neighbour is None else neighbour
    return [(layer, (0, 0, length, width)),
            (layer, (length - overlap, width + space, 2 * length - overlap, width + space + neighbour))]


LOWER_METALS = {"metal2": METAL2, "metal3": METAL3, "metal4": METAL4, "metal5": METAL5}
METALS = {"metal1": METAL1} | LOWER_METALS

# name, layer, width, space, length, neighbour width, parallel run, violations
WIDE_CASES = [
    ("metal1_wide",    METAL1,    0.31,  0.21,  5,  0.16, None,  1),
    ("metal1_wide",    METAL1,    0.31,  0.22,  5,  0.16, None,  0),
    ("metal1_wide",    METAL1,    0.30,  0.21,  5,  0.16, None,  0),
    ("metal1_wide",    METAL1,    0.31,  0.21,  5,  0.16, 1.01,  1),
    ("metal1_wide",    METAL1,    0.31,  0.21,  5,  0.16, 1.00,  0),
    ("metal3_wide",    METAL3,    0.40,  0.23,  5,  0.20, 1.01,  1),
    ("metal3_wide",    METAL3,    0.40,  0.23,  5,  0.20, 1.00,  0),
    ("metal2_10um",    METAL2,   10.01,  0.59, 12,  0.20, 10.01, 1),
    ("metal2_10um",    METAL2,   10.01,  0.59, 12,  0.20, 10.00, 0),
    ("topmetal2_wide", TOPMETAL2, 5.01,  4.99, 60,  2.00, None,  1),
    ("topmetal2_wide", TOPMETAL2, 5.01,  5.00, 60,  2.00, None,  0),
    ("topmetal2_wide", TOPMETAL2, 5.00,  4.99, 60,  2.00, None,  0),
    ("topmetal2_wide", TOPMETAL2, 5.01,  4.99, 60,  2.00, 50.01, 1),
    ("topmetal2_wide", TOPMETAL2, 5.01,  4.99, 60,  2.00, 50.00, 0),
]

# Every layer has its own row in the rule table, so each is tried at its limits
for metal, layer in LOWER_METALS.items():
    WIDE_CASES += [
        (f"{metal}_wide", layer, 0.40, 0.23, 5, 0.20, None, 1),
        (f"{metal}_wide", layer, 0.40, 0.24, 5, 0.20, None, 0),
        (f"{metal}_wide", layer, 0.39, 0.23, 5, 0.20, None, 0),
        (f"{metal}_wide", layer, 0.35, 0.21, 5, 0.20, None, 0),
    ]
for metal, layer in METALS.items():
    WIDE_CASES += [
        (f"{metal}_10um", layer, 10.01, 0.59, 12, 0.20, None, 1),
        (f"{metal}_10um", layer, 10.01, 0.60, 12, 0.20, None, 0),
        (f"{metal}_10um", layer, 10.00, 0.59, 12, 0.20, None, 0),
    ]


@pytest.mark.parametrize("name, layer, width, space, length, neighbour, overlap, violations", WIDE_CASES)
def test_wide_space(tmp_path, name, layer, width, space, length, neighbour, overlap, violations):
    values = figures(write_gds(tmp_path, pair(layer, width, space, length, overlap, neighbour)))
    assert values[f"{name}_space_violations"] == violations
    assert values["wide_space_violations"] == violations
    assert values["lub_nplus_areas"] == 0


def test_wide_space_notch(tmp_path):
    arms = [(METAL2, (0, 0, 0.4, 5)), (METAL2, (0.63, 0, 1.03, 5)), (METAL2, (0, 0, 1.03, 0.4))]
    values = figures(write_gds(tmp_path, arms))
    assert values["metal2_wide_space_violations"] == 1


def test_topmetal2_inductor_is_exempt(tmp_path):
    shapes = pair(TOPMETAL2, 5.01, 4.99, 60, neighbour=2.0) + [(IND, (-1, -1, 121, 15))]
    values = figures(write_gds(tmp_path, shapes))
    assert values["topmetal2_wide_space_violations"] == 0


def test_wide_space_ignores_other_layers(tmp_path):
    shapes = pair(TOPMETAL1, 0.40, 0.05, 5) + [(METAL1, (0, 20, 1, 21))]
    values = figures(write_gds(tmp_path, shapes))
    assert values["wide_space_violations"] == 0


def test_wide_space_in_subcell_is_seen(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, leaf = layout.create_cell("top"), layout.create_cell("leaf")
    for layer, box in pair(METAL1, 0.31, 0.21, 5):
        leaf.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(100, 100))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert figures(path, "top")["metal1_wide_space_violations"] == 1


# ------------------------------------------------------------------------------
# Checks that cannot run
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path, pair(METAL1, 0.31, 0.21, 5) + tie(0, 10) + nplus(3, 10, 5, 11))
    path.write_bytes(path.read_bytes()[:200])
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_absent_top_cell(tmp_path):
    result = run(write_gds(tmp_path, pair(METAL1, 0.31, 0.22, 5)), "int1core")
    assert result.returncode != 0
    assert "no cell int1core" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "first second" in result.stderr
    assert figures(path, "second")["wide_space_violations"] == 0


def test_no_metal_fails(tmp_path):
    result = run(write_gds(tmp_path, [(NWELL, (0, 0, 5, 5))]))
    assert result.returncode != 0
    assert "no shapes on Metal1" in result.stderr


@pytest.mark.parametrize("defined, passes", [("top", True), ("other", False)])
def test_netlist_must_define_the_top_cell(tmp_path, defined, passes):
    path = write_gds(tmp_path, pair(METAL1, 0.31, 0.22, 5))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {defined} a b\nR1 a b 1k\n.ends {defined}\n")
    result = run(path, "top", "--netlist", netlist)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "defines no subcircuit top" in result.stderr
        assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    result = run(write_gds(tmp_path, pair(METAL1, 0.31, 0.22, 5)), "top", "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
