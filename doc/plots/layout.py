"""Picture of the drawn op-amp core: python layout.py GDS PNG"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900

# drawn layers worth seeing at this scale, bottom up
SHOWN = ["nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "met1.drawing",
         "met2.drawing", "met3.drawing", "capm.drawing", "met4.drawing"]


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout.py: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # hide everything but the drawn layers above
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        visible = any(name in node.name for name in SHOWN) if node.name else False
        node.visible = visible
        shown += visible
        layer.next()
    if shown == 0:
        sys.exit("layout.py: the kit's layer properties name none of the layers to show")

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"layout.py: the top cell of {gds} is empty")
    view.zoom_box(box.enlarged(2, 2))
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout.py GDS PNG")
    main(*sys.argv[1:])
