#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py  Joins the extracted fingers of each transistor
# ==============================================================================
"""python3 layout/merge_fingers.py EXTRACTED OUT

Magic writes every finger of a multi-finger transistor as its own device,
which multiplies the simulation's PSP evaluations by the finger count. Fingers
on the same four nets with the same model and length become one device with
their summed width, junction areas and perimeters and ng set to their count.
Every other line, wiring capacitance included, is copied unchanged.
"""

import re
import sys
from pathlib import Path

SCALE  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups, order, others = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MODELS:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params or "m" in params:
            raise ValueError(f"{name} already carries ng or m")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, value(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "params": params, **{p: 0.0 for p in SUMMED}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for parameter in SUMMED:
            group[parameter] += value(params[parameter])

    merged = []
    for key in order:
        model, gate, bulk, (drain, source), _ = key
        group = groups[key]
        extra = " ".join(f"{k}={v}" for k, v in group["params"].items() if k not in SUMMED + ("l",))
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} "
                      f"l={group['params']['l']} ng={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} "
                      f"pd={group['pd']:.6g} ps={group['ps']:.6g} {extra}".rstrip())
    ends = [index for index, line in enumerate(others) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError(f"expected one .ends, found {len(ends)}")
    return others[:ends[0]] + merged + others[ends[0]:], len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED OUT")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source}: no such file")
    try:
        lines, devices = merge(source.read_text().splitlines())
    except (ValueError, KeyError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {devices} transistors written to {target}")


if __name__ == "__main__":
    main()
