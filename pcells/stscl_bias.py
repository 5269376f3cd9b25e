# ----------------------------------------------------------------------------
# stscl_bias.py                    bias generator PCell
# ----------------------------------------------------------------------------
import template
from draw import Canvas
from rows import Device, Rows, WELL_MARGIN, WELL_SPACE

NAME = "stscl_bias"

# -------------------------------------------------------------- devices ---

# Multi-finger devices are drawn with the fingers that fit the rows; LVS
# merges parallel fingers, so only w and l are compared with the CDL.
#          name   kind    d       g         s       b       w      l     ng
NMOS = [
    Device("MNT", "nmos", "CSN",  "VBN",    "VSS",  "VSS",  1.0,   2.0),
    Device("MNP", "nmos", "IREF", "VDD",    "CSN",  "VSS",  0.5,   0.13),
    Device("MND", "nmos", "VBN",  "VBN",    "VSS",  "VSS",  1.0,   0.13),
    Device("MCT", "nmos", "CSC",  "VBN",    "VSS",  "VSS",  1.0,   2.0),
    Device("MCP", "nmos", "PB",   "VDD",    "CSC",  "VSS",  0.5,   0.13),
    Device("MKT", "nmos", "NK",   "VBN0",   "VSS",  "VSS",  3.0,   0.13, 10),
    Device("MKD", "nmos", "VBN0", "VBN0",   "VSS",  "VSS",  0.3,   0.13),
    Device("MGT", "nmos", "CSG",  "VBN",    "VSS",  "VSS",  1.0,   2.0),
    Device("MGP", "nmos", "REPG", "VDD",    "CSG",  "VSS",  0.5,   0.13),
    Device("MGS", "nmos", "TG",   "VBN",    "VSS",  "VSS",  0.5,   2.0),
    Device("MGA", "nmos", "OAG",  "REPG",   "TG",   "VSS",  0.5,   0.5),
    Device("MGB", "nmos", "VBP",  "VSWREF", "TG",   "VSS",  0.5,   0.5),
    Device("MLT", "nmos", "REPK", "VBN0",   "VSS",  "VSS",  0.3,   0.13),
    Device("MLS", "nmos", "TK",   "VBN0",   "VSS",  "VSS",  0.3,   0.13),
    Device("MLA", "nmos", "OAK",  "REPK",   "TK",   "VSS",  0.5,   0.5),
    Device("MLB", "nmos", "VBPL", "VSWREF", "TK",   "VSS",  0.5,   0.5),
]

# PMOS with their bulk at VDD share one well; each load has a well of its own.
PMOS_VDD = [
    Device("MNS", "pmos", "VBN",  "CSN",    "IREF", "VDD",  0.5,   0.5),
    Device("MNF", "pmos", "IREF", "VBN",    "IREF", "VDD",  1.0,   4.0),
    Device("MCD", "pmos", "PB",   "PB",     "VDD",  "VDD",  5.0,   2.0, 2),
    Device("MCO", "pmos", "NK",   "PB",     "VDD",  "VDD",  0.5,   2.0),
    Device("MKS", "pmos", "VBN0", "CSC",    "NK",   "VDD",  0.15,  0.13),
    Device("MGM", "pmos", "OAG",  "OAG",    "VDD",  "VDD",  0.5,   2.0),
    Device("MGO", "pmos", "VBP",  "OAG",    "VDD",  "VDD",  0.5,   2.0),
    Device("MGC", "pmos", "VDD",  "VBP",    "VDD",  "VDD",  3.5,   3.5),
    Device("MLM", "pmos", "OAK",  "OAK",    "VDD",  "VDD",  1.0,   2.0),
    Device("MLO", "pmos", "VBPL", "OAK",    "VDD",  "VDD",  1.0,   2.0),
    Device("MLC", "pmos", "VDD",  "VBPL",   "VDD",  "VDD",  5.0,   5.0),
]
PMOS_LOADS = [
    Device("MGL", "pmos", "REPG", "VBP",    "VDD",  "REPG", 0.15,  0.13),
    Device("MLL", "pmos", "REPK", "VBPL",   "VDD",  "REPK", 0.15,  2.0),
]

# ------------------------------------------------------------- geometry ---

NMOS_Y       = 2.00           # NMOS Activ bottom
PMOS_TOP     = 2.00           # PMOS Activ top, below the cell top
CHANNEL      = (4.20, 12.60)  # lowest and highest track
FIRST_X      = 1.30           # devices may sit under the tracks; their stubs may not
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

    # gates tied to VDD reach the strap through the channel
    rows.tie("VDD", well_right - 1.0, top=True)

    x = well_right + WELL_SPACE + WELL_MARGIN + 0.1
    for device in PMOS_LOADS:
        left = x
        right = rows.place(device, x)
        drain_x, drain_y = device.ports["d"]
        tap = (right + 0.5, height - PMOS_TOP - 0.2)
        canvas.ntap(*tap, well=False)
        canvas.wire("Metal1", [tap, (tap[0], drain_y), (drain_x * template.GRID_X, drain_y)])
        canvas.rect("NWell", left - WELL_MARGIN, lowest - WELL_MARGIN, tap[0] + 0.42, top)
        drawn = tap[0] + 0.42
        x = drawn + WELL_SPACE + WELL_MARGIN + 0.1

    # pins and the bias tracks meet the channel
    extra = {name: [c] for name, c in template.TRACKS if name in rows.stubs}
    for pin, (c, y) in template.CELLS[NAME]["pins"].items():
        canvas.data_pin(NAME, pin)
        rows.fix(pin, y)
        extra[pin] = [c]
    rows.route(extra)

    drawn = max(drawn, rows.width_used())
    if drawn > width - template.WELL_EDGE_KEEPOUT:
        raise ValueError(f"{NAME} needs {drawn:.2f} um of its {width:.2f} um width")

    # substrate taps along the VSS strap
    tap = 0.3
    while tap < width - 1.0:
        canvas.device("ptap1", tap, 0.12, w="0.78u", l="0.78u")
        tap += TAP_STEP
    return width

