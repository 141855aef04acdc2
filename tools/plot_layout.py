#!/usr/bin/env python3
"""Picture of a drawn cell with the kit's layer colours, through KLayout's Python module.

Run with the interpreter that has the klayout module: $PYTHON_EXE tools/plot_layout.py GDS PNG
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 700
HEIGHT = 700


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"{gds}: no such layout")
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"{layers}: the kit's layer properties are missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
