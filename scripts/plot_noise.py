#!/usr/bin/env python3
"""Phase-noise contributions plot for the datasheet."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SHOWN = 10
HEADER = "contributions in dBc/Hz"
TOTAL = re.compile(r"^pn_1mhz_dbc = (\S+)\s*$")
SOURCE = re.compile(r"^#\s{3}(.+?)\s+(-?[0-9.]+|-?inf|nan)\s*$")

# Readable names for the usual leaders; others keep their netlist name
LABELS = {
    "Xtail": "tail mirror",
    "Xtail_rs": "tail source resistor",
    "R1 inductor loss": "inductor loss",
    "bias xrfilt": "tail filter resistor",
    "bias xpass_n": "tail pass gate, nfet",
    "bias xpass_p": "tail pass gate, pfet",
    "varactor xrb_p": "varactor bias resistor, p",
    "varactor xrb_n": "varactor bias resistor, n",
    "Xn_p": "pair nfet, outp",
    "Xn_n": "pair nfet, outn",
    "Xp_p": "pair pfet, outp",
    "Xp_n": "pair pfet, outn",
}


def label(name):
    segment = re.match(r"^Xtail_b(\d)$", name)
    if segment:
        return f"tail segment, b{segment[1]}"
    return LABELS.get(name, name)


def read_contributions(log):
    if not log.is_file():
        sys.exit(f"plot_noise: {log} is missing")
    lines = log.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("# offset") and HEADER in line]
    if len(starts) != 1:
        sys.exit(f"plot_noise: {log} holds {len(starts)} contribution tables, expected 1")

    # Read the table down to the total
    contributions = {}
    for line in lines[starts[0] + 1:]:
        total = TOTAL.match(line)
        if total:
            break
        match = SOURCE.match(line)
        if match is None:
            sys.exit(f"plot_noise: unparsed line in the contribution table: {line!r}")
        contributions[match[1]] = float(match[2])
    else:
        sys.exit(f"plot_noise: {log} has no pn_1mhz_dbc after its contribution table")
    # A silent source prints -inf, which is kept
    values = np.array(list(contributions.values()))
    if values.size == 0 or np.any(np.isnan(values)) or np.any(values == np.inf):
        sys.exit(f"plot_noise: {log} holds no contributions or one that is not a number")

    # The contributions must add up to the printed total
    summed = 10 * np.log10(sum(10 ** (value / 10) for value in contributions.values()))
    if abs(summed - float(total[1])) > 0.1:
        sys.exit(f"plot_noise: contributions add up to {summed:.2f} dBc/Hz against {total[1]} printed")
    return contributions, float(total[1])


def main(run, output):
    log = Path(run) / "spec" / "pnoise" / "tt" / "command.log"
    print(f"plot_noise: reading {log}")
    contributions, total = read_contributions(log)
    ordered = sorted(contributions.items(), key=lambda item: -item[1])
    ranked = ordered[:SHOWN]
    rest = sum(10 ** (value / 10) for _, value in ordered[SHOWN:])
    print(f"plot_noise: {len(contributions)} sources, total {total:.1f} dBc/Hz")

    # Draw the largest sources, loudest on top
    names = [label(name) for name, _ in ranked]
    values = [value for _, value in ranked]
    colours = ["tab:blue"] * len(values)
    if rest > 0:
        names.append(f"{len(contributions) - SHOWN} others together")
        values.append(10 * np.log10(rest))
        colours.append("tab:gray")
    floor = np.floor(min(values) / 10) * 10
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    positions = np.arange(len(names))[::-1]
    axes.barh(positions, np.array(values) - floor, left=floor, color=colours)
    axes.set_yticks(positions, names, fontsize=7)
    axes.axvline(total, color="tab:red", linewidth=1, label=f"total {total:.1f} dBc/Hz")
    axes.set_xlim(floor, np.ceil(total / 5) * 5 + 5)
    axes.set_xlabel("contribution at 1 MHz (dBc/Hz)")
    axes.set_title("Phase-noise sources at 1 MHz, tt, ISF estimate, extracted core",
                   fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_noise: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT_PNG")
    main(*sys.argv[1:])
