#!/usr/bin/env python3
"""Renders a drawn cell to a small PNG for the docs, with the kit's layer colours.

    $PYTHON_EXE scripts/layout_png.py build/layout/int_a.gds doc/int_a_layout.png   (make layout-png)

Needs KLayout's Python module (klayout.lay), which $PYTHON_EXE has; the GDS is never committed,
the PNG is, with this script as its generator.
"""

import os
import sys
from pathlib import Path

WIDTH, HEIGHT = 900, 760


def main(gds, png):
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise SystemExit(f"layout_png: no KLayout Python module ({error}); run it with $PYTHON_EXE")
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png: no layout {gds}; run make layout-files first")
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not lyp.is_file():
        raise SystemExit(f"layout_png: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"layout_png: wrote {png} ({WIDTH} x {HEIGHT}) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
