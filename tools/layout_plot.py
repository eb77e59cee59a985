#!/usr/bin/env python3
"""Routed layout picture"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "durix_ctrl" / "base" / "6_final.gds"
PICTURE = ROOT / "doc" / "plots" / "controller_layout.png"
PIXELS = 600

# Routing layers (GDS layer, colour), lowest first so that upper metals are drawn on top
METALS = [(19, "#9a9a9a"), (20, "#3b6fd8"), (30, "#2e9e4f"), (40, "#e08a1e"), (50, "#c8343a"),
          (60, "#8a4fc0"), (70, "#4a4a4a")]


def main():
    if not GDS.is_file():
        sys.exit(f"layout plot: {GDS} is missing, run make flow first")

    # Load the routed GDS
    print(f"layout plot: reading {GDS.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.clear_layers()

    # Show the metals only, solid, since the device layers of a 7 nm cell blur into grey at this size
    for layer, colour in METALS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/0@1"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Draw on white without grid or axes
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PICTURE), PIXELS, PIXELS)
    print(f"layout plot: wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
