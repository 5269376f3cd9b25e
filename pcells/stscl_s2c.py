# ----------------------------------------------------------------------------
# stscl_s2c.py                     SCL-to-CMOS converter PCell
# ----------------------------------------------------------------------------
import rowcell
from rowcell import Geometry
from rows import Device

NAME = "stscl_s2c"

# -------------------------------------------------------------- devices ---

# MT, MLN, MLP, MNO and MPO are drawn in fingers; LVS merges them.
#          name   kind    d     g      s      b      w     l     ng
NMOS = [
    Device("MT",  "nmos", "CS", "VBN", "VSS", "VSS", 1.0,  2.0,  2),
    Device("MA",  "nmos", "XA", "A_N", "CS",  "VSS", 0.5,  0.13),
    Device("MAN", "nmos", "XB", "A",   "CS",  "VSS", 0.5,  0.13),
    Device("MND", "nmos", "XN", "XN",  "VSS", "VSS", 0.5,  0.5),
    Device("MNO", "nmos", "O",  "XN",  "VSS", "VSS", 1.0,  0.5,  2),
    Device("MEN", "nmos", "Y",  "O",   "SN",  "VSS", 0.15, 0.13),
    Device("MFN", "nmos", "SN", "W",   "VSS", "VSS", 0.15, 0.13),
    Device("MLN", "nmos", "SN", "VBN", "VSS", "VSS", 3.0,  0.5,  6),
    Device("MWN", "nmos", "W",  "Y",   "VSS", "VSS", 0.15, 0.13),
    Device("MZN", "nmos", "Z",  "W",   "VSS", "VSS", 0.3,  0.13),
]
PMOS = [
    Device("MPA", "pmos", "XA", "XA",  "VDD", "VDD", 1.0,  0.5),
    Device("MPB", "pmos", "XB", "XB",  "VDD", "VDD", 1.0,  0.5),
    Device("MPO", "pmos", "O",  "XA",  "VDD", "VDD", 2.0,  0.5,  2),
    Device("MPM", "pmos", "XN", "XB",  "VDD", "VDD", 1.0,  0.5),
    Device("MLP", "pmos", "SP", "VBP", "VDD", "VDD", 2.0,  0.13, 3),
    Device("MFP", "pmos", "SP", "W",   "VDD", "VDD", 0.3,  0.13),
    Device("MEP", "pmos", "Y",  "O",   "SP",  "VDD", 0.3,  0.13),
    Device("MWP", "pmos", "W",  "Y",   "VDD", "VDD", 0.3,  0.13),
    Device("MZP", "pmos", "Z",  "W",   "VDD", "VDD", 0.6,  0.13),
]

# The biases and the output span the cell: they run on Metal3.
UPPER = ("VBP", "VBN", "Z")

# ------------------------------------------------------------- geometry ---

GEOMETRY = Geometry(nmos_y=1.70, pmos_top=1.64, channel=(3.08, 6.44))


def draw(layout, cell):
    rowcell.draw(layout, cell, NAME, NMOS, [("VDD", PMOS)], GEOMETRY, upper=UPPER)
