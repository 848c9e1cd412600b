#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def parameters(fields):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise MergeError(f"unparsed parameter {field!r}")
        values[name.lower()] = value
    return values


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise MergeError(f"parameter value {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def merge(text):
    """Netlist text with every set of parallel MOS fingers as one device.

    Fingers are parallel when model, gate, bulk, length and finger width
    agree and they join the same two nets. A finger drawn with drain and
    source the other way round has its drain and source areas swapped.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in an extracted netlist")
    groups = OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        model_at = next((index for index, field in enumerate(fields) if MOS.match(field)), None)
        if not fields or not fields[0].upper().startswith("X") or model_at is None:
            kept.append(line)
            continue
        if model_at != 5:
            raise MergeError(f"a MOS line without four terminals: {line!r}")
        drain, gate, source, bulk = fields[1:5]
        values = parameters(fields[6:])
        missing = [name for name in (*SUMMED, "l") if name not in values]
        if missing:
            raise MergeError(f"{fields[0]} has no {missing[0]}")
        if "nf" in values and number(values["nf"]) != 1 or "m" in values or "mult" in values:
            raise MergeError(f"{fields[0]} is already a multi-finger or multiplied device")
        key = (fields[5], gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        group = groups.get(key)
        if group is None:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            kept.append(key)
            group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        for name in SUMMED:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
            group["sums"][name] += number(values[other])

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length, _ = item
        sums = group["sums"]
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model}"
                      f" w={sums['w']:.6g} l={length} nf={group['count']} ad={sums['ad']:.6g}"
                      f" as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    fingers = sum(group["count"] for group in groups.values())
    return "\n".join(merged) + "\n", fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED_SPICE OUTPUT_SPICE")
    source, output = map(Path, sys.argv[1:])
    print(f"merge_fingers: reading {source}")
    try:
        text, fingers, devices = merge(source.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
    output.write_text("* Parallel fingers merged by scripts/merge_fingers.py\n" + text)
    print(f"merge_fingers: {fingers} MOS fingers into {devices} devices, wrote {output}")


if __name__ == "__main__":
    main()
