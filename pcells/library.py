# ----------------------------------------------------------------------------
# library.py                       the cedar_slice PCell library
# ----------------------------------------------------------------------------
import importlib
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import arrays    # noqa: E402
import kit       # noqa: E402
import template  # noqa: E402

LIBRARY = "cedar_slice"
CELLS = tuple(template.CELLS)
ARRAYS = tuple(template.ARRAYS)


def module(cell):
    return importlib.import_module(cell)


def draw_leaf(layout, cell):
    top = layout.create_cell(cell)
    module(cell).draw(layout, top)
    return top


def build(cell):
    """A fresh layout holding the static cell, with its kit devices."""
    kit.load_kit()
    layout = db.Layout()
    layout.dbu = template.DBU
    layout.technology_name = "sg13g2"
    if cell in template.ARRAYS:
        top = layout.create_cell(cell)
        arrays.draw(layout, top, cell, draw_leaf)
    else:
        top = draw_leaf(layout, cell)
    return layout, top


class Declaration(db.PCellDeclarationHelper):
    """A fixed library cell as a PCell; it has no parameters."""

    def __init__(self, cell):
        super().__init__()
        self.name = cell

    def display_text_impl(self):
        return self.name

    def produce_impl(self):
        module(self.name).draw(self.layout, self.cell)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "STSCL cells for SG13G2"
        for cell in CELLS:
            self.layout().register_pcell(cell, Declaration(cell))
        self.register(LIBRARY)
