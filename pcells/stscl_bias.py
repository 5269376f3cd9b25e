# ----------------------------------------------------------------------------
# stscl_bias.py                    bias generator PCell
# ----------------------------------------------------------------------------
import klayout.db as db

import template
from draw import Canvas
from rows import Device, Rows, WELL_MARGIN, WELL_SPACE

NAME = "stscl_bias"

# -------------------------------------------------------------- devices ---

#          name    kind    d       g       s       b       w      l     ng
NMOS = [
    Device("MBN",  "nmos", "CSN",  "VBN",  "VSS",  "VSS",  1.0,   2.0),
    Device("MXN",  "nmos", "IREF", "VDD",  "CSN",  "VSS",  0.5,   0.13),
    Device("MDN",  "nmos", "VBN",  "VBN",  "VSS",  "VSS",  0.3,   0.13),
    Device("MC",   "nmos", "CSC",  "VBN",  "VSS",  "VSS",  1.0,   2.0),
    Device("MXC",  "nmos", "PB",   "VDD",  "CSC",  "VSS",  0.5,   0.13),
    Device("MBK",  "nmos", "NK",   "VBN0", "VSS",  "VSS",  3.0,   0.13, 3),
    Device("MDK",  "nmos", "VBN0", "VBN0", "VSS",  "VSS",  0.3,   0.13),
    Device("MXG",  "nmos", "REPG", "VDD",  "CSG",  "VSS",  0.5,   0.13),
    Device("MTG",  "nmos", "CSG",  "VBN",  "VSS",  "VSS",  1.0,   2.0),
    Device("MIG",  "nmos", "OAG",  "REPG", "TG",   "VSS",  1.0,   1.0),
    Device("MRG",  "nmos", "VBP",  "VSWREF", "TG", "VSS",  1.0,   1.0),
    Device("MSG",  "nmos", "TG",   "VBN",  "VSS",  "VSS",  1.0,   2.0),
    Device("MTK",  "nmos", "REPK", "VBN0", "VSS",  "VSS",  0.3,   0.13),
    Device("MIK",  "nmos", "OAK",  "REPK", "TK",   "VSS",  1.0,   1.0),
    Device("MRK",  "nmos", "VBPL", "VSWREF", "TK", "VSS",  1.0,   1.0),
    Device("MSK",  "nmos", "TK",   "VBN0", "VSS",  "VSS",  0.3,   0.13),
]

# PMOS with their bulk at VDD share one well; each load has a well of its own.
PMOS_VDD = [
    Device("MGN",  "pmos", "VBN",  "CSN",  "IREF", "VDD",  0.15,  2.0),
    Device("MPD",  "pmos", "PB",   "PB",   "VDD",  "VDD",  10.0,  2.0, 4),
    Device("MPO",  "pmos", "NK",   "PB",   "VDD",  "VDD",  1.0,   2.0),
    Device("MGK",  "pmos", "VBN0", "CSC",  "NK",   "VDD",  0.3,   0.13),
    Device("MAG",  "pmos", "OAG",  "OAG",  "VDD",  "VDD",  1.0,   2.0),
    Device("MBG",  "pmos", "VBP",  "OAG",  "VDD",  "VDD",  1.0,   2.0),
    Device("MCG",  "pmos", "VDD",  "VBP",  "VDD",  "VDD",  5.0,   5.0),
    Device("MAK",  "pmos", "OAK",  "OAK",  "VDD",  "VDD",  1.0,   2.0),
    Device("MBK2", "pmos", "VBPL", "OAK",  "VDD",  "VDD",  1.0,   2.0),
    Device("MCK",  "pmos", "VDD",  "VBPL", "VDD",  "VDD",  5.0,   5.0),
]
PMOS_LOADS = [
    Device("MLG",  "pmos", "REPG", "VBP",  "VDD",  "REPG", 0.15,  0.13),
    Device("MLK",  "pmos", "REPK", "VBPL", "VDD",  "REPK", 0.15,  2.0),
]

# ------------------------------------------------------------- geometry ---

NMOS_Y       = 2.00           # NMOS Activ bottom
PMOS_TOP     = 2.00           # PMOS Activ top, below the cell top
CHANNEL      = (4.20, 12.60)  # lowest and highest track
FIRST_X      = 4.50           # clear of the tracks and the data pin columns
GAP          = 0.60
TAP_STEP     = 12.0           # ptap pitch along the VSS strap, for LU.b
WELL_TAP_STEP = 15.0          # n-tap pitch in the VDD well, for LU.a
TAP_CLEAR    = 1.2            # n-tap centre to the next device


def draw(layout, cell):
    canvas = Canvas(layout, cell)
    width = canvas.frame(NAME)
    height = template.cell_height(NAME)
    reserved = {c for _, c in template.TRACKS}
    reserved |= {c for c, _ in template.CELLS[NAME]["pins"].values()}
    rows = Rows(canvas, width, height, NMOS_Y, height - PMOS_TOP, CHANNEL, reserved=reserved)

    # NMOS row
    x = FIRST_X
    for device in NMOS:
        x = rows.place(device, x) + GAP

    # PMOS row: VDD well, then one well for each load
    # The well's n-taps sit between devices, at most WELL_TAP_STEP apart (LU.a).
    x = FIRST_X
    well_left = x - WELL_MARGIN - 0.6
    top = height - template.STRAP_INSET - template.STRAP_WIDTH - 0.05
    tap_y = height - PMOS_TOP - 0.2
    last_tap = -WELL_TAP_STEP
    lowest = height
    for device in PMOS_VDD:
        if x - last_tap > WELL_TAP_STEP - 6.0:
            canvas.ntap(x, tap_y, well=False)
            canvas.wire("Metal1", [(x, tap_y), (x, height - 0.33)])
            last_tap = x
            x += TAP_CLEAR
        x = rows.place(device, x) + GAP
        lowest = min(lowest, height - PMOS_TOP - device.w / device.ng)
    well_right = x - GAP + WELL_MARGIN
    canvas.rect("NWell", well_left, lowest - WELL_MARGIN, well_right, top)

    x = well_right + WELL_SPACE + WELL_MARGIN + 0.1
    for device in PMOS_LOADS:
        left = x
        right = rows.place(device, x)
        drain_x, drain_y = device.ports["d"]
        tap = (right + 0.5, height - PMOS_TOP - 0.2)
        canvas.ntap(*tap, well=False)
        canvas.wire("Metal1", [tap, (tap[0], drain_y), (drain_x * template.GRID_X, drain_y)])
        canvas.rect("NWell", left - WELL_MARGIN, lowest - WELL_MARGIN, tap[0] + 0.42, top)
        x = tap[0] + 0.42 + WELL_SPACE + WELL_MARGIN + 0.1

    # gates tied to VDD reach the strap through the channel
    rows.tie("VDD", x, top=True)

    # pins and the bias tracks meet the channel
    extra = {name: [c] for name, c in template.TRACKS if name in rows.stubs}
    for pin, (c, y) in template.CELLS[NAME]["pins"].items():
        canvas.data_pin(NAME, pin)
        rows.fix(pin, y)
        extra[pin] = [c]
    rows.route(extra)

    # substrate taps along the VSS strap
    tap = 0.3
    while tap < width - 1.0:
        canvas.device("ptap1", tap, 0.12, w="0.78u", l="0.78u")
        tap += TAP_STEP
    return width


class Bias(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return NAME

    def produce_impl(self):
        draw(self.layout, self.cell)
