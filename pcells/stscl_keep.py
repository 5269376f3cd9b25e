# ----------------------------------------------------------------------------
# stscl_keep.py                    state keeper PCell
# ----------------------------------------------------------------------------
import rowcell
from rowcell import Geometry
from rows import Device

NAME = "stscl_keep"

# -------------------------------------------------------------- devices ---

#          name   kind    d      g       s      b      w     l     ng
NMOS = [
    Device("MKT", "nmos", "TK",  "VBN0", "VSS", "VSS", 0.3,  0.13),
    Device("MKA", "nmos", "Q_N", "Q",    "TK",  "VSS", 0.5,  0.13),
    Device("MKB", "nmos", "Q",   "Q_N",  "TK",  "VSS", 0.5,  0.13),
]
LOADS = [
    Device("MLQ",  "pmos", "Q",   "VBPL", "VDD", "Q",   0.15, 2.0),
    Device("MLQN", "pmos", "Q_N", "VBPL", "VDD", "Q_N", 0.15, 2.0),
]

# ------------------------------------------------------------- geometry ---

GEOMETRY = Geometry(nmos_y=1.70, pmos_top=1.68, channel=(3.36, 6.72))


# The biases run on the template's rails, away from Q and Q_N.
RAILS = ("VBN0", "VBPL")


def draw(layout, cell):
    wells = [(device.d, [device]) for device in LOADS]
    rowcell.draw(layout, cell, NAME, NMOS, wells, GEOMETRY, rails=RAILS)
