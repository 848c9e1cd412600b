#!/usr/bin/env python3
"""Bands figures from the deck's log."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gasket.bands import coverage, read_bands  # noqa: E402

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
print(f"bands: reading {log}")
figures = coverage(read_bands(log.read_text()))
for name in ("f_low_ghz", "f_high_ghz", "overlap_min_mhz", "overlap_frac", "step_max_mhz", "tune_range_min_mhz"):
    print(f"{name} = {figures[name]:.6g}")
print(f"bands: least overlap at codes {figures['worst_code']} and {figures['worst_code'] + 1}")
