import os
import sys

import klayout.db as kdb
import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS_PER_UM = 14
WIDTH = (360, 1000)


def render(gds, png):
    layout = kdb.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    # one scale for every cell within the width limits, height from the cell's own aspect
    width = int(min(max(PIXELS_PER_UM * box.width(), WIDTH[0]), WIDTH[1]))
    height = max(200, min(1000, int(width * box.height() / box.width() * 1.04)))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3 or len(sys.argv) % 2 == 0:
        sys.exit("usage: plot_layout.py GDS PNG [GDS PNG ...]")
    for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
        render(gds, png)
