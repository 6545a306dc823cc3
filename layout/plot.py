#!/usr/bin/env python3
"""plot: the column's layout picture for the docs, from its GDS: the whole column, and beside it the ccpc with
rows 0 and 1 magnified, in the kit's layer colours.

Usage: python3 layout/plot.py build/layout/column.gds doc/column_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
ZOOM = db.DBox(-0.3, -8.5, 5.4, 6.3)   # the ccpc and the first row pair, in um
MAG = 3.0
SHOW = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)}


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    src, png = argv[1], argv[2]
    if not os.path.isfile(src):
        print(f"plot: no GDS at {src}", file=sys.stderr)
        return 1
    ly = db.Layout()
    ly.read(src)
    col = ly.cell("column")
    if col is None:
        print(f"plot: {src} has no cell 'column'", file=sys.stderr)
        return 1
    # the picture's own top: the column, and a magnified clip of its bottom to the right of it
    clip = ly.cell(ly.clip(col.cell_index(), ZOOM.to_itype(ly.dbu)))
    top = ly.create_cell("picture")
    top.insert(db.DCellInstArray(col.cell_index(), db.DTrans()))
    dx = col.dbbox().right + 2.0 - ZOOM.left * MAG
    dy = col.dbbox().bottom - ZOOM.bottom * MAG
    top.insert(db.DCellInstArray(clip.cell_index(), db.DCplxTrans(MAG, 0, False, dx, dy)))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in SHOW:
            ly.clear_layer(li)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    n = view.show_layout(ly, False)
    view.active_cellview().cell = top
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 760, 940)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
