#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each."""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIDES = {"d": ("ad", "pd"), "s": ("as", "ps")}


def value(text):
    """SPICE number with an optional scale suffix, in base units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("not a number: %r" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def is_mos(line):
    fields = line.split()
    return line.startswith("X") and len(fields) >= 6 and fields[5] in MOS


def parse(line):
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for item in fields[6:]:
        key, _, text = item.partition("=")
        params[key] = text
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Lines with each group of parallel fingers (same gate, bulk, model and
    size, drain and source in either order) written as one device with m."""
    groups = OrderedDict()
    out = []
    for line in lines:
        if not is_mos(line):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse(line)
        if "m" in params:
            raise ValueError("finger already multiplied: %s" % line.strip())
        size = tuple((key, text) for key, text in params.items()
                     if key not in ("ad", "pd", "as", "ps"))
        key = (model, gate, bulk, frozenset((drain, source)), size)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "size": size, "count": 0,
                           "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        flipped = drain != group["drain"]
        for side, (area, perimeter) in SIDES.items():
            own = SIDES["s" if side == "d" else "d"] if flipped else SIDES[side]
            group[area] += value(params[own[0]])
            group[perimeter] += value(params[own[1]])

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        count = group["count"]
        size = " ".join("%s=%s" % pair for pair in group["size"])
        multiplier = " m=%d" % count if count > 1 else ""
        text.append("%s %s %s %s %s %s ad=%.9g pd=%.9g as=%.9g ps=%.9g%s %s\n" % (
            group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
            group["model"], group["ad"] / count, group["pd"] / count,
            group["as"] / count, group["ps"] / count, multiplier, size))
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    merged = merge(lines)
    with open(sys.argv[2], "w") as target:
        target.write("* merged fingers, written by layout/merge_fingers.py from %s\n" % sys.argv[1])
        target.writelines(merged)
    devices = sum(1 for line in lines if is_mos(line))
    kept = sum(1 for line in merged if is_mos(line))
    print("merge_fingers: %d MOS fingers into %d devices" % (devices, kept))


if __name__ == "__main__":
    main()
