#!/usr/bin/env python3
"""Picture of the drawn macro."""

import argparse
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a drawn cell.")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/powvane.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/powvane.png"))
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"plot.py: {gds}: no such GDS, run 'make gds' first")

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's shape that of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"plot.py: wrote {args.out} ({args.width} x {height} pixels, {box.width():.1f} um x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
