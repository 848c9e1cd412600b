#!/usr/bin/env python3
"""Start-up plot for the datasheet."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gasket.raw import RawError, read_raw  # noqa: E402

ENABLE = 20e-9
BIN = 1e-9
SHOWN = 200e-9
FIGURES = ("vdiff_peak_v", "t90_ns")


def read_figures(log):
    if not log.is_file():
        sys.exit(f"plot_startup: {log} is missing")
    text = log.read_text()
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if match is None:
            sys.exit(f"plot_startup: {log} does not print {name}")
        figures[name] = float(match[1])
    return figures


def main(run, output):
    folder = Path(run) / "spec" / "startup" / "tt"
    print(f"plot_startup: reading {folder}")
    figures = read_figures(folder / "run.log")
    try:
        waves = read_raw(folder / "startup.raw", ["vdiff"])
    except RawError as error:
        sys.exit(f"plot_startup: {error}")

    # Take the envelope as the largest magnitude in each nanosecond
    time, vdiff = waves.time, waves["vdiff"]
    edges = np.arange(0, time[-1] + BIN / 2, BIN)
    index = np.digitize(time, edges) - 1
    centres, envelope = [], []
    for bin_index in range(len(edges) - 1):
        inside = vdiff[index == bin_index]
        if inside.size:
            centres.append((edges[bin_index] + BIN / 2) * 1e9)
            envelope.append(np.abs(inside).max())
    print(f"plot_startup: {time.size} points, envelope in {len(centres)} bins")

    # Draw the envelope with the final amplitude and the 90% crossing
    final = figures["vdiff_peak_v"]
    crossing = ENABLE * 1e9 + figures["t90_ns"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(centres, envelope, color="tab:blue", linewidth=1.5, label="peak of outp - outn")
    axes.axhline(0.9 * final, color="gray", linewidth=0.8, linestyle="--",
                 label=f"90% of {final:.2f} V")
    axes.axvline(ENABLE * 1e9, color="tab:green", linewidth=0.8, label="en rises")
    axes.axvline(crossing, color="tab:red", linewidth=0.8,
                 label=f"t90 {figures['t90_ns']:.0f} ns after en")
    axes.set_xlim(0, SHOWN * 1e9)
    axes.set_ylim(0, 1.15 * final)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential peak (V)")
    axes.set_title("Start-up on code 31 at vtune 0.3 V, tt, extracted core", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_startup: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_startup.py RUN_FOLDER OUTPUT_PNG")
    main(*sys.argv[1:])
