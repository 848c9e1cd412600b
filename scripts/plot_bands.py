#!/usr/bin/env python3
"""Band plot for the datasheet."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gasket.bands import read_bands  # noqa: E402


def main(log, output, title):
    print(f"plot_bands: reading {log}")
    table = read_bands(Path(log).read_text())
    codes = range(table.shape[0])

    # Draw each code's tuning range with its mid-tune point
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.vlines(codes, table[:, 0], table[:, -1], color="tab:blue", linewidth=3, label="vtune 0.3 to 1.5 V")
    axes.axhspan(2.36, 2.52, color="tab:green", alpha=0.12, label="2.36 to 2.52 GHz")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_bands: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_bands.py RUN_LOG OUTPUT_PNG TITLE")
    main(*sys.argv[1:])
