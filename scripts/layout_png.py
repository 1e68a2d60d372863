#!/usr/bin/env python3
"""Render a GDS to a small PNG with KLayout, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path


def render(gds, png, width=1600, lyp=None):
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise SystemExit(f"error: no layout at {gds} (run make layout)")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"error: {gds} has {len(top)} top cells, expected one")
    box = top[0].dbbox()
    if box.empty():
        raise SystemExit(f"error: {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    if lyp and Path(lyp).is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(100, int(width * box.height() / box.width()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    del index
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    box = render(args.gds, args.png, args.width, lyp)
    size = Path(args.png).stat().st_size
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um, {size // 1024} KB")


if __name__ == "__main__":
    sys.exit(main())
