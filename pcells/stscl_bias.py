# ----------------------------------------------------------------------------
# stscl_bias.py                    bias generator PCell
# ----------------------------------------------------------------------------
import rowcell
from rowcell import Geometry
from rows import Device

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
    Device("MGL", "pmos", "REPG", "VBP",    "VDD",  "REPG", 0.3,   0.7),
    Device("MLL", "pmos", "REPK", "VBPL",   "VDD",  "REPK", 0.15,  2.0),
]

# ------------------------------------------------------------- geometry ---

GEOMETRY = Geometry(nmos_y=2.00, pmos_top=2.00, channel=(4.20, 12.60))


def draw(layout, cell):
    wells = [("VDD", PMOS_VDD)] + [(device.d, [device]) for device in PMOS_LOADS]
    rowcell.draw(layout, cell, NAME, NMOS, wells, GEOMETRY, vdd_tie=True)
