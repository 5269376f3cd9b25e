#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# assemble_add8.py                 the 8-bit macro from slices and bias
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))

import klayout.db as db                     # noqa: E402

import fa_slice                             # noqa: E402
import kit                                  # noqa: E402
import stscl_bias                           # noqa: E402
import template                             # noqa: E402
from draw import M2_WIDTH, M3_WIDTH, Canvas, um     # noqa: E402

NAME  = "stscl_add8"
BITS  = template.BITS
END   = 0.15
ENTRY = template.CELLS[NAME]

# ---------------------------------------------------------------- placing ---

# The bias cell sits over the top bit, right of CO's column, so that CI of
# bit 0 keeps the bottom edge and CO of bit 7 a free column to the top edge.
# Its lines reach the slices' tracks by Metal3 over its own area.
BIAS_X        = template.column_x(ENTRY["bias_column"])
BIAS_Y        = BITS * template.CELL_HEIGHT
BIAS_NETS     = ("VBP", "VBPL", "VBN", "VBN0", "VSS")
BIAS_RUN_Y    = (1.44, 1.92, 2.40, 2.88, 3.36)     # above BIAS_Y, one per net

# ------------------------------------------------------------------ stubs ---

# Each operand leaves its adder on its own Metal3 channel track, the one of
# its adder pin, turns up the first free Metal2 column right of the adder's
# tracks and runs to its macro pin at a Metal3 track of the routing grid; Z
# continues the converter's own Metal3 run.
OPERANDS    = ("A", "A_N", "B", "B_N")
Z_RUN_Y     = template.CELLS["stscl_s2c"]["pins"]["Z"][1]
CLEAR       = 0.21            # M2.b and M3.b
STUB_PIN    = 0.50            # Metal3 pin shape left of a macro pin
PIN_LENGTH  = template.PIN_LENGTH


def stub(pin):
    """(adder track y, grid y, pin column) of an operand or Z, for bit 0."""
    column, grid_y = ENTRY["pins"][f"{pin}0"]
    track_y = Z_RUN_Y if pin == "Z" else template.CELLS["stscl_fa"]["pins"][pin][1]
    return track_y, grid_y, column


# ------------------------------------------------------------------ cells ---

def bias_leaf(layout):
    """stscl_bias without its clock tracks, which carry nothing in the macro."""
    leaf = layout.create_cell("stscl_add8_bias")
    stscl_bias.draw(layout, leaf)
    canvas = Canvas(layout, leaf)
    for name in template.CLOCK_TRACKS:
        fa_slice.remove_track(canvas, name, height=template.cell_height("stscl_bias"))
    return leaf


def slice_leaf(layout):
    leaf = layout.create_cell("fa_slice")
    fa_slice.draw(layout, leaf)
    return leaf


# ------------------------------------------------------------------ wiring ---

def metal(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def clear_of(region, x0, y0, x1, y1):
    """Whether a wire from (x0, y0) to (x1, y1), 0.2 um wide, keeps CLEAR from the region."""
    reach = 0.10 + CLEAR
    probe = db.Box(um(min(x0, x1) - reach), um(min(y0, y1) - reach), um(max(x0, x1) + reach), um(max(y0, y1) + reach))
    return (region & db.Region(probe)).is_empty()


def turn_columns(layout, slice_cell):
    """A free Metal2 column for each operand's turn, right of every operand track's end.

    The columns are searched from the right end of the operand tracks, and
    the Metal3 run from each column to the slice's right edge must be free as
    well. The slice's own shapes are the obstacles, so a change of a leaf
    moves the turns rather than shorting them.
    """
    fa = fa_slice.leaf_x("stscl_fa")
    fa_cell = layout.cell("fa_slice_fa")
    metal2, metal3 = metal(layout, slice_cell, "Metal2"), metal(layout, slice_cell, "Metal3")
    width = template.cell_width("fa_slice")
    ends = {pin: fa + fa_slice.metal3_ends(layout, fa_cell, stub(pin)[0]) for pin in OPERANDS}
    c = int(max(ends.values()) / template.GRID_X) + 1
    chosen = {}
    for pin in OPERANDS:
        track_y, grid_y, _ = stub(pin)
        while True:
            x = template.column_x(c)
            if x > width - 2 * template.GRID_X:
                raise ValueError(f"no free column for the turn of {pin}")
            if (clear_of(metal2, x, track_y - END, x, grid_y + END)
                    and clear_of(metal3, x, grid_y, width, grid_y)
                    and all(abs(x - other) > template.GRID_X / 2 for other in chosen.values())):
                chosen[pin] = x
                c += 1
                break
            c += 1
    return ends, chosen


def stub_end(canvas, name, x, y):
    """The Metal3 over a macro pin, labelled as part of it, so that no obstruction lies on its track."""
    canvas.label("Metal3", name, x - M2_WIDTH / 2 - STUB_PIN, y - M3_WIDTH / 2, x + END, y + M3_WIDTH / 2)


def stubs(canvas, layout, slice_cell, bit, ends, turns):
    """Operand and Z stubs of one bit, from the slice's Metal3 to the right edge."""
    y0 = bit * template.CELL_HEIGHT
    half2, half3 = M2_WIDTH / 2, M3_WIDTH / 2
    for pin in OPERANDS:
        track_y, grid_y, pin_column = stub(pin)
        start = ends[pin]
        turn_x, pin_x = turns[pin], template.column_x(pin_column)
        canvas.rect("Metal3", start - END, y0 + track_y - half3, turn_x + END, y0 + track_y + half3)
        canvas.via2(turn_x, y0 + track_y)
        canvas.rect("Metal2", turn_x - half2, y0 + track_y - END, turn_x + half2, y0 + grid_y + END)
        canvas.via2(turn_x, y0 + grid_y)
        canvas.rect("Metal3", turn_x - END, y0 + grid_y - half3, pin_x + END, y0 + grid_y + half3)
        canvas.via2(pin_x, y0 + grid_y)
        stub_end(canvas, f"{pin}{bit}", pin_x, y0 + grid_y)
        canvas.label("Metal2", f"{pin}{bit}", pin_x - half2, y0 + grid_y - PIN_LENGTH / 2,
                     pin_x + half2, y0 + grid_y + PIN_LENGTH / 2)

    _, z_grid_y, z_column = stub("Z")
    start = fa_slice.metal3_ends(layout, slice_cell, Z_RUN_Y)
    pin_x = template.column_x(z_column)
    canvas.rect("Metal3", start - END, y0 + Z_RUN_Y - half3, pin_x + END, y0 + Z_RUN_Y + half3)
    canvas.via2(pin_x, y0 + Z_RUN_Y)
    stub_end(canvas, f"Z{bit}", pin_x, y0 + Z_RUN_Y)
    canvas.label("Metal2", f"Z{bit}", pin_x - half2, y0 + z_grid_y - PIN_LENGTH / 2,
                 pin_x + half2, y0 + z_grid_y + PIN_LENGTH / 2)


def bias_lines(canvas):
    """Each bias line and VSS from the top slice's track to the bias cell's."""
    fa = fa_slice.leaf_x("stscl_fa")
    half2, half3 = M2_WIDTH / 2, M3_WIDTH / 2
    for net, rise in zip(BIAS_NETS, BIAS_RUN_Y):
        y = BIAS_Y + rise
        slice_x = fa + template.track_x(net)
        bias_x = BIAS_X + template.track_x(net)
        canvas.rect("Metal2", slice_x - half2, BIAS_Y, slice_x + half2, y + END)
        canvas.via2(slice_x, y)
        canvas.rect("Metal3", slice_x - END, y - half3, bias_x + END, y + half3)
        canvas.via2(bias_x, y)


def supplies(canvas):
    """VDD spine up to the bias cell's strap; VSS spine joined to its lower strap."""
    inset, strap = template.STRAP_INSET, template.STRAP_WIDTH
    vdd_x0, vdd_x1 = inset, inset + strap
    top_strap = template.strap_box("VDD", 1.0, template.cell_height("stscl_bias"))
    y0, y1 = BIAS_Y + top_strap[1], BIAS_Y + top_strap[3]
    canvas.label("Metal1", "VDD", vdd_x0, 0, vdd_x1, y1)
    canvas.rect("Metal1", vdd_x0, y0, BIAS_X, y1)

    vss_x1 = template.cell_width("fa_slice") - inset
    low_strap = template.strap_box("VSS", 1.0)
    canvas.label("Metal1", "VSS", vss_x1 - strap, 0, vss_x1, BIAS_Y)
    canvas.rect("Metal1", vss_x1 - strap, BIAS_Y - inset, vss_x1, BIAS_Y + low_strap[3])

    # a bias cell that ends short of the spine reaches it along its own strap
    bias_right = BIAS_X + template.cell_width("stscl_bias")
    if bias_right < vss_x1:
        canvas.rect("Metal1", bias_right - strap, BIAS_Y + low_strap[1], vss_x1, BIAS_Y + low_strap[3])


def edge_pins(canvas, height):
    """Carry, clock and reference pins on the bottom and top edges."""
    fa = fa_slice.leaf_x("stscl_fa")
    half = M2_WIDTH / 2
    for pin in ("CI", "CI_N"):
        x0, y0, x1, y1 = template.pin_box("stscl_fa", pin)
        canvas.label("Metal2", pin, fa + x0, y0, fa + x1, y1)
    for pin in ("CK", "CKB"):
        x = fa + template.track_x(pin)
        canvas.label("Metal2", pin, x - half, 0, x + half, PIN_LENGTH)

    # CO of bit 7 and the bias references climb their free columns to the top edge
    for pin, x, start in (
            ("CO", fa + sum(template.pin_box("stscl_fa", "CO")[::2]) / 2, BIAS_Y),
            ("CO_N", fa + sum(template.pin_box("stscl_fa", "CO_N")[::2]) / 2, BIAS_Y),
            ("IREF", BIAS_X + sum(template.pin_box("stscl_bias", "IREF")[::2]) / 2,
             BIAS_Y + template.pin_box("stscl_bias", "IREF")[3]),
            ("VSWREF", BIAS_X + sum(template.pin_box("stscl_bias", "VSWREF")[::2]) / 2,
             BIAS_Y + template.pin_box("stscl_bias", "VSWREF")[3])):
        canvas.rect("Metal2", x - half, start, x + half, height)
        canvas.label("Metal2", pin, x - half, height - PIN_LENGTH, x + half, height)


# ---------------------------------------------------------------- assemble ---

def assemble():
    kit.load_kit()
    layout = db.Layout()
    layout.dbu = template.DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(NAME)
    canvas = Canvas(layout, top)
    width = template.cell_width(NAME)
    height = template.cell_height(NAME)
    canvas.rect("prBoundary", 0, 0, width, height)

    slice_cell = slice_leaf(layout)
    ends, turns = turn_columns(layout, slice_cell)
    for bit in range(BITS):
        top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(0, um(bit * template.CELL_HEIGHT))))
        stubs(canvas, layout, slice_cell, bit, ends, turns)
    bias = bias_leaf(layout)
    top.insert(db.CellInstArray(bias.cell_index(), db.Trans(um(BIAS_X), um(BIAS_Y))))

    bias_lines(canvas)
    supplies(canvas)
    edge_pins(canvas, height)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of stscl_add8")
    parser.add_argument("-o", "--out", default="build/gds/stscl_add8.gds")
    args = parser.parse_args(argv)
    layout, _ = assemble()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"assemble_add8.py: {NAME} -> {args.out}")


if __name__ == "__main__":
    main()
