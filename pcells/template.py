# ----------------------------------------------------------------------------
# template.py                      cell template of the STSCL library
# ----------------------------------------------------------------------------
"""One table of the cell template.

The PCells, the LEF writer, the pin check and doc/template.rst read their
numbers from here and nowhere else.  Lengths are in um.
"""

# ------------------------------------------------------------------ grid ---

ROW_STEP     = 0.42
CELL_ROWS    = 24
CELL_HEIGHT  = 10.08          # CELL_ROWS * ROW_STEP, the bit pitch
GRID_X       = 0.48           # Metal2 track pitch and cell width unit
DBU          = 0.001

# ---------------------------------------------------------------- straps ---

STRAP_WIDTH  = 0.44           # Metal1 VDD and VSS straps
STRAP_INSET  = 0.11           # from the top and bottom edges

# -------------------------------------------------------- Metal2 tracks ---

# Bias and clock tracks run the full height at these columns of GRID_X,
# counted from the cell's left edge. A VSS track shields the clock tracks
# from the bias tracks, and the column after CKB stays empty, so that no
# clock track runs beside a bias track or a data pin.
TRACK_WIDTH  = 0.20
TRACKS = (
    ("VBP",  1),
    ("VBPL", 2),
    ("VBN",  3),
    ("VBN0", 4),
    ("VSS",  5),
    ("CK",   6),
    ("CKB",  7),
)
CLOCK_TRACKS = ("CK", "CKB")
SHIELD_TRACK = "VSS"

# -------------------------------------------------------------- data pins ---

PIN_WIDTH    = 0.20           # Metal2
PIN_LENGTH   = 0.84           # two Metal1 rows
FIRST_DATA_COLUMN = 9

# ------------------------------------------------------------------ rails ---

# The clocked cells carry their clock and bias nets along Metal3 rails near
# the straps instead of through the wiring channel, each at this centre y.
# CK and CKB lie over the straps, and a rail of the strap's own net lies
# between each clock and the bias rails, so a clock rail has no other
# neighbour. Stubs cross the rails at right angles only.
RAIL_WIDTH   = 0.20
RAILS = (
    ("CK",   0.33),
    ("VSS",  0.75),
    ("VBN",  1.17),
    ("VBN0", 1.59),
    ("VBPL", 8.49),
    ("VBP",  8.91),
    ("VDD",  9.33),
    ("CKB",  9.75),
)

# ----------------------------------------------------------------- wells ---

# Every well is kept this far inside the left and right edges, so that two
# wells of different nets in neighbouring cells keep NW.b1 (1.8 um).
WELL_EDGE_KEEPOUT = 0.90

# ------------------------------------------------------------------ taps ---

TAP_RULES = (
    ("ptap1 to VSS",    "every cell"),
    ("n-tap to VDD",    "every cell with a VDD well"),
    ("n-tap to output", "every output well"),
)

# ----------------------------------------------------------------- cells ---

# Width in columns of GRID_X, height in bit pitches, whether the six tracks
# run through, and each data pin as (column, centre y) or (column, centre y,
# access).  stscl_nfit is a test device, never abutted.
#
# A pin's access is one of ACCESS.  A pin without its own takes "bottom" or
# "top" when its template box touches that edge, and otherwise the cell's
# "access", by default "metal2".  A cell may shift its tracks right by
# "track_offset" columns.  "crossed" names two tracks that swap columns at
# each of the cell's "crossings" (1 by default), so that after an odd number
# each of them leaves the top edge in the other's column.
#
# The slice's tracks are the adder's, moved right by its spine columns, and
# its two clocks cross once. The macro is drawn by its generator in flow/,
# not by a PCell, and its operand and sum pins are reached on Metal3 from its
# right edge.
CELLS = {
    "stscl_nfit": {
        "columns": 12,
        "rows": 1,
        "tracks": False,
        "pins": {"D": (7, 5.04), "G": (9, 5.04), "S": (11, 5.04)},
    },
    "stscl_buf": {
        "columns": 16,
        "rows": 1,
        "tracks": True,
        "pins": {"A": (9, 3.405), "A_N": (14, 3.405),
                 "Y": (11, 4.65), "Y_N": (10, 4.20)},
    },
    "stscl_keep": {
        "columns": 31,
        "rows": 1,
        "tracks": True,
        "pins": {"Q": (9, 5.04), "Q_N": (10, 5.46)},
    },
    "stscl_fa": {
        "columns": 156,
        "rows": 1,
        "tracks": True,
        "pins": {"A": (9, 3.50), "A_N": (10, 4.34), "B": (11, 3.92), "B_N": (12, 4.76),
                 "CI": (95, 0.42), "CI_N": (96, 0.42),
                 "CO": (95, 9.66), "CO_N": (96, 9.66),
                 "S": (62, 5.18), "S_N": (63, 5.60)},
    },
    "stscl_s2c": {
        "columns": 70,
        "rows": 1,
        "tracks": True,
        "pins": {"A": (9, 3.92), "A_N": (10, 4.76), "Z": (11, 5.60)},
    },
    "stscl_bias": {
        "columns": 149,
        "rows": 2,
        "tracks": True,
        "pins": {"IREF": (9, 8.40), "VSWREF": (10, 8.82)},
    },
}


# ---------------------------------------------------------- slice, macro ---

# The slice and the macro follow from their leaves. The slice holds a spine
# column pair at each edge around its leaves; the macro stacks BITS slices and
# sets the bias cell over the top bit, right of the carry columns. Its
# operand and sum pins lie in the last columns, each on the Metal3 track of
# its stub, at a height above the bottom of its bit's row.
SPINE_COLUMNS = 2
SLICE_LEAVES  = ("stscl_fa", "stscl_buf", "stscl_s2c")
BITS          = 8
MACRO_PINS    = (("Z", 5.76), ("B_N", 6.24), ("B", 6.72), ("A_N", 7.20), ("A", 7.68))


def leaf_column(leaf):
    """Left column of a leaf in the slice."""
    column = SPINE_COLUMNS
    for name in SLICE_LEAVES:
        if name == leaf:
            return column
        column += CELLS[name]["columns"]
    raise KeyError(leaf)


def slice_entry():
    fa, s2c = leaf_column("stscl_fa"), leaf_column("stscl_s2c")
    pins = {pin: (fa + column, y) for pin, (column, y) in CELLS["stscl_fa"]["pins"].items()
            if pin not in ("S", "S_N")}
    column, y = CELLS["stscl_s2c"]["pins"]["Z"]
    pins["Z"] = (s2c + column, y)
    return {
        "columns": s2c + CELLS["stscl_s2c"]["columns"] + SPINE_COLUMNS,
        "rows": 1,
        "tracks": True,
        "track_offset": fa,
        "crossed": ("CK", "CKB"),
        "pins": pins,
    }


def macro_entry(slice_cell):
    bias_column = max(slice_cell["pins"]["CI_N"][0], slice_cell["pins"]["CO_N"][0]) + 2
    columns = max(slice_cell["columns"], bias_column + CELLS["stscl_bias"]["columns"])
    top = round((BITS + CELLS["stscl_bias"]["rows"]) * CELL_HEIGHT, 3)
    pins = {}
    for bit in range(BITS):
        for index, (pin, y) in enumerate(MACRO_PINS):
            pins[f"{pin}{bit}"] = (columns - len(MACRO_PINS) + index, round(bit * CELL_HEIGHT + y, 3))
    for pin in ("CI", "CI_N"):
        pins[pin] = slice_cell["pins"][pin]
    for pin in ("CK", "CKB"):
        pins[pin] = (dict(TRACKS)[pin] + slice_cell["track_offset"], round(PIN_LENGTH / 2, 3))
    for pin in ("CO", "CO_N"):
        pins[pin] = (slice_cell["pins"][pin][0], round(top - PIN_LENGTH / 2, 3))
    for pin, (column, _) in CELLS["stscl_bias"]["pins"].items():
        pins[pin] = (bias_column + column, round(top - PIN_LENGTH / 2, 3))
    return {
        "columns": columns,
        "rows": BITS + CELLS["stscl_bias"]["rows"],
        "tracks": False,
        "generator": "flow/assemble_add8.py",
        "access": "metal3_right",
        "bias_column": bias_column,
        "pins": pins,
    }


CELLS["fa_slice"] = slice_entry()
CELLS["stscl_add8"] = macro_entry(CELLS["fa_slice"])


# Arrays of one cell, drawn only to prove abutment: (cell, rows, columns).
# Rows stack without flipping; columns abut side by side.
ARRAYS = {
    "stscl_buf_stack2": ("stscl_buf", 2, 1),
    "stscl_buf_row2":   ("stscl_buf", 1, 2),
}


# ----------------------------------------------------------- pin access ---

# How the neighbour or the router reaches a data pin: a free Metal2 column to
# both edges, the bottom or top edge by abutment, or a Metal3 track from the
# right edge of a macro.
ACCESS = ("metal2", "bottom", "top", "metal3_right")

# Metal3 tracks of OpenROAD on ihp-sg13g2 (make_tracks), on which the macro's
# edge pins lie.
METAL3_PITCH  = 0.48
METAL3_OFFSET = 0.0

# ---------------------------------------------------------------- access ---

def column_x(column):
    """Centre x of a Metal2 column."""
    return round(column * GRID_X, 3)


def cell_width(cell):
    return round(CELLS[cell]["columns"] * GRID_X, 3)


def cell_height(cell):
    return round(CELLS[cell]["rows"] * CELL_HEIGHT, 3)


def track_x(name, offset=0):
    return column_x(dict(TRACKS)[name] + offset)


def strap_box(name, width, height=CELL_HEIGHT):
    """(x0, y0, x1, y1) of the VDD or VSS strap."""
    if name == "VSS":
        return (0.0, STRAP_INSET, width, round(STRAP_INSET + STRAP_WIDTH, 3))
    if name == "VDD":
        top = round(height - STRAP_INSET, 3)
        return (0.0, round(top - STRAP_WIDTH, 3), width, top)
    raise KeyError(name)


def pin_place(cell, pin):
    """(column, centre y) of a data pin."""
    place = CELLS[cell]["pins"][pin]
    if len(place) not in (2, 3):
        raise ValueError(f"pin {pin} of {cell} is {place!r}")
    return place[0], place[1]


def pin_access(cell, pin):
    """Access kind of a data pin, one of ACCESS."""
    column, y = pin_place(cell, pin)
    place = CELLS[cell]["pins"][pin]
    if len(place) == 3:
        return place[2]
    if round(y - PIN_LENGTH / 2, 3) <= 0:
        return "bottom"
    if round(y + PIN_LENGTH / 2, 3) >= cell_height(cell):
        return "top"
    return CELLS[cell].get("access", "metal2")


def pin_box(cell, pin):
    """(x0, y0, x1, y1) of a data pin on Metal2."""
    column, y = pin_place(cell, pin)
    x = column_x(column)
    return (round(x - PIN_WIDTH / 2, 3), round(y - PIN_LENGTH / 2, 3),
            round(x + PIN_WIDTH / 2, 3), round(y + PIN_LENGTH / 2, 3))


def rail_y(name):
    return dict(RAILS)[name]


def track_box(name, height=CELL_HEIGHT, offset=0):
    x = track_x(name, offset)
    return (round(x - TRACK_WIDTH / 2, 3), 0.0,
            round(x + TRACK_WIDTH / 2, 3), height)
