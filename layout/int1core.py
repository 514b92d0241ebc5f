# ==============================================================================
# int1core.py  Layout of the first integrator core
# ==============================================================================

import os
import re
import sys
from collections import defaultdict

KLAYOUT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "int1core.gds")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
         "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
         "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0)}
CUTS = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"), "v4": ("m4", "m5"),
        "tv1": ("m5", "tm1"), "tv2": ("tm1", "tm2")}
CUT_SIZE = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42, "tv2": 0.9}
PAD_SIZE = {"m1": 0.31, "m2": 0.29, "m3": 0.3, "m4": 0.3, "m5": 1.0, "tm1": 2.0, "tm2": 2.0}
STACK = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

STUB = 0.26          # M2 and M4 pin stubs
TRACK = 0.3          # M3 tracks and M4 spines
TRACK_PITCH = 0.6
SPINE_PITCH = 0.6
QUIET_CLEARANCE = 2.0
DEVICE_GAP = 1.0
WELL_GAP = 2.6        # PMOS to resistor, 1 um outside the well
CHANNEL_MARGIN = 0.9

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def read_subckt(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(r"(?ims)^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % name, text)
    ports = body.group(1).split()
    elements = {}
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        elements[words[0][1:]] = {"nets": plain[:-1], "model": plain[-1], **values}
    return ports, elements


def size(value):
    return float(value.rstrip("u"))


def flat_netlist():
    ports, core = read_subckt(os.path.join(ROOT, "cells", "int1core.spice"), "int1core")
    ota_ports, ota = read_subckt(os.path.join(ROOT, "cells", "ota1.spice"), "ota1")
    elements = {}
    for name, element in core.items():
        if element["model"] == "ota1":
            outer = dict(zip(ota_ports, element["nets"]))
            for inner_name, inner in ota.items():
                nets = [outer.get(net, "ota." + net) for net in inner["nets"]]
                elements[inner_name] = {**inner, "nets": nets}
        else:
            elements[name] = element
    return ports, elements


PORTS, ELEMENTS = flat_netlist()

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
index = {key: layout.layer(*value) for key, value in LAYER.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    cell.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, side, height=None):
    x, y = grid(x), grid(y)
    height = height or side
    box(cell, layer, x - side / 2, y - height / 2, x + side / 2, y + height / 2)


def via(cell, cut, x, y, count=1):
    lower, upper = CUTS[cut]
    side, pitch = CUT_SIZE[cut], CUT_SIZE[cut] + 0.25
    span = side + (count - 1) * pitch
    for layer in (lower, upper):
        pad = max(PAD_SIZE[layer], span + 0.1)
        square(cell, layer, x, y, pad)
    for i in range(count):
        for j in range(count):
            square(cell, cut, x - (count - 1) * pitch / 2 + i * pitch, y - (count - 1) * pitch / 2 + j * pitch, side)


def stack(cell, x, y, bottom, top):
    cuts = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1", "tm1": "tv2"}
    for layer in STACK[STACK.index(bottom):STACK.index(top)]:
        via(cell, cuts[layer], x, y)
    # inner pads of Metal2 to Metal4 stand alone, so they are sized for area
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if layer in ("m2", "m3", "m4"):
            square(cell, layer, x, y, 0.5)


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def shapes_of(cell, layer):
    found = set()
    for item in cell.begin_shapes_rec(index[layer]):
        if item.shape().is_box() or item.shape().is_polygon():
            found.add(item.shape().dbox.transformed(item.dtrans()) if item.shape().is_box()
                      else item.shape().dpolygon.transformed(item.dtrans()).bbox())
    return sorted(found, key=lambda b: (b.left, b.bottom))


class Pin:
    def __init__(self, net, x, y, up, kind="m2"):
        self.net, self.x, self.y, self.up, self.kind = net, x, y, up, kind


# ------------------------------------------------------------------------------
# Devices, each in its own cell with its diffusion or body from (0, 0)
# ------------------------------------------------------------------------------
def mos(cell, element, width=None, fingers=None):
    kind = "pmos" if "pmos" in element["model"] else "nmos"
    w = width or size(element["w"])
    ng = fingers or int(element.get("ng", 1))
    device = pcell(kind, {"w": "%gu" % w, "l": element["l"], "ng": ng})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    strips = shapes_of(device, "m1")
    gates = shapes_of(device, "poly")
    active = shapes_of(device, "activ")
    top = max(b.top for b in active)
    bottom = min(b.bottom for b in active)
    drain, gate, source = element["nets"][:3]

    # gate bar
    first, last = strips[0].center().x, gates[-1].center().x
    bar_right = max(gates[-1].right, last + 0.15)
    box(cell, "poly", first - 0.15, top + 0.2, bar_right, top + 0.5)
    for finger in gates:
        if finger.top < top + 0.2:
            box(cell, "poly", finger.left, finger.top - 0.01, finger.right, top + 0.2)
        square(cell, "cont", finger.center().x, top + 0.35, 0.16)
    box(cell, "m1", first - 0.145, top + 0.205, last + 0.15, top + 0.495)
    via(cell, "v1", first, top + 0.35)

    # drains on Metal2
    drains = strips[1::2]
    middle = drains[0].center().y
    for strip in drains:
        via(cell, "v1", strip.center().x, middle)
    box(cell, "m2", drains[0].center().x - 0.145, middle - 0.145, drains[-1].center().x + 0.145, middle + 0.145)

    # sources on a Metal1 bar below
    sources = strips[0::2]
    for strip in sources:
        box(cell, "m1", strip.left, bottom - 0.3, strip.right, strip.bottom + 0.01)
    box(cell, "m1", first - 0.145, bottom - 0.55, sources[-1].center().x + 0.145, bottom - 0.26)
    via(cell, "v1", first, bottom - 0.405)

    pins = [Pin(gate, first, top + 0.35, True), Pin(drain, drains[-1].center().x, middle, True),
            Pin(source, first, bottom - 0.405, False)]
    return max(strips[-1].right + 0.07, gates[-1].right), pins


def resistor(cell, element, up, inward=False):
    body = pcell("rppd", {"w": element["w"], "l": element["l"], "b": int(element.get("b", 0))})
    bounds = body.dbbox().transformed(db.DTrans(1, False, 0, 0))
    place = db.DTrans(1, False, -bounds.left, -bounds.bottom)
    cell.insert(db.DCellInstArray(body.cell_index(), place))
    ends = sorted((b.transformed(place) for b in shapes_of(body, "m1")), key=lambda b: b.left, reverse=inward)
    pins = []
    for end, net in zip(ends, element["nets"][:2]):
        via(cell, "v1", end.center().x, end.center().y)
        pins.append(Pin(net, end.center().x, end.center().y, up))
    return bounds.width(), pins


def capacitor(cell, element):
    """A cap_cmim with both plates brought up to Metal2 above its top edge."""
    w, l = size(element["w"]), size(element["l"])
    plate = pcell("cmim", {"w": element["w"], "l": element["l"]})
    cell.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(0.6, 0.6)))
    left, top = 0.6, 0.6 + l
    top_net, bottom_net = element["nets"][:2]

    # top plate: up through TopMetal2, down a stack clear of the plates
    upper = shapes_of(plate, "tm1")[0].moved(0.6, 0.6)
    drop, via_y, pad_y = upper.left + 1.0, upper.top - 1.0, max(top, upper.top) + 2.7
    square(cell, "tv2", drop, via_y, 0.9)
    box(cell, "tm2", drop - 1.0, via_y - 1.0, drop + 1.0, pad_y + 1.0)
    stack(cell, drop, pad_y, "m2", "tm2")

    # bottom plate: a stack in the Metal5 margin
    tap = left + w - 0.6
    stack(cell, tap, top + 0.2, "m2", "m5")
    pins = [Pin(top_net, drop, pad_y, True), Pin(bottom_net, tap, top + 0.2, True)]
    return w + 1.2, pins


def tap_strip(cell, x1, x2, y, well):
    """A substrate or n-well tie along a row, with its pins at both ends."""
    box(cell, "activ", x1, y - 0.2, x2, y + 0.2)
    box(cell, "m1", x1, y - 0.15, x2, y + 0.15)
    n = int((x2 - x1 - 0.46) / 0.4)
    for i in range(n + 1):
        square(cell, "cont", x1 + 0.15 + 0.08 + i * 0.4, y, 0.16)
    if not well:
        box(cell, "psd", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    net = "avdd" if well else "vss"
    via(cell, "v1", x1 + 0.3, y)
    via(cell, "v1", x2 - 0.3, y)
    return [Pin(net, x1 + 0.3, y, False), Pin(net, x2 - 0.3, y, False)]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def interleave(a, b, count):
    """Unit order of a pair: the right half mirrors the left with a and b
    exchanged, and the left half is chosen for the nearest common centroid."""
    def score(half):
        centre = sum(k if unit == a else 2 * count - 1 - k for k, unit in enumerate(half))
        changes = sum(x != y for x, y in zip(half, half[1:]))
        return abs(centre - count * (2 * count - 1) / 2), -changes

    if count > 12:
        half = [[a, b][k % 2] for k in range(count)]
    else:
        half = min(([[a, b][(code >> k) & 1] for k in range(count)] for code in range(2 ** count)), key=score)
    return half + [b if unit == a else a for unit in reversed(half)]


def units(pair):
    a, b = (ELEMENTS[name] for name in pair)
    count = int(a.get("ng", 1))
    width = round(size(a["w"]) / count, 2)
    return [(name, width, 1, False) for name in interleave(*pair, count)]


def row_items(names, middle):
    """Devices of a row in order, with the middle ones at the centre, their
    first nets on the ends that face each other."""
    items = []
    for name in names:
        if isinstance(name, tuple):
            items += units(name)
        else:
            items.append((name, None, None, False))
    half = len(items) // 2
    return items[:half] + [(name, None, None, True) for name in middle] + items[half:]


class Row:
    def __init__(self, kind, names, up=True, middle=()):
        self.kind, self.names, self.up, self.middle = kind, names, up, middle
        self.cell = layout.create_cell("row%d" % len(ROWS))
        self.pins = []
        ROWS.append(self)

    def draw(self):
        devices = []
        for number, (name, width, fingers, inward) in enumerate(row_items(self.names, self.middle)):
            element = ELEMENTS[name]
            cell = layout.create_cell("%s_%d_%s" % (self.cell.name, number, name))
            if "mos" in element["model"]:
                used, pins = mos(cell, element, width, fingers)
            elif element["model"] == "rppd":
                used, pins = resistor(cell, element, self.up, inward)
            else:
                used, pins = capacitor(cell, element)
            welled = element["model"] == "sg13_lv_pmos"
            devices.append((cell, grid(used), pins, welled))
        gaps = [DEVICE_GAP if left[3] == right[3] else WELL_GAP for left, right in zip(devices, devices[1:])]
        length = sum(used for _, used, _, _ in devices) + sum(gaps)

        # devices right of the centre are mirrored, so twin nets meet twin pins
        x = 0.0
        runs = []
        for (cell, used, pins, welled), gap in zip(devices, gaps + [0.0]):
            mirrored = x + used / 2 > length / 2 + 0.01
            place = db.DTrans(db.DTrans.M90, x + used, 0) if mirrored else db.DTrans(x, 0)
            self.cell.insert(db.DCellInstArray(cell.cell_index(), place))
            for pin in pins:
                pin.x = x + used - pin.x if mirrored else x + pin.x
            self.pins += pins
            if welled and runs and runs[-1][2]:
                runs[-1][1] = x + used
            else:
                runs.append([x, x + used, welled])
            x += used + gap
        self.shift = grid(-length / 2)

        # ties under the row, and in a PMOS row one well for each run of PMOS
        body = self.cell.dbbox()
        if self.kind in ("nmos", "pmos"):
            well = self.kind == "pmos"
            y = body.bottom - 0.6
            spans = [(start, end) for start, end, welled in runs if welled] if well else [(0.0, length)]
            for start, end in spans:
                self.pins += tap_strip(self.cell, start - 1.2, end + 1.2, y, well)
                if well:
                    box(self.cell, "nwell", start - 1.6, y - 0.6, end + 1.6, body.top + 0.5)
        body = self.cell.dbbox()
        self.bottom, self.top = body.bottom, body.top
        for pin in self.pins:
            pin.x += self.shift


ROWS = []

# ------------------------------------------------------------------------------
# Floorplan of the transistors, bottom to top; a-side and n-side on the left
# ------------------------------------------------------------------------------
Row("cap", ["cca", "cs1a", "cr1a", "cs2a", "cr2a", "cr2b", "cs2b", "cr1b", "cs1b", "ccb"])
Row("nmos", ["S1an", "S1cn", "S1en", "S1gn", "S2an", "S2cn", "S2en", "S2gn",
             "S2hn", "S2fn", "S2dn", "S2bn", "S1hn", "S1fn", "S1dn", "S1bn"])
Row("pmos", ["S1ap", "S1cp", "S1ep", "S1gp", "S2ap", "S2cp", "S2ep", "S2gp",
             "S2hp", "S2fp", "S2dp", "S2bp", "S1hp", "S1fp", "S1dp", "S1bp"])
Row("res", ["rza", "rcm1", "rcb", "rcm2", "rzb"], up=False)
Row("nmos", ["M5ca", "Mr3", "Mr5c", "Mr5", "Mr5m", "Mr5mc", "Mcb", "M5cb"])
Row("nmos", ["M5a", ("M3a", "M3b"), "M5b"])
Row("pmos", ["M6a", "Mpd", "Mtail", "Mpr3", "Mr6", "Mpr5", "Mpcb", "M6b"])

# The gate resistors split the input pair at the centre, with their summing-node
# ends inward under the summing-node spines and their gate ends toward the pair.
Row("pmos", ["Minnp", ("M1a", "M1b"), "Minpp"], middle=["rgp", "rgn"])
Row("nmos", ["Minn", "Mcaln", "Mrvn", "Mrsn", "Mrsp", "Mrvp", "Mcalp", "Minp"])

for row in ROWS:
    row.draw()

# ------------------------------------------------------------------------------
# Capacitor array: Cs1 and Ci1 units with a ring of dummies
# ------------------------------------------------------------------------------
# Columns alternate P N N P N P P N, so every group has its centroid at the
# centre, and the left half mirrors the right half with p and n exchanged.
UNIT = ELEMENTS["Ci1p1"]
UNIT_SIDE = size(UNIT["w"])
PITCH = UNIT_SIDE + 2.8
ROW_PITCH = UNIT_SIDE + 4.7
PATTERN = "PNNPNPPN"
COLUMNS, LINES = len(PATTERN) + 2, 7
MIDDLE = LINES // 2
TOP_SLOTS = [1.7, 5.8, 9.9]
BOTTOM_SLOTS = [12.7, 14.3, 15.9]
TM1_WIDTH, TM1_SPACE = 1.9, 1.64


def unit_nets(line, column):
    if line in (0, LINES - 1) or column in (0, COLUMNS - 1):
        return "vss", "vss"
    side = PATTERN[column - 1].lower()
    group = "Cs1" if line == LINES // 2 else "Ci1"
    return tuple(ELEMENTS["%s%s1" % (group, side)]["nets"][:2])


def column_nets(column):
    tops, bottoms = [], []
    for line in range(LINES):
        top, bottom = unit_nets(line, column)
        tops += [top] if top not in tops else []
        bottoms += [bottom] if bottom not in bottoms else []
    return tops, bottoms


def slot(column, offset):
    x = column * PITCH
    return x + (offset if column < COLUMNS // 2 else UNIT_SIDE - offset)


def centre_y(line):
    return line * ROW_PITCH + UNIT_SIDE / 2


array = layout.create_cell("capacitor_array")
array_pins = []
unit_cell = pcell("cmim", {"w": UNIT["w"], "l": UNIT["l"]})
plate = shapes_of(unit_cell, "tm1")[0]
ARRAY_WIDTH = COLUMNS * PITCH - 2.8

# The upper Ci1 rows reach the summing nodes through TopMetal1 buses above the
# array, so no summing-node line crosses the Cs1 row. A vss line closes the
# stack, so both buses have the same neighbours.
SUMMING = [ELEMENTS["Ci1%s1" % side]["nets"][0] for side in "pn"]
bus_y = {}
y = (LINES - 1) * ROW_PITCH + plate.top + TM1_SPACE + TM1_WIDTH / 2
for net in SUMMING + ["vss"]:
    bus_y[net] = grid(y)
    y += TM1_WIDTH + TM1_SPACE
exit_column = {net: 0 if PATTERN[0].lower() == net[-1] else COLUMNS - 1 for net in SUMMING}
bus_x = {net: [slot(exit_column[net], TOP_SLOTS[1])] for net in SUMMING}

# Cs1 bottom plates on a Metal3 rail along the Cs1 row, one a side, which
# leaves through the dummy column on the side of its spine (n-side on the
# left). No left-plate line then passes under a Ci1 unit, and under the array
# the left plates come down outside every summing-node strap.
LEFT_PLATES = [ELEMENTS["Cs1%s1" % side]["nets"][1] for side in "pn"]
RAIL_SLOT = 0.6
rail_y = {LEFT_PLATES[0]: centre_y(MIDDLE) + 3.0, LEFT_PLATES[1]: centre_y(MIDDLE) - 3.0}
rail_column = {LEFT_PLATES[0]: COLUMNS - 1, LEFT_PLATES[1]: 0}
rail_x = {net: [slot(rail_column[net], RAIL_SLOT)] for net in LEFT_PLATES}

for column in range(COLUMNS):
    tops, bottoms = column_nets(column)
    top_x = {net: slot(column, TOP_SLOTS[i]) for i, net in enumerate(tops)}
    bottom_x = {net: slot(column, BOTTOM_SLOTS[i]) for i, net in enumerate(bottoms)}
    for line in range(LINES):
        x, y = column * PITCH, line * ROW_PITCH
        array.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(x, y)))
        top, bottom = unit_nets(line, column)
        square(array, "tv2", top_x[top], centre_y(line), 0.9)
        via(array, "v4", bottom_x[bottom], rail_y.get(bottom, centre_y(line)), count=2)
        if bottom in rail_y:
            via(array, "v3", bottom_x[bottom], rail_y[bottom])
            rail_x[bottom].append(bottom_x[bottom])

    # each line runs up to the highest unit of its net
    highest = {}
    for line in range(LINES):
        for net in unit_nets(line, column):
            highest[net] = centre_y(line) + 1.0
    for net, x in top_x.items():
        if net in SUMMING:
            box(array, "tm2", x - 1.0, -3.5, x + 1.0, centre_y(MIDDLE - 1) + 1.0)
            box(array, "tm2", x - 1.0, centre_y(MIDDLE + 1) - 1.0, x + 1.0, bus_y[net] + 1.0)
            square(array, "tv2", x, bus_y[net], 0.9)
            bus_x[net].append(x)
        else:
            box(array, "tm2", x - 1.0, -3.5, x + 1.0, highest[net])
        stack(array, x, -2.5, "m4", "tm2")
        array_pins.append(Pin(net, x, -2.5, False, "m4"))
    for net, x in bottom_x.items():
        if net in rail_y:
            continue
        box(array, "m4", x - 0.3, -2.5, x + 0.3, highest[net])
        array_pins.append(Pin(net, x, -2.5, False, "m4"))

# buses, their drops over the dummy columns and the vss line beyond them
for net in SUMMING:
    x = bus_x[net][0]
    square(array, "tv2", x, bus_y[net], 0.9)
    box(array, "tm2", x - 1.0, -3.5, x + 1.0, bus_y[net] + 1.0)
    stack(array, x, -2.5, "m4", "tm2")
    array_pins.append(Pin(net, x, -2.5, False, "m4"))
    box(array, "tm1", min(bus_x[net]) - 1.0, bus_y[net] - TM1_WIDTH / 2,
        max(bus_x[net]) + 1.0, bus_y[net] + TM1_WIDTH / 2)
box(array, "tm1", -0.6, bus_y["vss"] - TM1_WIDTH / 2, ARRAY_WIDTH + 0.6, bus_y["vss"] + TM1_WIDTH / 2)
for column in (0, COLUMNS - 1):
    x = slot(column, TOP_SLOTS[0])
    box(array, "tm2", x - 1.0, centre_y(LINES - 1), x + 1.0, bus_y["vss"] + 1.0)
    square(array, "tv2", x, bus_y["vss"], 0.9)

# left-plate rails and their drops
for net in LEFT_PLATES:
    x, y = rail_x[net][0], rail_y[net]
    via(array, "v3", x, y)
    box(array, "m4", x - 0.3, -2.5, x + 0.3, y + 0.3)
    array_pins.append(Pin(net, x, -2.5, False, "m4"))
    box(array, "m3", min(rail_x[net]) - 0.2, y - 0.2, max(rail_x[net]) + 0.2, y + 0.2)

# A vss line on TopMetal1 in every gap between rows stops the fringe of the
# top plates onto the next row's bottom plate and onto the Metal4 lines below.
for line in range(LINES - 1):
    y = grid((line * ROW_PITCH + plate.top + (line + 1) * ROW_PITCH + plate.bottom) / 2)
    box(array, "tm1", -0.6, y - TM1_WIDTH / 2, ARRAY_WIDTH + 0.6, y + TM1_WIDTH / 2)
    for column in range(COLUMNS):
        square(array, "tv2", slot(column, TOP_SLOTS[0]), y, 0.9)
for pin in array_pins:
    pin.x -= ARRAY_WIDTH / 2

# ------------------------------------------------------------------------------
# Channels: each row sends its pins to Metal3 tracks above or below it
# ------------------------------------------------------------------------------
# Half-channels are numbered from the bottom: 2c holds the upward pins of the
# row under channel c, 2c + 1 the downward pins of the row over it, and the
# last one the straps under the capacitor array.
halves = []
for number in range(len(ROWS) + 1):
    halves.append([p for p in ROWS[number - 1].pins if p.up] if number else [])
    halves.append([p for p in ROWS[number].pins if not p.up] if number < len(ROWS) else array_pins)
STRAPS = ["x1n", "x1p", "r1n", "r1p", "vss", "s1n", "s1p", "vss", "l1n", "l1p"]
STRAP_PITCH, STRAP_WIDTH = 1.2, 0.4

# Over the input pair the gates and the summing nodes sit between the output
# pair, and p1sb takes the last lane, where no summing-node stub crosses it.
INPUT_LANES = [("l1n", "l1p"), "ota.o1a", "ota.inp", ("s1n", "s1p"), "ota.inn", "ota.o1b", "p1sb"]
ORDERS = {2 * (len(ROWS) - 1): INPUT_LANES, 2 * len(ROWS) + 1: STRAPS}
SUPPLIES = ("vss", "avdd")

# ------------------------------------------------------------------------------
# Spines: a Metal4 line near the pins of each net that spans half-channels
# ------------------------------------------------------------------------------
# Twin nets (a and b, p and n) get spines mirrored about the centre.
def partner(net):
    if net.startswith("ota.") and net[-1] in "ab":
        other = net[:-1] + {"a": "b", "b": "a"}[net[-1]]
    elif net in PORTS and net[-1] in "pn":
        other = net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    else:
        return None
    return other if other in reach else None


def free(x, low, high, net):
    return all(abs(x - other) >= gap or b < low or a > high or net in owners for other, a, b, gap, owners in taken)


reach = defaultdict(set)
centre = defaultdict(list)
for half, pins in enumerate(halves):
    for pin in pins:
        reach[pin.net].add(half)
        if pin.kind == "m2":
            centre[pin.net].append(pin.x)
taken = [(pin.x, len(halves) - 1, len(halves) - 1, 1.2, ()) for pin in array_pins]

# Spines other than vss and the pair's own keep clear of the summing-node and
# gate stubs, so no l1 or input spine crosses the gate lanes.
PAIR = [ELEMENTS[name]["nets"] for name in ("M1a", "M1b")]
QUIET = SUMMING + [nets[1] for nets in PAIR]
taken += [(pin.x, half, half, QUIET_CLEARANCE, QUIET + [nets[0] for nets in PAIR] + ["vss"])
          for half, pins in enumerate(halves) for pin in pins if pin.net in QUIET]
spines = {}

# vss runs up past the summing-node spines, so it gets a mirrored pair of
# spines that shield both sides alike. The summing nodes start their search
# next to the centre line, so they end up inside the vss pair.
PAIRED = ("vss",)
shadow = {}
for net in sorted(reach, key=lambda n: (-(max(reach[n]) - min(reach[n])), n)):
    if len(reach[net]) < 2 or net in spines:
        continue
    twin = partner(net)
    low, high = min(reach[net]), max(reach[net])
    if twin:
        low, high = min(low, *reach[twin]), max(high, *reach[twin])
    middle = grid(sum(centre[net]) / len(centre[net]))
    if net in SUMMING:
        middle = SPINE_PITCH if middle > 0 else -SPINE_PITCH
    mirrored = twin or net in PAIRED
    for step in range(2000):
        x = middle + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
        if free(x, low, high, net) and (not mirrored or abs(x) >= SPINE_PITCH and free(-x, low, high, twin or net)):
            break
    else:
        sys.exit("int1core.py: no free place for the spine of %s" % net)
    spines[net] = x
    taken.append((x, low, high, SPINE_PITCH, ()))
    if twin:
        spines[twin] = -x
    elif mirrored:
        shadow[net] = -x
    if mirrored:
        taken.append((-x, low, high, SPINE_PITCH, ()))


def spine_places(net):
    return [place for place in (spines.get(net), shadow.get(net)) if place is not None]


def pack(pins, order=None):
    """Track lanes for the nets of one half-channel, nearest the row first.
    Twin nets share a lane where they can, and lone nets fill in after them."""
    nets = defaultdict(list)
    for pin in pins:
        nets[pin.net].append(pin.x)
    spans = {}
    for net, xs in nets.items():
        xs = xs + spine_places(net)
        middle = (min(xs) + max(xs)) / 2
        half = max((max(xs) - min(xs)) / 2 + 0.3, 0.4)
        spans[net] = (middle - half, middle + half)

    def fits(lane, span):
        return all(span[1] + 0.3 < a or span[0] - 0.3 > b for a, b in lane)

    lanes, tracks = [], defaultdict(list)
    if order:
        groups = [[net] if isinstance(net, str) else list(net) for net in order]
        missing = set(nets) - {net for group in groups for net in group}
        if missing:
            sys.exit("int1core.py: no lane given for %s" % ", ".join(sorted(missing)))
        groups = [[net for net in group if net in nets] for group in groups]
        groups = [group for group in groups if group]
    else:
        twins = sorted({tuple(sorted((net, partner(net)))) for net in nets if partner(net) in nets})
        lone = sorted((net for net in nets if partner(net) not in nets), key=lambda n: (n not in SUPPLIES, n))
        groups = [list(pair) for pair in twins if fits([spans[pair[0]]], spans[pair[1]])]
        groups += [[net] for pair in twins if not fits([spans[pair[0]]], spans[pair[1]]) for net in pair]
        groups = [[net] for net in lone if net in SUPPLIES] + groups + [[net] for net in lone if net not in SUPPLIES]
    for group in groups:
        for number, lane in enumerate(lanes):
            if not order and all(fits(lane, spans[net]) for net in group):
                break
        else:
            number = len(lanes)
            lanes.append([])
        for net in group:
            lanes[number].append(spans[net])
            tracks[net].append((number, spans[net]))
    return tracks, len(lanes)


top = layout.create_cell("int1core")
channels = []
y = 0.0
for number in range(len(ROWS) + 1):
    lower_pins, upper_pins = halves[2 * number], halves[2 * number + 1]
    last = number == len(ROWS)
    lower, lower_count = pack(lower_pins, ORDERS.get(2 * number))
    upper, upper_count = pack(upper_pins, ORDERS.get(2 * number + 1))
    upper_pitch = STRAP_PITCH if last else TRACK_PITCH
    height = 2 * CHANNEL_MARGIN + lower_count * TRACK_PITCH + upper_count * upper_pitch + 0.6
    channels.append((y, height, (lower, lower_pins, 1, TRACK_PITCH, TRACK),
                     (upper, upper_pins, -1, upper_pitch, STRAP_WIDTH if last else TRACK)))
    y += height
    if not last:
        row = ROWS[number]
        row.y = grid(y - row.bottom)
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(row.shift, row.y)))
        for pin in row.pins:
            pin.y += row.y
        y = row.y + row.top
array_y = grid(y + 2.5 + 0.6)
top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(-ARRAY_WIDTH / 2, array_y)))
for pin in array_pins:
    pin.y += array_y

# ------------------------------------------------------------------------------
# Tracks, stubs and spines
# ------------------------------------------------------------------------------
track_y = defaultdict(list)
for base, height, *sides in channels:
    for tracks, pins, sign, pitch, width in sides:
        start = base + CHANNEL_MARGIN if sign > 0 else base + height - CHANNEL_MARGIN
        places = defaultdict(list)
        for net, lanes in tracks.items():
            for number, span in lanes:
                ty = grid(start + sign * (number * pitch + width / 2))
                places[net].append(ty)
                box(top, "m3", span[0] + 0.15, ty - width / 2, span[1] - 0.15, ty + width / 2)
                track_y[net].append(ty)
        for pin in pins:
            far = max(places[pin.net], key=lambda ty: abs(ty - pin.y))
            metal, cut = ("m2", "v2") if pin.kind == "m2" else ("m4", "v3")
            box(top, metal, pin.x - STUB / 2, min(pin.y, far), pin.x + STUB / 2, max(pin.y, far))
            for ty in places[pin.net]:
                via(top, cut, pin.x, ty)

for net in spines:
    low, high = min(track_y[net]), max(track_y[net])
    for x in spine_places(net):
        box(top, "m4", x - TRACK / 2, low - 0.3, x + TRACK / 2, high + 0.3)
        for ty in track_y[net]:
            via(top, "v3", x, ty)

# ------------------------------------------------------------------------------
# Port labels, on the spine or else on the track
# ------------------------------------------------------------------------------
for net in PORTS:
    if net in spines:
        place, layer = (spines[net], max(track_y[net])), layout.layer(50, 25)
    else:
        place, layer = (centre[net][0], track_y[net][0]), layout.layer(30, 25)
    top.shapes(layer).insert(db.DText(net, db.DTrans(*place)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
