#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jesca_opamp_png.py   picture of the op-amp layout for the sizing note
# ------------------------------------------------------------------------------
"""Draws build/layout/jesca_opamp.gds with the kit's KLayout layer colours into
doc/jesca_opamp_layout.png. Run with the Python that has the klayout module:

    $PYTHON_EXE layout/jesca_opamp_png.py
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "jesca_opamp.gds"
PNG = ROOT / "doc" / "jesca_opamp_layout.png"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    for path in (GDS, LAYERS):
        if not path.exists():
            print(f"jesca_opamp_png: {path} is missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(PNG), 900, 880)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
