#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py   picture of a drawn cell for its datasheet
# ------------------------------------------------------------------------------
"""Draws build/layout/CELL.gds with the kit's KLayout layer colours into
doc/CELL_layout.png, 900 pixels wide and as tall as the cell's aspect needs.
Run with the Python that has the klayout module:

    $PYTHON_EXE layout/layout_png.py jesca_opamp
    $PYTHON_EXE layout/layout_png.py jesca_trimdac
"""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 900


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    args = parser.parse_args()
    gds = ROOT / "build" / "layout" / f"{args.cell}.gds"
    png = ROOT / "doc" / f"{args.cell}_layout.png"
    for path in (gds, LAYERS):
        if not path.exists():
            print(f"layout_png: {path} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.cellview(0).cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
