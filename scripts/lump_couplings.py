#!/usr/bin/env python3
"""Lump the smallest coupling capacitors of an extracted netlist to ground.

Magic gives the core about a thousand capacitors, nearly one for every pair
of its 95 nets, and half of them are under 0.1 fF (8 fF in all against
3.2 pF). Every capacitor costs a share of each Newton iteration in every
whole-circuit bench. A coupling capacitor under the threshold is moved to
ground at both of its ends, so that each net keeps its total capacitance,
and then all capacitors from one net to ground are summed into one.
"""

import sys
from collections import OrderedDict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import MergeError, number  # noqa: E402

# Couplings under 0.1 fF are lumped. At tt this moved the frequency of
# code 16 by 0.29 MHz and cut the time of a whole-IP run by 28% (a
# 60 ns whole-IP run from the operating point, extracted core).
THRESHOLD = 0.1e-15
GROUND = "vss"


class LumpError(ValueError):
    pass


def farads(text):
    try:
        return number(text)
    except MergeError:
        raise LumpError(f"capacitance {text!r} is not a number") from None


def lump(text, threshold=THRESHOLD, ground=GROUND):
    """Netlist text with small couplings moved to ground, and the counts.

    Returns the text, the number of couplings lumped and the number of
    capacitors written.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise LumpError("continuation lines are not expected in an extracted netlist")
    out = []
    to_ground = None
    lumped = written = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if to_ground is not None:
                raise LumpError("a subcircuit inside a subcircuit")
            if ground not in fields[2:]:
                raise LumpError(f"subcircuit {fields[1]} has no port {ground}")
            to_ground = OrderedDict()
        elif fields and fields[0].lower().startswith(".ends"):
            if to_ground is None:
                raise LumpError(".ends without .subckt")
            for index, (net, value) in enumerate(to_ground.items()):
                out.append(f"Cg{index} {net} {ground} {value:.6g}")
                written += 1
            to_ground = None
        elif fields and fields[0][0] in "cC":
            if to_ground is None:
                raise LumpError(f"capacitor outside a subcircuit: {line!r}")
            if len(fields) != 4:
                raise LumpError(f"unparsed capacitor line: {line!r}")
            first, second, value = fields[1], fields[2], farads(fields[3])
            if first == second:
                continue
            if ground in (first, second):
                net = second if first == ground else first
                to_ground[net] = to_ground.get(net, 0.0) + value
                continue
            if value < threshold:
                to_ground[first] = to_ground.get(first, 0.0) + value
                to_ground[second] = to_ground.get(second, 0.0) + value
                lumped += 1
                continue
            written += 1
        out.append(line)
    if to_ground is not None:
        raise LumpError("a subcircuit without .ends")
    return "\n".join(out) + "\n", lumped, written


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lump_couplings.py NETLIST OUTPUT")
    source, output = map(Path, sys.argv[1:])
    print(f"lump_couplings: reading {source}")
    try:
        text, lumped, written = lump(source.read_text())
    except (OSError, LumpError) as error:
        sys.exit(f"lump_couplings: {error}")
    output.write_text(f"* Couplings under {THRESHOLD * 1e15:g} fF lumped to {GROUND}"
                      " by scripts/lump_couplings.py\n" + text)
    print(f"lump_couplings: {lumped} couplings lumped to {GROUND}, {written} capacitors kept, wrote {output}")


if __name__ == "__main__":
    main()
