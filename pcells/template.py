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
    "fa_slice": {
        "columns": 246,
        "rows": 1,
        "tracks": True,
        "track_offset": 2,
        "crossed": ("CK", "CKB"),
        "pins": {"A": (11, 3.50), "A_N": (12, 4.34), "B": (13, 3.92), "B_N": (14, 4.76),
                 "CI": (97, 0.42), "CI_N": (98, 0.42),
                 "CO": (97, 9.66), "CO_N": (98, 9.66),
                 "Z": (185, 5.60)},
    },
    "stscl_bias": {
        "columns": 149,
        "rows": 2,
        "tracks": True,
        "pins": {"IREF": (9, 8.40), "VSWREF": (10, 8.82)},
    },
    "stscl_add8": {
        "columns": 249,
        "rows": 10,
        "tracks": False,
        "generator": "flow/assemble_add8.py",
        "access": "metal3_right",
        "pins": {"A0": (248, 7.68), "A_N0": (247, 7.2), "B0": (246, 6.72), "B_N0": (245, 6.24), "Z0": (244, 5.76),
                 "A1": (248, 17.76), "A_N1": (247, 17.28), "B1": (246, 16.8), "B_N1": (245, 16.32), "Z1": (244, 15.84),
                 "A2": (248, 27.84), "A_N2": (247, 27.36), "B2": (246, 26.88), "B_N2": (245, 26.4), "Z2": (244, 25.92),
                 "A3": (248, 37.92), "A_N3": (247, 37.44), "B3": (246, 36.96), "B_N3": (245, 36.48), "Z3": (244, 36.0),
                 "A4": (248, 48.0), "A_N4": (247, 47.52), "B4": (246, 47.04), "B_N4": (245, 46.56), "Z4": (244, 46.08),
                 "A5": (248, 58.08), "A_N5": (247, 57.6), "B5": (246, 57.12), "B_N5": (245, 56.64), "Z5": (244, 56.16),
                 "A6": (248, 68.16), "A_N6": (247, 67.68), "B6": (246, 67.2), "B_N6": (245, 66.72), "Z6": (244, 66.24),
                 "A7": (248, 78.24), "A_N7": (247, 77.76), "B7": (246, 77.28), "B_N7": (245, 76.8), "Z7": (244, 76.32),
                 "CI": (97, 0.42), "CI_N": (98, 0.42), "CK": (8, 0.42), "CKB": (9, 0.42),
                 "CO": (97, 100.38), "CO_N": (98, 100.38), "IREF": (109, 100.38), "VSWREF": (110, 100.38)},
    },
}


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
