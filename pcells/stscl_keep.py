# ----------------------------------------------------------------------------
# stscl_keep.py                    state keeper PCell
# ----------------------------------------------------------------------------
import dataclasses

import rowcell
from params import Parameter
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

# ------------------------------------------------------------ parameters ---

# The defaults are the library cell of the CDL; other values draw a variant
# for study, as wide as it needs, with no CDL of its own.
PARAMETERS = (
    Parameter("pair_w", 0.5, 0.3,  0.8, "um", "width of the cross-coupled pair"),
    Parameter("tail_w", 0.3, 0.15, 0.6, "um", "width of the tail at VBN0"),
    Parameter("load_l", 2.0, 1.0,  4.0, "um", "length of the loads at VBPL"),
)
DEFAULTS = {parameter.name: parameter.default for parameter in PARAMETERS}


def sized(device, values):
    """A fresh copy of a device with the sizes that the values give its role."""
    w, l = device.w, device.l
    if device.name in ("MKA", "MKB"):
        w = values["pair_w"]
    elif device.name == "MKT":
        w = values["tail_w"]
    elif device.kind == "pmos":
        l = values["load_l"]
    return dataclasses.replace(device, w=w, l=l, ports={})


def draw(layout, cell, **given):
    values = {**DEFAULTS, **given}
    nmos = [sized(device, values) for device in NMOS]
    wells = [(device.d, [sized(device, values)]) for device in LOADS]
    return rowcell.draw_sized(layout, cell, NAME, DEFAULTS, values, lambda width: rowcell.draw(
        layout, cell, NAME, nmos, wells, GEOMETRY, rails=RAILS, width=width))
