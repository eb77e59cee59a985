#!/usr/bin/env python3
"""Routed layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "durix_ctrl" / "base" / "6_final.gds"
PICTURE = ROOT / "doc" / "plots" / "controller_layout.png"
PIXELS = 640


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("layout plot: FLOW_HOME is not set")
    properties = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (GDS, properties):
        if not path.is_file():
            sys.exit(f"layout plot: {path} is missing")

    # Load the routed GDS with the kit's colours
    print(f"layout plot: reading {GDS.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(properties))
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
