#!/usr/bin/env python3
"""Stress figure from the deck's waveforms."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gasket.netlist import flatten, parse_subcircuits  # noqa: E402
from gasket.stress import device_pairs, largest_pair, ngspice_pair_max  # noqa: E402

ANALOG_BLOCKS = ("xcore", "xvaractor", "xbias")
TOP_NODES = "vdd 0 iref en vmid vtune b0 b1 b2 b3 b4 outp outn div16".split()

# Flatten the top as simulated
folder = Path(os.environ["SIGNOFF_DIR"])
text = (folder / "cells.spice").read_text() + (folder / "run.sp").read_text()
flat = flatten(parse_subcircuits(text), "vco", TOP_NODES, "xvco")
pairs = device_pairs(flat.elements.values())
print(f"stress: {len(flat.elements)} elements, {len(pairs)} terminal pairs")

# Take each pair's largest voltage from the waveforms
pair_max = ngspice_pair_max(folder / "stress.raw", pairs, folder)
volts, device, pair = largest_pair(pairs, pair_max)
print(f"stress: worst pair {pair} of {device}")
print(f"max_pair_v = {volts:.4f}")

# Report the oscillator's own blocks apart from the clocked logic
analog = [entry for entry in pairs if set(entry[0].split(".")) & set(ANALOG_BLOCKS)]
volts, device, pair = largest_pair(analog, pair_max)
print(f"stress: worst pair in core, varactor and bias is {pair} of {device}")
print(f"max_pair_analog_v = {volts:.4f}")
