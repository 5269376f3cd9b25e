# ----------------------------------------------------------------------------
# stscl_fa.py                      clocked STSCL full adder PCell
# ----------------------------------------------------------------------------
import dataclasses

import rowcell
import template
from params import Parameter
from rowcell import Geometry
from rows import Device

NAME = "stscl_fa"

# -------------------------------------------------------------- devices ---

# The tails are drawn as two fingers of 0.5 um to keep the NMOS row low;
# LVS merges the fingers. Each keeper is drawn flat, its loads in the wells
# of the outputs it holds.
#          name     kind    d       g       s       b       w     l     ng
SUM = [
    Device("MST",   "nmos", "STL",  "VBN",  "VSS",  "VSS",  1.0,  2.0,  2),
    Device("MSK",   "nmos", "ST",   "CK",   "STL",  "VSS",  0.15, 0.13),
    Device("MSC1",  "nmos", "SC1",  "CI",   "ST",   "VSS",  0.5,  0.13),
    Device("MSC0",  "nmos", "SC0",  "CI_N", "ST",   "VSS",  0.5,  0.13),
    Device("MSB11", "nmos", "SE",   "B",    "SC1",  "VSS",  0.5,  0.13),
    Device("MSB10", "nmos", "SO",   "B_N",  "SC1",  "VSS",  0.5,  0.13),
    Device("MSB01", "nmos", "SO",   "B",    "SC0",  "VSS",  0.5,  0.13),
    Device("MSB00", "nmos", "SE",   "B_N",  "SC0",  "VSS",  0.5,  0.13),
    Device("MSAE1", "nmos", "SIN",  "A",    "SE",   "VSS",  0.5,  0.13),
    Device("MSAE0", "nmos", "SI",   "A_N",  "SE",   "VSS",  0.5,  0.13),
    Device("MSAO1", "nmos", "SI",   "A",    "SO",   "VSS",  0.5,  0.13),
    Device("MSAO0", "nmos", "SIN",  "A_N",  "SO",   "VSS",  0.5,  0.13),
    Device("MSO",   "nmos", "S",    "CK",   "SI",   "VSS",  0.15, 0.13),
    Device("MSON",  "nmos", "S_N",  "CK",   "SIN",  "VSS",  0.15, 0.13),
    Device("KST",   "nmos", "KSC",  "VBN0", "VSS",  "VSS",  0.3,  0.13),
    Device("KSQ",   "nmos", "S_N",  "S",    "KSC",  "VSS",  0.5,  0.13),
    Device("KSQN",  "nmos", "S",    "S_N",  "KSC",  "VSS",  0.5,  0.13),
]
CARRY = [
    Device("MCT",   "nmos", "CTL",  "VBN",  "VSS",  "VSS",  1.0,  2.0,  2),
    Device("MCK",   "nmos", "CT",   "CK",   "CTL",  "VSS",  0.15, 0.13),
    Device("MCA1",  "nmos", "CA1",  "A",    "CT",   "VSS",  0.5,  0.13),
    Device("MCA0",  "nmos", "CA0",  "A_N",  "CT",   "VSS",  0.5,  0.13),
    Device("MCB11", "nmos", "CIN",  "B",    "CA1",  "VSS",  0.5,  0.13),
    Device("MCB10", "nmos", "CX",   "B_N",  "CA1",  "VSS",  0.5,  0.13),
    Device("MCB01", "nmos", "CX",   "B",    "CA0",  "VSS",  0.5,  0.13),
    Device("MCB00", "nmos", "CIP",  "B_N",  "CA0",  "VSS",  0.5,  0.13),
    Device("MCC1",  "nmos", "CIN",  "CI",   "CX",   "VSS",  0.5,  0.13),
    Device("MCC0",  "nmos", "CIP",  "CI_N", "CX",   "VSS",  0.5,  0.13),
    Device("MCO",   "nmos", "CO",   "CK",   "CIP",  "VSS",  0.15, 0.13),
    Device("MCON",  "nmos", "CO_N", "CK",   "CIN",  "VSS",  0.15, 0.13),
    Device("KCT",   "nmos", "KCC",  "VBN0", "VSS",  "VSS",  0.3,  0.13),
    Device("KCQ",   "nmos", "CO_N", "CO",   "KCC",  "VSS",  0.5,  0.13),
    Device("KCQN",  "nmos", "CO",   "CO_N", "KCC",  "VSS",  0.5,  0.13),
]
# Each tree's supply switches and output wells sit over that tree.
SUM_WELLS = [
    ("VDD",  [Device("MSH",  "pmos", "SP",   "CKB",  "VDD", "VDD",  0.15, 0.13),
              Device("MSHN", "pmos", "SPN",  "CKB",  "VDD", "VDD",  0.15, 0.13)]),
    ("S",    [Device("MSL",  "pmos", "S",    "VBP",  "SP",  "S",    0.3,  0.7),
              Device("KSL",  "pmos", "S",    "VBPL", "VDD", "S",    0.15, 2.0)]),
    ("S_N",  [Device("MSLN", "pmos", "S_N",  "VBP",  "SPN", "S_N",  0.3,  0.7),
              Device("KSLN", "pmos", "S_N",  "VBPL", "VDD", "S_N",  0.15, 2.0)]),
]
CARRY_WELLS = [
    ("VDD",  [Device("MCH",  "pmos", "CP",   "CKB",  "VDD", "VDD",  0.15, 0.13),
              Device("MCHN", "pmos", "CPN",  "CKB",  "VDD", "VDD",  0.15, 0.13)]),
    ("CO",   [Device("MCL",  "pmos", "CO",   "VBP",  "CP",  "CO",   0.3,  0.7),
              Device("KCL",  "pmos", "CO",   "VBPL", "VDD", "CO",   0.15, 2.0)]),
    ("CO_N", [Device("MCLN", "pmos", "CO_N", "VBP",  "CPN", "CO_N", 0.3,  0.7),
              Device("KCLN", "pmos", "CO_N", "VBPL", "VDD", "CO_N", 0.15, 2.0)]),
]
SUM_X   = 24.0                # left edge of the sum tree's wells
CARRY_X = 44.0                # left edge of the carry tree's wells

# The inputs span the cell on Metal3 tracks of the channel. The clocks and
# the biases run on the template's rails, away from every data net.
UPPER = ("A", "A_N", "B", "B_N", "CI", "CI_N")
RAILS = ("CK", "CKB", "VBN", "VBN0", "VBP", "VBPL")

# ------------------------------------------------------------- geometry ---

GEOMETRY = Geometry(nmos_y=2.12, pmos_top=1.64, channel=(3.50, 7.28))

# ------------------------------------------------------------ parameters ---

# The defaults are the library cell of the CDL; other values draw a variant
# for study, as wide as it needs, with no CDL of its own. The ranges are
# those that the row builder draws: wider trees bring their pads into the
# channel, and other sizes of the loads in the PMOS row leave the outputs
# no order of tracks beside the sum pins.
PARAMETERS = (
    Parameter("tree_w",   0.5,  0.3,  0.5,  "um", "width of every tree device"),
    Parameter("tail_l",   2.0,  1.0,  2.0,  "um", "length of both tails"),
)
DEFAULTS = {parameter.name: parameter.default for parameter in PARAMETERS}

TREE         = {"MSC1", "MSC0", "MSB11", "MSB10", "MSB01", "MSB00", "MSAE1", "MSAE0", "MSAO1", "MSAO0",
                "MCA1", "MCA0", "MCB11", "MCB10", "MCB01", "MCB00", "MCC1", "MCC0"}
TAILS        = {"MST", "MCT"}


def sized(device, values):
    """A fresh copy of a device with the sizes that the values give its role."""
    w, l = device.w, device.l
    if device.name in TREE:
        w = values["tree_w"]
    elif device.name in TAILS:
        l = values["tail_l"]
    return dataclasses.replace(device, w=w, l=l, ports={})


def draw(layout, cell, **given):
    values = {**DEFAULTS, **given}
    size = lambda devices: [sized(device, values) for device in devices]
    wells = ([("VDD", size(SUM_WELLS[0][1]), SUM_X)] + [(net, size(devices)) for net, devices in SUM_WELLS[1:]]
             + [("VDD", size(CARRY_WELLS[0][1]), CARRY_X)] + [(net, size(devices)) for net, devices in CARRY_WELLS[1:]])
    # The carry tree is drawn mirrored, so that both trees' outputs, keepers
    # and wells meet in the middle of the cell.
    nmos = size(SUM + CARRY[::-1])
    return rowcell.draw_sized(layout, cell, NAME, DEFAULTS, values, lambda width: rowcell.draw(
        layout, cell, NAME, nmos, wells, GEOMETRY, upper=UPPER, rails=RAILS, width=width))
