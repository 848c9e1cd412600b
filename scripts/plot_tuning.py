#!/usr/bin/env python3
"""Tuning gain plot for the datasheet."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
STEPS = 12
LINE = re.compile(r"^model: (\w+): code (\d+), vtune (\S+) to (\S+) V: (\S+) MHz/V\s*$")


def read_gains(log, corner):
    if not log.is_file():
        sys.exit(f"plot_tuning: {log} is missing")
    steps = []
    for line in log.read_text().splitlines():
        if ", vtune " not in line or not line.startswith("model: "):
            continue
        match = LINE.match(line)
        if match is None or match[1] != corner:
            sys.exit(f"plot_tuning: unparsed line in {log}: {line!r}")
        steps.append((float(match[3]), float(match[4]), float(match[5]), int(match[2])))
    if len(steps) != STEPS:
        sys.exit(f"plot_tuning: {log} holds {len(steps)} tuning steps, expected {STEPS}")
    low, high, gain, codes = (np.array(column) for column in zip(*steps))
    if not np.all(np.isfinite(gain)) or np.any(np.diff(low) <= 0) or np.any(high <= low):
        sys.exit(f"plot_tuning: {log} holds steps that are not finite or not in vtune order")
    return (low + high) / 2, gain, int(codes[0])


def main(run, output):
    runs = Path(run) / "spec" / "model"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)

    # Draw each corner's gain at the middle of its steps
    least, largest = [], []
    for corner in CORNERS:
        log = runs / corner / "command.log"
        print(f"plot_tuning: reading {log}")
        middle, gain, code = read_gains(log, corner)
        axes.plot(middle, gain, marker="o", markersize=3, linewidth=1.2, label=corner)
        least.append((gain.min(), corner))
        largest.append((gain.max(), corner))

    # Name the extremes in the title
    low, low_corner = min(least)
    high, high_corner = max(largest)
    print(f"plot_tuning: least {low:.2f} MHz/V at {low_corner}, largest {high:.2f} MHz/V at {high_corner}")
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xlim(0.3, 1.5)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("tuning gain (MHz/V)")
    axes.set_title(f"Tuning gain of code {code}, 0.1 V steps, model bench, extracted core\n"
                   f"least {low:.1f} MHz/V ({low_corner}), largest {high:.1f} MHz/V ({high_corner})",
                   fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_tuning: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUTPUT_PNG")
    main(*sys.argv[1:])
