"""Render the routed block's GDS to a PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800  # px


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    layers = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not Path(args.gds).is_file() or not layers.is_file():
        sys.exit(f"render: missing {args.gds if not Path(args.gds).is_file() else layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(args.png, WIDTH, height)
    print(f"wrote {args.png} ({WIDTH} x {height} px)")


if __name__ == "__main__":
    main()
