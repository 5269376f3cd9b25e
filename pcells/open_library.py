# ----------------------------------------------------------------------------
# open_library.py                  cedar_slice PCells in the KLayout GUI
# ----------------------------------------------------------------------------
# Run from KLayout with the kit's technology, for example
#   klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -rm pcells/open_library.py
# With -b and -rd check=1 it places every cell of the library once, with its
# default parameters, in a scratch layout and fails on any that is not the
# template's size.
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import klayout.db as db  # noqa: E402

import library           # noqa: E402
import template          # noqa: E402

library.Library()

if globals().get("check"):
    layout = db.Layout()
    layout.dbu = template.DBU
    layout.technology_name = "sg13g2"
    for name in library.CELLS:
        cell = layout.create_cell(name, library.LIBRARY, {})
        if cell is None:
            raise RuntimeError(f"the {library.LIBRARY} library has no PCell {name}")
        boundary = cell.bbox(layout.layer(189, 0))
        expected = (template.cell_width(name), template.cell_height(name))
        found = (round(boundary.width() * layout.dbu, 3), round(boundary.height() * layout.dbu, 3))
        if found != expected:
            raise RuntimeError(f"{name} from the {library.LIBRARY} library is {found[0]} by {found[1]} um, "
                               f"not the template's {expected[0]} by {expected[1]} um")
        print(f"open_library: {name} {found[0]} x {found[1]} um")
