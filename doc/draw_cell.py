# ==========================================================================
# draw_cell.py  a picture of a generated cell, drawn by KLayout from its GDS
# ==========================================================================
# Usage: $PYTHON_EXE doc/draw_cell.py [--scale PX_PER_UM] build/gds/su_fa_1.gds doc/datasheets/su_fa_1.png
# The kit's layer properties give the colours; only the drawing layers of the cell are shown. The
# picture spans prBoundary and MARGIN_UM on every side, which holds the NWell beyond the cell edges.
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (14, 0), (189, 4)}
BOUNDARY = (189, 4)
MARGIN_UM = 0.4


def boundary_box(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        return None
    box = db.DBox()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        box += shapes.shape().dbbox().transformed(shapes.dtrans())
        shapes.next()
    return None if box.empty() else box


def main(argv):
    parser = argparse.ArgumentParser(description="draw a generated cell with the kit's layer colours")
    parser.add_argument("--scale", type=float, default=108.0, help="pixels per um")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    if not os.path.isfile(args.gds):
        sys.exit("draw_cell.py: no GDS " + args.gds)
    if args.scale <= 0:
        sys.exit("draw_cell.py: the scale must be positive")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit("draw_cell.py: no layer properties " + properties)

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    layout = view.cellview(0).layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.next()

    box = boundary_box(layout, layout.top_cell())
    if box is None:
        sys.exit("draw_cell.py: the GDS holds no prBoundary")
    box = box.enlarged(MARGIN_UM, MARGIN_UM)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    width = round(box.width() * args.scale)
    height = round(box.height() * args.scale)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(args.png, width, height)


if __name__ == "__main__":
    main(sys.argv)
