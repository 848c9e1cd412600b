#!/usr/bin/env python3
"""Varactor C(V) plot for the datasheet."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_lowcap")
POINTS = 241
LINE = re.compile(r"^cv curve vtune (\S+) c_ff (\S+)\s*$")


def read_curve(log):
    if not log.is_file():
        sys.exit(f"plot_cv: {log} is missing")
    tune, capacitance = [], []
    for line in log.read_text().splitlines():
        if not line.startswith("cv curve"):
            continue
        match = LINE.match(line)
        if match is None:
            sys.exit(f"plot_cv: unparsed line in {log}: {line!r}")
        tune.append(float(match[1]))
        capacitance.append(float(match[2]))
    if len(tune) != POINTS:
        sys.exit(f"plot_cv: {log} holds {len(tune)} points of the curve, expected {POINTS}")
    curve = np.array([tune, capacitance])
    if not np.all(np.isfinite(curve)) or np.any(np.diff(curve[0]) <= 0):
        sys.exit(f"plot_cv: {log} holds a curve that is not finite or not in vtune order")
    return curve


def main(run, output):
    runs = Path(run) / "spec" / "cv"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)

    # Draw each corner's curve
    for corner in CORNERS:
        log = runs / corner / "run.log"
        print(f"plot_cv: reading {log}")
        tune, capacitance = read_curve(log)
        axes.plot(tune, capacitance, linewidth=1.2, label=corner)

    # Mark the tune range and its middle
    axes.axvspan(0.3, 1.5, color="tab:green", alpha=0.10, label="tune range")
    axes.axvline(0.9, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("capacitance across the tank (fF)")
    axes.set_title("Varactor pair C(V) at 2.44 GHz, cv bench, schematic", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_cv: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_cv.py RUN_FOLDER OUTPUT_PNG")
    main(*sys.argv[1:])
