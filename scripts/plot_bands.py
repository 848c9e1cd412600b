#!/usr/bin/env python3
"""Band map plot for the datasheet."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gasket.bands import BandError, coverage, read_bands  # noqa: E402


def main(run, output):
    log = Path(run) / "spec" / "bands" / "tt" / "run.log"
    print(f"plot_bands: reading {log}")
    if not log.is_file():
        sys.exit(f"plot_bands: {log} is missing")
    try:
        table = read_bands(log.read_text())
        figures = coverage(table)
    except BandError as error:
        sys.exit(f"plot_bands: {error}")
    print(f"plot_bands: {figures['f_low_ghz']:.4f} to {figures['f_high_ghz']:.4f} GHz,"
          f" least overlap {figures['overlap_min_mhz']:.1f} MHz")
    codes = range(table.shape[0])

    # Draw each code's tuning range with its two ends
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.vlines(codes, table[:, 0], table[:, -1], color="tab:blue", linewidth=3, alpha=0.5)
    axes.plot(codes, table[:, 0], "v", color="tab:blue", markersize=3, label="vtune 0.3 V")
    axes.plot(codes, table[:, -1], "^", color="tab:orange", markersize=3, label="vtune 1.5 V")
    axes.axhspan(2.36, 2.52, color="tab:green", alpha=0.12, label="2.36 to 2.52 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Band map, tt, bands bench, extracted core", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_bands: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_bands.py RUN_FOLDER OUTPUT_PNG")
    main(*sys.argv[1:])
