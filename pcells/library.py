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
import params    # noqa: E402
import template  # noqa: E402

LIBRARY = "cedar_slice"
CELLS = tuple(cell for cell, entry in template.CELLS.items() if "generator" not in entry)
ARRAYS = tuple(template.ARRAYS)


def module(cell):
    return importlib.import_module(cell)


def parameters(cell):
    """The declared parameters of a cell, none for a fixed one."""
    return tuple(getattr(module(cell), "PARAMETERS", ()))


def draw_leaf(layout, cell, **given):
    values = params.resolve(cell, parameters(cell), given)
    top = layout.create_cell(cell)
    module(cell).draw(layout, top, **values)
    return top


def build(cell, **given):
    """A fresh layout holding the static cell, with its kit devices.

    Parameters other than a cell's declared ones, or outside their ranges,
    raise ParameterError before anything is drawn.
    """
    if cell not in template.CELLS and cell not in template.ARRAYS:
        raise params.ParameterError(f"{cell} is not a cell of the template")
    kit.load_kit()
    layout = db.Layout()
    layout.dbu = template.DBU
    layout.technology_name = "sg13g2"
    if cell in template.ARRAYS:
        params.resolve(cell, (), given)
        top = layout.create_cell(cell)
        arrays.draw(layout, top, cell, draw_leaf)
    else:
        top = draw_leaf(layout, cell, **given)
    return layout, top


def place(layout, cell, **given):
    """A variant of the library's PCell in a layout, after checking the parameters.

    KLayout's own create_cell drops a parameter name that the PCell does not
    declare, so the names and ranges are checked here first.
    """
    values = params.resolve(cell, parameters(cell), given)
    if db.Library.library_by_name(LIBRARY) is None:
        Library()
    variant = layout.create_cell(cell, LIBRARY, values)
    if variant is None:
        raise params.ParameterError(f"the {LIBRARY} library has no PCell {cell}")
    return variant


class Declaration(db.PCellDeclarationHelper):
    """A library cell as a PCell, with the cell's declared parameters."""

    def __init__(self, cell):
        super().__init__()
        self.library_cell = cell
        for parameter in parameters(cell):
            self.param(parameter.name, self.TypeDouble,
                       f"{parameter.description} ({parameter.low:g} to {parameter.high:g} {parameter.unit})",
                       default=parameter.default, unit=parameter.unit)

    def display_text_impl(self):
        return self.library_cell

    def values(self):
        cell = self.library_cell
        return params.resolve(cell, parameters(cell),
                              {parameter.name: getattr(self, parameter.name) for parameter in parameters(cell)})

    def produce_impl(self):
        # KLayout keeps the error on the instance and draws nothing.
        module(self.library_cell).draw(self.layout, self.cell, **self.values())


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "STSCL cells for SG13G2"
        for cell in CELLS:
            self.layout().register_pcell(cell, declaration(cell))
        self.register(LIBRARY)


def declaration(cell):
    """The declaration of one cell, of a class of its own.

    KLayout keeps each parameter as a descriptor on the declaration's class,
    so cells that share a class would read each other's parameters.
    """
    return type(f"Declaration_{cell}", (Declaration,), {})(cell)
