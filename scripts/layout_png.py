"""Layout picture

Draws a cell of a GDS file with the kit's layer colours into a PNG, for the
documents. The picture's width is fixed; its height follows the cell.

Usage: $PYTHON_EXE scripts/layout_png.py IN.gds OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(source, target, width="1200"):
    width = int(width)
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.save_image(target, width, height)
    print(f"layout_png: wrote {target}, {width} x {height} pixels")


if __name__ == "__main__":
    main(*sys.argv[1:])
