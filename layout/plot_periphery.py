#!/usr/bin/env python3
"""plot_periphery: the drawn periphery's leaves in one picture for the docs, from their GDS files, in the kit's layer
colours: a row pair of the decoder (write and read slices, row 1 mirrored above row 0) with RDL's slice below it;
beside them the switches and the predecoders in a row; below all, the timing block and a write driver. The leaves
are set apart by a 2 um gap to show each one's extent (the macro abuts them: a later stage).

Usage: python3 layout/plot_periphery.py build/layout doc/periphery_layout.png
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot import render  # noqa: E402  (the columns' pictures' layers and view)

GAP = 2.0
PITCH = 3.05   # the row pitch (layout/cells.tcl, H): the row slices' rails lie on it
# rows of the picture, bottom first: each a list of (cell, mirrored about x)
ROWS = [
    [("timing", False), ("wdriver", False)],
    [("decoder_dline", False), ("decoder_rhead", False), ("decoder_nand3", False), ("decoder_nand2", False),
     ("decoder_ainv", False)],
    [("decoder_wline", False), ("decoder_rline", False)],
    [("decoder_wline", True), ("decoder_rline", True)],
]


def layout_rows(boxes, rows=ROWS, gap=GAP, pitch=PITCH):
    """Each placed cell's origin {(row, i): (x, y)} from the cells' boxes {name: (left, bottom, right, top)}: left to
    right with `gap` between cells, rows stacked with `gap` between their boxes, except a mirrored row, which is the
    row below it flipped about that row's pitch line (`pitch` above its origin), as the array's odd rows are."""
    places, y, prev = {}, 0.0, None
    for r, row in enumerate(rows):
        x, top = 0.0, y
        mirrored = row[0][1]
        if mirrored and prev is None:
            raise ValueError("a mirrored row needs a row below it")
        for i, (name, _) in enumerate(row):
            if name not in boxes:
                raise KeyError(f"no box for cell {name}")
            left, bottom, right, tp = boxes[name]
            oy = prev + 2 * pitch if mirrored else y - bottom
            places[(r, i)] = (x - left, oy)
            x += right - left + gap
            top = max(top, (oy - bottom) if mirrored else (oy + tp))
        prev = None if mirrored else y - min(boxes[n][1] for n, _ in row)
        y = top + gap
    return places


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, png = argv[1], argv[2]
    names = sorted({name for row in ROWS for name, _ in row})
    ly = db.Layout()
    cells = {}
    for name in names:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            print(f"plot_periphery: no GDS at {path}", file=sys.stderr)
            return 1
        ly.read(path)
        cell = ly.cell(name)
        if cell is None:
            print(f"plot_periphery: {path} has no cell '{name}'", file=sys.stderr)
            return 1
        cells[name] = cell
    boxes = {n: (c.dbbox().left, c.dbbox().bottom, c.dbbox().right, c.dbbox().top) for n, c in cells.items()}
    top = ly.create_cell("picture")
    for (r, i), (x, y) in layout_rows(boxes).items():
        name, mirrored = ROWS[r][i]
        trans = db.DTrans(db.DTrans.M0, x, y) if mirrored else db.DTrans(x, y)
        top.insert(db.DCellInstArray(cells[name].cell_index(), trans))
    render(ly, top, png, 1000, 700)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
