# ==========================================================================
# draw_cell.py  a picture of a generated cell, drawn by KLayout from its GDS
# ==========================================================================
# Usage: $PYTHON_EXE doc/draw_cell.py build/gds/su_fa_1.gds doc/su_fa_1.png
# The kit's layer properties give the colours; only the drawing layers of the cell are shown.
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (14, 0), (189, 4)}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: draw_cell.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit("draw_cell.py: no GDS " + gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit("draw_cell.py: no layer properties " + properties)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    found = set()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info else None
        props.visible = key in SHOWN
        if props.visible:
            found.add(key)
        node.next()
    if (189, 4) not in found:
        sys.exit("draw_cell.py: the GDS holds no prBoundary")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox().enlarged(0.2, 0.2)
    width = 1600
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
