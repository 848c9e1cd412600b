#!/usr/bin/env python3
"""Stress figures from the deck's waveforms."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gasket.netlist import flatten, parse_subcircuits  # noqa: E402
from gasket.stress import device_pairs, largest_in_windows, ngspice_pair_max  # noqa: E402

ANALOG_BLOCKS = {"xcore", "xvaractor", "xbias"}
LOGIC_BLOCKS = {"xbuffer", "xdivider", "xbuffer_supply", "xdivider_supply"}
TANK_NODES = {"outp", "outn"}
TOP_NODES = "vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16".split()
SLOT = re.compile(r"^slot (\d+) ([\d.]+) (\S+) (\S+)$")
# The bank plates reach their bias through 100 kOhm and settle within 10 ns
CHANGE = 10e-9

# Flatten the top as simulated
folder = Path(os.environ["SIGNOFF_DIR"])
corner = os.environ.get("SIGNOFF_CORNER", "?")
text = (folder / "cells.spice").read_text() + (folder / "run.sp").read_text()
flat = flatten(parse_subcircuits(text), "vco", TOP_NODES, "xvco")
pairs = device_pairs(flat.elements.values())
print(f"stress: {len(flat.elements)} elements, {len(pairs)} terminal pairs")

# Each code slot: the 10 ns after its code change, then the steady rest
slots = [(int(m[1]), float(m[2]), float(m[3]), float(m[4]))
         for m in map(SLOT.match, (folder / "run.log").read_text().splitlines()) if m]
if not slots:
    sys.exit("stress: no slot lines in run.log")
windows, change, steady, names = [], [], [], []
for index, (code, tune, start, stop) in enumerate(slots):
    if index:
        before = slots[index - 1]
        change.append(len(windows))
        windows.append((start, start + CHANGE))
        names.append(f"code {before[0]} at {before[1]} V to code {code} at {tune} V")
    steady.append(len(windows))
    windows.append((start + CHANGE if index else start, stop))
    names.append(f"code {code} at {tune} V")
pair_max = ngspice_pair_max(folder / "stress.raw", pairs, folder, windows=windows)


def block(entry):
    return set(entry[0].split(".")) & (ANALOG_BLOCKS | LOGIC_BLOCKS)


def report(label, figure, chosen, indices):
    volts, device, pair, index = largest_in_windows(chosen, pair_max, indices)
    print(f"stress: {label}: {volts:.4f} V, {pair} of {device}, {names[index]}, {corner}")
    print(f"{figure} = {volts:.4f}")


# Whole run, and the oscillator's own blocks apart from the clocked logic
report("worst pair", "max_pair_v", pairs, range(len(windows)))
report("worst pair in core, varactor and bias", "max_pair_analog_v",
       [entry for entry in pairs if block(entry) & ANALOG_BLOCKS], range(len(windows)))

# Tank-connected devices in steady oscillation, any device during a bank-code
# change, and the buffer and divider over the whole run
tank_devices = {device for device, _, node_a, node_b in pairs if {node_a, node_b} & TANK_NODES}
report("worst pair of a tank-connected device in steady oscillation", "max_tank_steady_v",
       [entry for entry in pairs if entry[0] in tank_devices], steady)
report("worst pair during a bank-code change", "max_code_change_v", pairs, change)
report("worst pair in buffer and divider", "max_buffer_divider_v",
       [entry for entry in pairs if block(entry) & LOGIC_BLOCKS], range(len(windows)))
