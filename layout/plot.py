#!/usr/bin/env python3
"""plot: a drawn column's layout picture for the docs, from its GDS: the whole column, and beside it its bottom
magnified (the data column: the ccpc with rows 0 and 1; the replica: the ccpc with the band below it), in the kit's
layer colours.

Usage: python3 layout/plot.py build/layout/column.gds doc/column_layout.png
       python3 layout/plot.py build/layout/replica.gds doc/replica_layout.png replica
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# the magnified clip of each cell's bottom, in um: the data column's ccpc and first row pair; the replica's ccpc and
# the band below it (OR2, reset devices, DET stage, lag)
ZOOM = {"column": db.DBox(-0.3, -8.5, 5.4, 6.3), "replica": db.DBox(-0.3, -16.3, 5.4, -1.0)}
MAG = 3.0
SHOW = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)}


def render(ly, top, png, width, height):
    """Writes the picture of cell `top` of layout `ly` to `png`: only the layers in SHOW, in the kit's colours, on
    white, without text."""
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in SHOW:
            ly.clear_layer(li)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(ly, False)
    view.active_cellview().cell = top
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    src, png = argv[1], argv[2]
    name = argv[3] if len(argv) == 4 else "column"
    if name not in ZOOM:
        print(f"plot: no picture is set out for cell '{name}' (one of {', '.join(ZOOM)})", file=sys.stderr)
        return 2
    zoom = ZOOM[name]
    if not os.path.isfile(src):
        print(f"plot: no GDS at {src}", file=sys.stderr)
        return 1
    ly = db.Layout()
    ly.read(src)
    col = ly.cell(name)
    if col is None:
        print(f"plot: {src} has no cell '{name}'", file=sys.stderr)
        return 1
    # the picture's own top: the column, and a magnified clip of its bottom to the right of it
    clip = ly.cell(ly.clip(col.cell_index(), zoom.to_itype(ly.dbu)))
    top = ly.create_cell("picture")
    top.insert(db.DCellInstArray(col.cell_index(), db.DTrans()))
    dx = col.dbbox().right + 2.0 - zoom.left * MAG
    dy = col.dbbox().bottom - zoom.bottom * MAG
    top.insert(db.DCellInstArray(clip.cell_index(), db.DCplxTrans(MAG, 0, False, dx, dy)))
    render(ly, top, png, 760, 940)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
