"""Generates the layout pictures in doc/ from build/layout/CELL.gds (make layout-png).

Runs under a Python with the klayout module, for example $PYTHON_EXE.
"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH_PX = 900


def render(gds, png):
    if not os.path.exists(gds):
        raise SystemExit(f"render: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        render(f"build/layout/{cell}.gds", f"doc/{cell}_layout.png")
        print(f"wrote doc/{cell}_layout.png")
