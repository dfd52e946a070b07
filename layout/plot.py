#!/usr/bin/env python3
"""Writes small PNG pictures of the drawn blocks from their GDS, with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def picture(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args(argv)
    for cell in args.cells:
        gds = Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            print(f"plot: no layout at {gds}; run make layout first", file=sys.stderr)
            return 1
        png = Path(args.out) / f"{cell}_layout.png"
        picture(gds, png, args.size)
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
        print(f"wrote {png} ({box.width():.0f} x {box.height():.0f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
