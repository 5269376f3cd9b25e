# ----------------------------------------------------------------------------
# fa_slice.py                      one bit of the pipelined adder
# ----------------------------------------------------------------------------
import klayout.db as db

import kit
import stscl_buf
import stscl_fa
import stscl_s2c
import template
from draw import M2_WIDTH, M3_WIDTH, Canvas, box, um

NAME = "fa_slice"

# ------------------------------------------------------------------ leaves ---

# Each leaf is drawn as a variant of its own, because the slice changes its
# tracks: only the adder keeps its clock tracks, which cross once, and the
# buffer and converter lose the tracks that none of their devices use.
#          child             module     library cell
LEAVES = (
    ("fa_slice_fa",  stscl_fa,  "stscl_fa"),
    ("fa_slice_buf", stscl_buf, "stscl_buf"),
    ("fa_slice_s2c", stscl_s2c, "stscl_s2c"),
)
UNUSED_TRACKS = ("CK", "CKB", "VBN0", "VBPL")
JOINED_RAILS  = ("VBN", "VBP")

# ---------------------------------------------------------------- crossover ---

# CK climbs its own column to CROSS_LOW, steps over on Metal3 and comes back
# down to Metal2 in the CKB column at CROSS_HIGH; CKB jogs across on Metal2 at
# CROSS_JOG. The bottom edge therefore carries CK, CKB and the top edge CKB,
# CK in the same two columns, and the slice above runs on the other phase.
CROSS_LOW     = 4.00
CROSS_JOG     = 5.00
CROSS_HIGH    = 6.00
END           = 0.15          # Metal past a via centre

# ------------------------------------------------------------------ wiring ---

# Metal3 runs between the leaves, each as (net, y); the y values keep every
# run clear of the leaves' own Metal3 and of the macro's Metal3 stubs.
SUM_RUNS    = (("S", 2.88), ("S_N", 2.40))
OUTPUT_RUNS = (("Y", 4.65), ("Y_N", 4.20))


def leaf_x(cell):
    """Left edge of a leaf in the slice."""
    return template.column_x(template.leaf_column(cell))


def leaf_pin(cell, pin):
    """(x, y0, y1) of a leaf's data pin in the slice."""
    x0, y0, x1, y1 = template.pin_box(cell, pin)
    return round(leaf_x(cell) + (x0 + x1) / 2, 3), y0, y1


# ----------------------------------------------------------------- editing ---

def remove_track(canvas, name, height=template.CELL_HEIGHT):
    """Take a template track out of a leaf: its Metal2, pin shape and label."""
    target = box(*template.track_box(name, height))
    for layer in ("Metal2", "Metal2.pin"):
        shapes = canvas.cell.shapes(canvas.layers[layer])
        found = [shape for shape in shapes.each() if shape.is_box() and shape.box == target]
        if not found:
            raise ValueError(f"{canvas.cell.name}: no {layer} track {name} to remove")
        for shape in found:
            shapes.erase(shape)
    texts = canvas.cell.shapes(canvas.layers["Metal2.text"])
    for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == name]:
        texts.erase(shape)


def remove_via2(canvas, x, y):
    shapes = canvas.cell.shapes(canvas.layers["Via2"])
    centre = db.Point(um(x), um(y))
    found = [shape for shape in shapes.each() if shape.bbox().center() == centre]
    if len(found) != 1:
        raise ValueError(f"{canvas.cell.name}: {len(found)} Via2 at ({x}, {y}), expected one")
    shapes.erase(found[0])


def metal3_ends(layout, cell, y):
    """Right end of the Metal3 centred at y in a cell, its children included."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal3"]))).merged()
    ends = [p.bbox().right for p in region.each() if abs(p.bbox().center().y - um(y)) <= 1]
    if not ends:
        raise ValueError(f"{cell.name}: no Metal3 at y = {y}")
    return max(ends) * template.DBU


def cross_clocks(canvas):
    """The adder's clock tracks, crossed once."""
    ck, ckb = template.track_x("CK"), template.track_x("CKB")
    top = template.CELL_HEIGHT
    half = M2_WIDTH / 2
    for name in template.CLOCK_TRACKS:
        remove_track(canvas, name)

    # CK: up its own column, over on Metal3, down into the CKB column
    canvas.rect("Metal2", ck - half, 0, ck + half, CROSS_LOW + END)
    canvas.via2(ck, CROSS_LOW)
    canvas.rect("Metal3", ck - END, CROSS_LOW - M3_WIDTH / 2, ckb + M3_WIDTH / 2, CROSS_LOW + M3_WIDTH / 2)
    canvas.rect("Metal3", ckb - M3_WIDTH / 2, CROSS_LOW - M3_WIDTH / 2, ckb + M3_WIDTH / 2, CROSS_HIGH + END)
    canvas.via2(ckb, CROSS_HIGH)
    canvas.rect("Metal2", ckb - half, CROSS_HIGH - END, ckb + half, top)

    # CKB: up its own column, across on Metal2, up the CK column
    canvas.rect("Metal2", ckb - half, 0, ckb + half, CROSS_JOG + half)
    canvas.rect("Metal2", ck - half, CROSS_JOG - half, ckb + half, CROSS_JOG + half)
    canvas.rect("Metal2", ck - half, CROSS_JOG - half, ck + half, top)

    # the CKB rail now meets its clock in the CK column
    rail = template.rail_y("CKB")
    remove_via2(canvas, ckb, rail)
    canvas.rect("Metal3", ck - END, rail - template.RAIL_WIDTH / 2, ckb + END, rail + template.RAIL_WIDTH / 2)
    canvas.via2(ck, rail)


def extend_rails(canvas, width):
    """The joined bias rails of a leaf, run on to its right edge."""
    for net in JOINED_RAILS:
        y = template.rail_y(net)
        right = metal3_ends(canvas.layout, canvas.cell, y)
        canvas.rect("Metal3", right - END, y - template.RAIL_WIDTH / 2, width, y + template.RAIL_WIDTH / 2)


def add_rails(canvas, width):
    """The joined bias rails across a leaf that draws none, tied to its tracks."""
    for net in JOINED_RAILS:
        y = template.rail_y(net)
        canvas.rect("Metal3", 0, y - template.RAIL_WIDTH / 2, width, y + template.RAIL_WIDTH / 2)
        canvas.via2(template.track_x(net), y)


def draw_leaf(layout, child, module, cell):
    leaf = layout.create_cell(child)
    module.draw(layout, leaf)
    canvas = Canvas(layout, leaf)
    width = template.cell_width(cell)
    if cell == "stscl_fa":
        cross_clocks(canvas)
        extend_rails(canvas, width)
    else:
        for name in UNUSED_TRACKS:
            remove_track(canvas, name)
        add_rails(canvas, width)
    return leaf


# ------------------------------------------------------------------ runs ---

def pin_extension(canvas, x, pin_low, pin_high, y):
    """Metal2 from a pin's end along its free column to a run at y."""
    low, high = (y - END, pin_low) if y < pin_low else (pin_high, y + END)
    canvas.rect("Metal2", x - M2_WIDTH / 2, low, x + M2_WIDTH / 2, high)
    canvas.via2(x, y)


def run(canvas, net, y, start, end):
    """A Metal3 run at y between two leaf pins, each (cell, pin)."""
    points = []
    for cell, pin in (start, end):
        x, low, high = leaf_pin(cell, pin)
        if not low <= y <= high:
            pin_extension(canvas, x, low, high, y)
        else:
            canvas.via2(x, y)
        points.append(x)
    canvas.rect("Metal3", min(points) - END, y - M3_WIDTH / 2, max(points) + END, y + M3_WIDTH / 2)


# ----------------------------------------------------------------- spines ---

def spines(canvas, width):
    """VDD spine on the left edge, VSS on the right, each joined to its straps."""
    height = template.CELL_HEIGHT
    inset, strap = template.STRAP_INSET, template.STRAP_WIDTH
    inner = template.SPINE_COLUMNS * template.GRID_X
    for net, x0, x1 in (("VDD", inset, inset + strap), ("VSS", width - inset - strap, width - inset)):
        canvas.label("Metal1", net, x0, 0, x1, height)
        s0, s1, s2, s3 = template.strap_box(net, width)
        left, right = (x0, inner) if net == "VDD" else (width - inner, x1)
        canvas.rect("Metal1", left, s1, right, s3)


# ------------------------------------------------------------------ labels ---

def labels(canvas):
    fa = leaf_x("stscl_fa")
    for pin in ("A", "A_N", "B", "B_N", "CI", "CI_N", "CO", "CO_N"):
        x0, y0, x1, y1 = template.pin_box("stscl_fa", pin)
        canvas.label("Metal2", pin, fa + x0, y0, fa + x1, y1)
    s2c = leaf_x("stscl_s2c")
    x0, y0, x1, y1 = template.pin_box("stscl_s2c", "Z")
    canvas.label("Metal2", "Z", s2c + x0, y0, s2c + x1, y1)

    for name, _ in template.TRACKS:
        if name in template.CLOCK_TRACKS:
            continue
        x0, y0, x1, y1 = template.track_box(name)
        canvas.label("Metal2", name, fa + x0, y0, fa + x1, y1)

    # each clock is a pin at the bottom edge in its own column and at the top in the other's
    ck, ckb = template.track_x("CK"), template.track_x("CKB")
    half, length = M2_WIDTH / 2, template.PIN_LENGTH
    top = template.CELL_HEIGHT
    for name, bottom_x, top_x in (("CK", ck, ckb), ("CKB", ckb, ck)):
        canvas.label("Metal2", name, fa + bottom_x - half, 0, fa + bottom_x + half, length)
        canvas.label("Metal2", name, fa + top_x - half, top - length, fa + top_x + half, top)


# ------------------------------------------------------------------- draw ---

def draw(layout, cell):
    canvas = Canvas(layout, cell)
    width = template.cell_width(NAME)
    canvas.rect("prBoundary", 0, 0, width, template.CELL_HEIGHT)
    for child, module, name in LEAVES:
        leaf = draw_leaf(layout, child, module, name)
        cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(um(leaf_x(name)), 0)))

    for net, y in SUM_RUNS:
        run(canvas, net, y, ("stscl_fa", net), ("stscl_buf", "A" + net[1:]))
    for net, y in OUTPUT_RUNS:
        run(canvas, net, y, ("stscl_buf", net), ("stscl_s2c", "A" + net[1:]))

    spines(canvas, width)
    labels(canvas)
    return width
