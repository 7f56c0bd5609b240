#!/usr/bin/env python3
"""Draws build/gds/gyrator.gds into a PNG with the kit's layer colours, without a display."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/gyrator.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/gyrator_layout.png"))
    parser.add_argument("--width", type=int, default=960)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # device names and port labels clutter a picture of this scale
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} pixels, {Path(args.png).stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
