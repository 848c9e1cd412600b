#!/usr/bin/env python3
"""Layout picture for the datasheet."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 900
LIMIT = 150_000


def main(gds, output):
    print(f"plot_layout: reading {gds}")
    if not Path(gds).is_file():
        sys.exit(f"plot_layout: {gds} is missing; run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # Draw every level of the hierarchy with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Fit the longer side to the picture
    box = view.box()
    width, height = (PIXELS, round(PIXELS * box.height() / box.width())) if box.width() > box.height() else (round(PIXELS * box.width() / box.height()), PIXELS)
    view.save_image(str(output), width, height)
    size = Path(output).stat().st_size
    print(f"plot_layout: wrote {output}, {width} x {height} pixels, {size // 1000} kB")
    if size > LIMIT:
        sys.exit(f"plot_layout: {output} is {size // 1000} kB, above {LIMIT // 1000} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
