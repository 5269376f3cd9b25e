# ----------------------------------------------------------------------------
# arrays.py                        abutment arrays of one library cell
# ----------------------------------------------------------------------------
import klayout.db as db

import template
from draw import Canvas, um


def draw(layout, top, name, leaf_builder):
    """Place rows x columns of a leaf cell, unflipped, and label every port.

    Ports of instance i carry the suffix i (A0, Y_N1); straps and tracks keep
    their names, since abutment or the level above joins them.
    """
    leaf, rows, columns = template.ARRAYS[name]
    leaf_cell = leaf_builder(layout, leaf)
    canvas = Canvas(layout, top)
    width = template.cell_width(leaf)
    height = template.CELL_HEIGHT

    canvas.rect("prBoundary", 0, 0, width * columns, height * rows)
    index = 0
    for row in range(rows):
        for column in range(columns):
            dx, dy = width * column, height * row
            top.insert(db.CellInstArray(leaf_cell.cell_index(), db.Trans(um(dx), um(dy))))
            for strap in ("VDD", "VSS"):
                x0, y0, x1, y1 = template.strap_box(strap, width)
                canvas.label("Metal1", strap, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            if template.CELLS[leaf]["tracks"]:
                for track, _ in template.TRACKS:
                    x0, y0, x1, y1 = template.track_box(track)
                    canvas.label("Metal2", track, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            for pin in template.CELLS[leaf]["pins"]:
                x0, y0, x1, y1 = template.pin_box(leaf, pin)
                canvas.label("Metal2", f"{pin}{index}", x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            index += 1
    return width * columns
