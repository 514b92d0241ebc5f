#!/usr/bin/env python3
# ==============================================================================
# tables/sweep.py  Device tables for sizing sg13_lv transistors
# ==============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError              # noqa: E402
from measure.ngspice_log import check_log     # noqa: E402
from measure.waves import read_wrdata         # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
OUT      = ROOT / "build" / "tables"
WORK     = OUT / "work"

CORNERS = {
    "tt":      ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
}

GMID_LENGTHS = [0.13, 0.18, 0.25, 0.5, 1, 2, 5]
VTH_LENGTHS  = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10]
WIDTH_RATIO  = 10

VGS_STOP     = 1.2
VGS_STEP     = 0.01
VDS          = 0.6

VTH_STEP     = 0.002
VDS_LIN      = 0.05
VTH_CURRENT  = 100e-9

SWITCH_GATE  = 1.08
PASS_STOP    = 1.0
PASS_STEP    = 0.01
SWITCHES = [
    ("ron_n_1u_0p13u", [("nmos", 1.0, 0.13)]),
    ("ron_n_1u_0p5u",  [("nmos", 1.0, 0.5)]),
    ("ron_n_1u_1u",    [("nmos", 1.0, 1.0)]),
    ("ron_tg",         [("nmos", 1.0, 0.13), ("pmos", 2.0, 0.13)]),
]


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def prepare_work():
    WORK.mkdir(parents=True, exist_ok=True)
    osdi = sorted((NGSPICE / "osdi").glob("*.osdi"))
    if not osdi:
        sys.exit(f"sweep: no OSDI models under {NGSPICE / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (WORK / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(title, corner):
    library, temperature = CORNERS[corner]
    return [
        title,
        f".lib {NGSPICE / 'models' / 'cornerMOSlv.lib'} {library}",
        f".temp {temperature}",
    ]


def vector(index, device, parameter):
    return f"@n.xm{index}.nsg13_lv_{device}[{parameter}]"


def run(name, lines, vectors, sweep):
    """Write and run one deck, returning the wrdata columns."""
    data_file = f"{name}.txt"
    lines = lines + [
        ".control",
        "save " + " ".join(vectors),
        sweep,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    (WORK / f"{name}.sp").write_text("\n".join(lines) + "\n")
    (WORK / data_file).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=WORK,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    try:
        check_log(log)
        return read_wrdata(WORK / data_file, vectors)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def write_csv(name, columns, table):
    table = np.asarray(table, dtype=float)
    np.savetxt(OUT / name, table, delimiter=",", header=",".join(columns),
               comments="", fmt="%.6g")


# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

def gm_id_table(device, corner):
    sign, gate = (1, "g") if device == "nmos" else (-1, "gp")
    lines = header(f"gm/ID sweep {device} {corner}", corner)

    # The PMOS gate follows -vg through a unity VCVS, so both devices share
    # one rising sweep scale with source and bulk at ground.
    lines += ["vg g 0 0", "egp gp 0 g 0 -1", f"vd d 0 {sign * VDS}"]
    parameters = ["ids", "gds", "cgg", "cgsol", "cgdol"]
    vectors = []
    for index, length in enumerate(GMID_LENGTHS, 1):
        width = WIDTH_RATIO * length
        lines.append(f"xm{index} d {gate} 0 0 sg13_lv_{device} w={width:g}u l={length:g}u ng=1")
        vectors += [vector(index, device, parameter) for parameter in parameters]

    data = run(f"gmid_{device}_{corner}", lines, vectors,
               f"dc vg 0 {VGS_STOP} {VGS_STEP}")
    vgs = data["v-sweep"]

    rows = []
    for index, length in enumerate(GMID_LENGTHS, 1):
        width = WIDTH_RATIO * length
        value = {parameter: data[vector(index, device, parameter)] for parameter in parameters}
        ids = np.abs(value["ids"])
        gds = np.abs(value["gds"])

        # overlap charge is outside cgg in PSP, so it is added back for ft
        cgg = value["cgg"] + value["cgsol"] + value["cgdol"]
        if np.any(ids <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise MeasureError(f"{device} {corner} L={length:g}u: zero current, gds or cgg")

        # The operating-point gm carries gate and drain leakage terms that
        # swamp it below about 1 pA/um at -40 C, so gm is taken from the
        # channel current instead.
        gm = ids * np.gradient(np.log(ids), vgs, edge_order=2)

        rows.append(np.column_stack([
            np.full_like(vgs, length), vgs, ids / width, gm / ids,
            gm / (2 * np.pi * cgg), gm / gds]))

    table = np.vstack(rows)
    name = f"{device}_{corner}.csv"
    write_csv(name, ["L_um", "vgs", "id_per_w", "gm_id", "ft_hz", "gm_gds"], table)

    short = table[table[:, 0] == GMID_LENGTHS[0]]
    long = table[table[:, 0] == GMID_LENGTHS[-1]]
    return (f"{name}: {len(GMID_LENGTHS)} L x {len(vgs)} VGS, W = {WIDTH_RATIO} x L, "
            f"peak gm/ID {short[:, 3].max():.1f} (L=0.13u) {long[:, 3].max():.1f} (L=5u), "
            f"peak ft {short[:, 4].max() / 1e9:.0f} GHz (L=0.13u)")


# ------------------------------------------------------------------------------
# Threshold against length
# ------------------------------------------------------------------------------

def extrapolated(vgs, current, vds):
    """Linear extrapolation from the point of maximum gm."""
    gm = np.gradient(current, vgs, edge_order=2)
    peak = int(np.argmax(gm))
    if peak in (0, len(vgs) - 1):
        return np.nan
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def crossing(vgs, current, target):
    """Gate voltage where the current first reaches target, log interpolated."""
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return np.nan
    high = above[0]
    low = high - 1
    fraction = (np.log(target) - np.log(current[low])) / (
        np.log(current[high]) - np.log(current[low]))
    return vgs[low] + fraction * (vgs[high] - vgs[low])


def vth_table(corner):
    lines = header(f"threshold sweep {corner}", corner)
    lines += ["vg g 0 0", "egp gp 0 g 0 -1",
              f"vdnl dnl 0 {VDS_LIN}", f"vdns dns 0 {VDS}",
              f"vdpl dpl 0 {-VDS_LIN}", f"vdps dps 0 {-VDS}"]

    instances = []
    for length in VTH_LENGTHS:
        for device, gate in (("nmos", "g"), ("pmos", "gp")):
            for region in ("l", "s"):
                index = len(instances) + 1
                drain = f"d{device[0]}{region}"
                lines.append(f"xm{index} {drain} {gate} 0 0 sg13_lv_{device} "
                             f"w={WIDTH_RATIO * length:g}u l={length:g}u ng=1")
                instances.append((index, device, region, length))

    vectors = [vector(index, device, "ids") for index, device, _, _ in instances]
    data = run(f"vth_{corner}", lines, vectors, f"dc vg 0 {VGS_STOP} {VTH_STEP}")
    vgs = data["v-sweep"]

    # maximum gm at 50 mV, constant current 100 nA x W/L at 0.6 V
    threshold = {}
    for index, device, region, length in instances:
        current = np.abs(data[vector(index, device, "ids")])
        if region == "l":
            value = extrapolated(vgs, current, VDS_LIN)
        else:
            value = crossing(vgs, current, VTH_CURRENT * WIDTH_RATIO)
        if not np.isfinite(value):
            raise MeasureError(f"vth {corner} {device} L={length:g}u: no threshold found")
        threshold[device, region, length] = value

    columns = ["L_um", "nmos_vth_maxgm", "nmos_vth_cc_sat", "pmos_vth_maxgm", "pmos_vth_cc_sat"]
    table = [[length] + [threshold[device, region, length]
                         for device in ("nmos", "pmos") for region in ("l", "s")]
             for length in VTH_LENGTHS]
    name = f"vth_length_{corner}.csv"
    write_csv(name, columns, table)

    first, last = VTH_LENGTHS[0], VTH_LENGTHS[-1]
    return (f"{name}: {len(VTH_LENGTHS)} L, max-gm at 50 mV "
            f"nmos {threshold['nmos', 'l', first]:.3f} V (0.13u) "
            f"{threshold['nmos', 'l', last]:.3f} V (10u), "
            f"pmos {threshold['pmos', 'l', first]:.3f} V (0.13u) "
            f"{threshold['pmos', 'l', last]:.3f} V (10u)")


# ------------------------------------------------------------------------------
# Switch on-resistance
# ------------------------------------------------------------------------------

def switch_table():
    corner = "ss_cold"
    lines = header(f"switch on-resistance {corner}", corner)
    lines += ["vp a 0 0", f"vgn gn 0 {SWITCH_GATE}", f"vbp bp 0 {SWITCH_GATE}"]

    # both terminals sit at the passed voltage, so gds is the channel conductance
    members = {}
    index = 0
    for column, devices in SWITCHES:
        members[column] = []
        for device, width, length in devices:
            index += 1
            gate, bulk = ("gn", "0") if device == "nmos" else ("0", "bp")
            lines.append(f"xm{index} a {gate} a {bulk} sg13_lv_{device} "
                         f"w={width:g}u l={length:g}u ng=1")
            members[column].append(vector(index, device, "gds"))

    vectors = [name for names in members.values() for name in names]
    data = run(f"switch_{corner}", lines, vectors, f"dc vp 0 {PASS_STOP} {PASS_STEP}")
    passed = data["v-sweep"]

    table = [passed]
    for column, _ in SWITCHES:
        conductance = sum(np.abs(data[name]) for name in members[column])
        if np.any(conductance <= 0):
            raise MeasureError(f"switch {column}: zero conductance")
        table.append(1.0 / conductance)
    table = np.column_stack(table)

    name = f"switch_ron_{corner}.csv"
    write_csv(name, ["v_pass"] + [column for column, _ in SWITCHES], table)

    at = {voltage: int(np.argmin(np.abs(passed - voltage))) for voltage in (0.0, 0.3)}
    return (f"{name}: {len(passed)} points 0 to {PASS_STOP:g} V, gate {SWITCH_GATE} V, "
            f"nmos 1u/0.13u {table[at[0.0], 1] / 1e3:.2f}k (0 V) "
            f"{table[at[0.3], 1] / 1e3:.2f}k (0.3 V), "
            f"tg max {table[:, 4].max() / 1e3:.2f}k")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    started = time.monotonic()
    prepare_work()
    try:
        summaries = [gm_id_table(device, corner)
                     for corner in CORNERS for device in ("nmos", "pmos")]
        summaries += [vth_table(corner) for corner in CORNERS]
        summaries.append(switch_table())
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    for line in summaries:
        print(line)
    print(f"sweep: {len(summaries)} tables in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
