#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pin_check.py                     LEF pins against the cell template
# ----------------------------------------------------------------------------
"""Pins of every committed block LEF against the template table."""

import argparse
import importlib.util
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import NamedTuple

ROOT          = Path(__file__).resolve().parent.parent
TEMPLATE_PATH = ROOT / "pcells" / "template.py"
LEF_DIR       = ROOT / "lef"
KIT           = "ihp-sg13g2"
RULES_FILE    = "libs.tech/klayout/tech/drc/docs/main_rules.md"

# Metal2 and Metal3 spacing and the Metal3 width, from the kit's rule table
RULES         = {"M2.b": "metal2_space", "M3.a": "metal3_width",
                 "M3.b": "metal3_space"}

SUPPLIES      = ("VDD", "VSS")
SCALE         = 1000          # LEF coordinates are given to 0.001 um


class CheckError(Exception):
    """An input from which the check cannot judge a cell."""


# ----------------------------------------------------------------- units ---

def to_dbu(text, where):
    try:
        value = Decimal(text) * SCALE
    except InvalidOperation:
        raise CheckError(f"{where}: '{text}' is no number") from None
    if not value.is_finite():
        raise CheckError(f"{where}: '{text}' is no number")
    if value != value.to_integral_value():
        raise CheckError(f"{where}: {text} is finer than 0.001 um")
    return int(value)


def dbu(micrometres):
    return round(micrometres * SCALE)


def um(value):
    return f"{value / SCALE:.3f}"


def column_of(x_dbu, grid):
    """Column of a centre x, or None off the grid."""
    return x_dbu // grid if x_dbu % grid == 0 else None


# ----------------------------------------------------------------- rules ---

def rules_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's rule table "
                         "cannot be read")
    return Path(root) / KIT / RULES_FILE


def read_rules(path):
    """Metal2 spacing, Metal3 width and Metal3 spacing in dbu."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the kit's rule table {path}: "
                         f"{error}") from None

    found = {}
    for number, line in enumerate(lines, 1):
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) < 4 or cells[1] not in RULES:
            continue
        if cells[1] in found:
            raise CheckError(f"{path} line {number}: rule {cells[1]} is "
                             f"given twice")
        found[cells[1]] = to_dbu(cells[3], f"{path} line {number}")

    missing = [rule for rule in RULES if rule not in found]
    if missing:
        raise CheckError(f"{path} gives no rule {', '.join(missing)}")
    for rule, value in found.items():
        if value <= 0:
            raise CheckError(f"{path}: rule {rule} is {um(value)} um")
    return {RULES[rule]: value for rule, value in found.items()}


# -------------------------------------------------------------- template ---

def load_template(path=TEMPLATE_PATH):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"template table {path} is missing")
    spec = importlib.util.spec_from_file_location("template", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_entry(template, cell):
    """The table's entry of a cell, checked for every key the check reads."""
    entry = template.CELLS[cell]
    for key in ("columns", "rows", "tracks", "pins"):
        if key not in entry:
            raise CheckError(f"the template gives {cell} no '{key}'")
    for pin in entry["pins"]:
        try:
            template.pin_place(cell, pin)
            kind = template.pin_access(cell, pin)
        except (TypeError, ValueError):
            raise CheckError(f"the template gives pin {pin} "
                             f"{entry['pins'][pin]!r}, not (column, y) or "
                             f"(column, y, access)") from None
        if kind not in template.ACCESS:
            raise CheckError(f"the template gives pin {pin} the unknown "
                             f"access '{kind}'")
    names = [name for name, _ in template.TRACKS]
    crossed = entry.get("crossed")
    if crossed is not None:
        if len(crossed) != 2 or crossed[0] == crossed[1] \
                or any(name not in names for name in crossed):
            raise CheckError(f"the template's crossed tracks {crossed} of "
                             f"{cell} are not two tracks of the template")
        if entry.get("crossings", 1) < 1:
            raise CheckError(f"the template gives {cell} "
                             f"{entry['crossings']} crossings")
    return entry


# ------------------------------------------------------------------- lef ---

class Shape(NamedTuple):
    layer: str
    owner: str            # pin name, or None for OBS
    box: tuple            # (x0, y0, x1, y1) in dbu
    is_rect: bool
    line: int

    def describe(self):
        kind = "RECT" if self.is_rect else "POLYGON bounded by"
        where = f"pin {self.owner}" if self.owner else "OBS"
        return (f"{where} {kind} " + " ".join(um(v) for v in self.box)
                + f" (line {self.line})")


class Macro(NamedTuple):
    name: str
    size: tuple           # (width, height) in dbu
    pins: dict            # name -> list of Shape
    shapes: list          # every Shape, pins and OBS


NAME   = r"[^\s;]+"
NUMBER = r"-?\d+(?:\.\d+)?"
SIMPLE = {
    "top":   (rf"VERSION {NUMBER} ;", r'BUSBITCHARS "[^"]*" ;',
              r'DIVIDERCHAR "[^"]*" ;'),
    "macro": (rf"CLASS {NAME}(?: {NAME})? ;", rf"FOREIGN {NAME} "
              rf"{NUMBER} {NUMBER} ;", rf"SYMMETRY(?: {NAME})+ ;",
              rf"SITE {NAME} ;"),
    "pin":   (rf"DIRECTION {NAME} ;", rf"USE {NAME} ;", rf"SHAPE {NAME} ;"),
}


def shape_of(words, layer, owner, number, where):
    values = [to_dbu(word, where) for word in words[1:-1]]
    if words[0] == "RECT":
        if len(values) != 4:
            raise CheckError(f"{where}: RECT needs four numbers")
        x0, y0, x1, y1 = values
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        return Shape(layer, owner, box, True, number)
    if len(values) < 6 or len(values) % 2:
        raise CheckError(f"{where}: POLYGON needs three points or more")
    xs, ys = values[0::2], values[1::2]
    return Shape(layer, owner, (min(xs), min(ys), max(xs), max(ys)), False,
                 number)


def parse_lef(path, cell):
    """The one MACRO of a block LEF; every line must be understood."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{display(path)} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {display(path)}: {error}") from None

    state, name, size, layer, pin = "top", None, None, None, None
    pins, shapes, ended = {}, [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = " ".join(raw.split("#", 1)[0].split())
        if not line:
            continue
        where = f"{display(path)} line {number}"
        words = line.split()
        garbled = CheckError(f"{where}: cannot parse '{raw.strip()}'")
        if ended:
            raise CheckError(f"{where}: '{raw.strip()}' after END LIBRARY")

        # geometry of a port or of OBS
        if state in ("port", "obs"):
            if re.fullmatch(rf"LAYER {NAME} ;", line):
                layer = words[1]
            elif words[0] in ("RECT", "POLYGON") and words[-1] == ";":
                if layer is None:
                    raise CheckError(f"{where}: {words[0]} before any LAYER")
                shape = shape_of(words, layer, pin if state == "port"
                                 else None, number, where)
                shapes.append(shape)
                if state == "port":
                    pins[pin].append(shape)
            elif line == "END":
                state = "pin" if state == "port" else "macro"
            else:
                raise garbled
            continue

        if state in SIMPLE and any(re.fullmatch(pattern, line)
                                   for pattern in SIMPLE[state]):
            continue

        # outline and nesting
        if state == "top" and re.fullmatch(rf"MACRO {NAME}", line):
            if name is not None:
                raise CheckError(f"{where}: a second MACRO {words[1]}")
            if words[1] != cell:
                raise CheckError(f"{where}: MACRO {words[1]}, the cell is "
                                 f"{cell}")
            name, state = words[1], "macro"
        elif state == "top" and line == "END LIBRARY":
            ended = True
        elif state == "macro" and re.fullmatch(rf"ORIGIN {NUMBER} {NUMBER} ;",
                                               line):
            if any(to_dbu(word, where) for word in words[1:3]):
                raise CheckError(f"{where}: ORIGIN is not 0 0")
        elif state == "macro" and re.fullmatch(rf"SIZE {NUMBER} BY {NUMBER} ;",
                                               line):
            if size is not None:
                raise CheckError(f"{where}: a second SIZE")
            size = (to_dbu(words[1], where), to_dbu(words[3], where))
        elif state == "macro" and re.fullmatch(rf"PIN {NAME}", line):
            pin = words[1]
            if pin in pins:
                raise CheckError(f"{where}: PIN {pin} is given twice")
            pins[pin], state = [], "pin"
        elif state == "macro" and line == "OBS":
            state, layer = "obs", None
        elif state == "macro" and line == f"END {name}":
            state = "top"
        elif state == "pin" and line == "PORT":
            state, layer = "port", None
        elif state == "pin" and line == f"END {pin}":
            state = "macro"
        else:
            raise garbled

    if name is None:
        raise CheckError(f"{display(path)} holds no MACRO")
    if not ended:
        raise CheckError(f"{display(path)} ends without END LIBRARY")
    if size is None:
        raise CheckError(f"{display(path)} gives no SIZE")
    if not pins:
        raise CheckError(f"{display(path)} has no PIN")
    return Macro(name, size, pins, shapes)


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ------------------------------------------------------------- geometry ---

def overlaps(box, x0, y0, x1, y1):
    """Whether box shares area with the open rectangle (x0, y0, x1, y1)."""
    return box[0] < x1 and box[2] > x0 and box[1] < y1 and box[3] > y0


def metal(macro, layer, skip=()):
    return [shape for shape in macro.shapes
            if shape.layer == layer and shape not in skip]


def nearest(shapes, key):
    """The shape of least key; ties go to the leftmost, then lowest."""
    return min(shapes, key=lambda shape: (key(shape), shape.box))


# ------------------------------------------------------------- data pins ---

def place_failures(pin, rect, column, y, template):
    grid = dbu(template.GRID_X)
    width = rect.box[2] - rect.box[0]
    failures = []
    if width != dbu(template.PIN_WIDTH):
        failures.append(f"pin {pin}: Metal2 rect is {um(width)} um wide, the "
                        f"template gives {template.PIN_WIDTH:.3f} um")

    # centres doubled, so that an odd width stays exact
    centre = rect.box[0] + rect.box[2]
    found = column_of(centre, 2 * grid)
    if found is None:
        failures.append(f"pin {pin}: x centre {um(centre / 2)} um is off the "
                        f"{template.GRID_X:.2f} um column grid")
    elif found != column:
        failures.append(f"pin {pin}: x centre {um(centre / 2)} um is column "
                        f"{found}, the template gives column {column} "
                        f"({um(column * grid)} um)")
    middle = rect.box[1] + rect.box[3]
    if middle != 2 * dbu(y):
        failures.append(f"pin {pin}: y centre {um(middle / 2)} um, the "
                        f"template gives {y:.3f} um")
    return failures


def reach_metal2(pin, rect, macro, rules):
    """A free Metal2 column from the pin to the bottom and the top edge."""
    x0, y0, x1, y1 = rect.box
    space = rules["metal2_space"]
    height = macro.size[1]
    others = metal(macro, "Metal2", skip=(rect,))
    failures = []
    below = [shape for shape in others
             if overlaps(shape.box, x0 - space, 0, x1 + space, y0)]
    if below:
        shape = nearest(below, lambda shape: y0 - shape.box[3])
        failures.append(f"pin {pin}: Metal2 column to the bottom edge is "
                        f"blocked by {shape.describe()}")
    above = [shape for shape in others
             if overlaps(shape.box, x0 - space, y1, x1 + space, height)]
    if above:
        shape = nearest(above, lambda shape: shape.box[1] - y1)
        failures.append(f"pin {pin}: Metal2 column to the top edge is "
                        f"blocked by {shape.describe()}")
    return failures


def reach_edge(pin, rect, kind, macro):
    if kind == "bottom" and rect.box[1] != 0:
        return [f"pin {pin}: Metal2 rect starts at y {um(rect.box[1])} um "
                f"and does not touch the bottom edge"]
    if kind == "top" and rect.box[3] != macro.size[1]:
        return [f"pin {pin}: Metal2 rect ends at y {um(rect.box[3])} um and "
                f"does not touch the top edge at {um(macro.size[1])} um"]
    return []


def reach_metal3_right(pin, rect, y, macro, rules, template):
    """A free Metal3 track from the pin to the macro's right edge."""
    pitch = dbu(template.METAL3_PITCH)
    offset = dbu(template.METAL3_OFFSET)
    if (dbu(y) - offset) % pitch:
        return [f"pin {pin}: y {y:.3f} um of the template is off the Metal3 "
                f"grid (pitch {template.METAL3_PITCH:.2f} um, offset "
                f"{template.METAL3_OFFSET:.2f} um)"]

    # band doubled, so that half the Metal3 width stays exact
    reach = rules["metal3_width"] + 2 * rules["metal3_space"]
    blocking = [shape for shape in metal(macro, "Metal3")
                if shape.owner != pin
                and overlaps(tuple(2 * value for value in shape.box),
                             2 * rect.box[0], 2 * dbu(y) - reach,
                             2 * macro.size[0], 2 * dbu(y) + reach)]
    if blocking:
        shape = nearest(blocking, lambda shape: shape.box[0])
        return [f"pin {pin}: Metal3 track at y {y:.3f} um to the right edge "
                f"is blocked by {shape.describe()}"]
    return []


def data_pin_failures(cell, pin, macro, template, rules):
    column, y = template.pin_place(cell, pin)
    kind = template.pin_access(cell, pin)
    if pin not in macro.pins:
        return [f"pin {pin} of the template is missing from the LEF"]
    rects = [shape for shape in macro.pins[pin]
             if shape.layer == "Metal2" and shape.is_rect]
    if len(rects) != 1:
        return [f"pin {pin} has {len(rects)} Metal2 rects, the template "
                f"gives one"]
    rect = rects[0]

    failures = place_failures(pin, rect, column, y, template)
    shorted = [shape for shape in metal(macro, "Metal2", skip=(rect,))
               if overlaps(shape.box, *rect.box)]
    if shorted:
        shape = nearest(shorted, lambda shape: shape.box[1])
        failures.append(f"pin {pin} lies under {shape.describe()}")
    if kind == "metal2":
        failures += reach_metal2(pin, rect, macro, rules)
    elif kind == "metal3_right":
        failures += reach_metal3_right(pin, rect, y, macro, rules, template)
    else:
        failures += reach_edge(pin, rect, kind, macro)
    return failures


# ---------------------------------------------------------------- tracks ---

def track_rect(macro, net, x, width, bottom, top):
    return any(shape.is_rect and shape.layer == "Metal2"
               and shape.box == (x - width // 2, bottom, x + width // 2, top)
               for shape in macro.pins.get(net, ()))


def track_failures(entry, macro, template):
    grid = dbu(template.GRID_X)
    width = dbu(template.TRACK_WIDTH)
    height = macro.size[1]
    offset = entry.get("track_offset", 0)
    columns = {net: column + offset for net, column in template.TRACKS}
    crossed = tuple(entry.get("crossed") or ())
    failures = []

    # straight tracks
    for net, column in columns.items():
        if net in crossed:
            continue
        if not track_rect(macro, net, column * grid, width, 0, height):
            failures.append(f"track {net}: no full-height Metal2 rect "
                            f"{template.TRACK_WIDTH:.2f} um wide at column "
                            f"{column} ({um(column * grid)} um)")
    if not crossed:
        return failures

    # crossed pair, by the owner of each end of each column
    first, second = crossed
    swapped = entry.get("crossings", 1) % 2 == 1
    ends = (("bottom", first, first), ("bottom", second, second),
            ("top", first, second if swapped else first),
            ("top", second, first if swapped else second))
    for edge, place, net in ends:
        x = columns[place] * grid

        def at_edge(shape):
            return shape.box[1] == 0 if edge == "bottom" \
                else shape.box[3] == height

        found = [shape for shape in macro.pins.get(net, ())
                 if shape.is_rect and shape.layer == "Metal2" and at_edge(shape)
                 and shape.box[0] == x - width // 2
                 and shape.box[2] == x + width // 2]
        if not found:
            failures.append(f"track {net}: no Metal2 rect "
                            f"{template.TRACK_WIDTH:.2f} um wide at the "
                            f"{edge} edge in column {columns[place]} "
                            f"({place}'s column)")
        strangers = sorted({shape.owner or "OBS"
                            for shape in metal(macro, "Metal2")
                            if at_edge(shape) and shape.owner != net
                            and shape.box[0] < x + width // 2
                            and shape.box[2] > x - width // 2})
        if strangers:
            failures.append(f"track {net}: the {edge} edge in column "
                            f"{columns[place]} also holds "
                            f"{', '.join(strangers)}")
    return failures


# ------------------------------------------------------------------ cell ---

def cell_failures(cell, template, lef_dir, rules):
    """Every failure of one cell, and the number of pins judged."""
    entry = cell_entry(template, cell)
    macro = parse_lef(Path(lef_dir) / f"{cell}.lef", cell)
    grid = dbu(template.GRID_X)
    size = (entry["columns"] * grid, entry["rows"] * dbu(template.CELL_HEIGHT))
    if not entry["pins"] and not entry["tracks"]:
        raise CheckError("the template gives no data pin and no track")

    failures = []
    if macro.size != size:
        failures.append(f"SIZE {um(macro.size[0])} BY {um(macro.size[1])} "
                        f"um, the template gives {um(size[0])} BY "
                        f"{um(size[1])} um")
    for pin in entry["pins"]:
        failures += data_pin_failures(cell, pin, macro, template, rules)
    if entry["tracks"]:
        failures += track_failures(entry, macro, template)

    known = set(entry["pins"]) | set(SUPPLIES)
    if entry["tracks"]:
        known |= {net for net, _ in template.TRACKS}
    for pin in macro.pins:
        if pin not in known:
            failures.append(f"pin {pin} of the LEF is not in the template "
                            f"table")
    judged = len(entry["pins"]) + (len(template.TRACKS) if entry["tracks"]
                                   else 0)
    return failures, judged


def check(template, lef_dir, rules, cells=None):
    """(cell, passed, text) of every cell, in the table's order."""
    cells = list(template.CELLS) if cells is None else list(cells)
    if not cells:
        raise CheckError("the template lists no cell")
    results = []
    for cell in cells:
        if cell not in template.CELLS:
            results.append((cell, False, "not in the template table"))
            continue
        try:
            failures, judged = cell_failures(cell, template, lef_dir, rules)
        except CheckError as error:
            results.append((cell, False, str(error)))
            continue
        if failures:
            results.append((cell, False, "; ".join(failures)))
        else:
            results.append((cell, True, f"{judged} pins and tracks"))
    return results


# ------------------------------------------------------------------ main ---

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the pins of every committed LEF against the "
                    "template table.")
    parser.add_argument("cells", nargs="*",
                        help="cells to check, by default every cell of the "
                             "table")
    parser.add_argument("--template", default=TEMPLATE_PATH)
    parser.add_argument("--lef-dir", default=LEF_DIR)
    parser.add_argument("--rules", help="the kit's rule table")
    args = parser.parse_args(argv)

    try:
        rules = read_rules(args.rules or rules_path())
        template = load_template(args.template)
        results = check(template, args.lef_dir, rules, args.cells or None)
    except CheckError as error:
        print(f"pin check: FAIL, {error}")
        return 1

    width = max(len(cell) for cell, _, _ in results)
    for cell, passed, text in results:
        print(f"{cell:<{width}}  {'pass' if passed else 'FAIL'}  {text}")
    failed = sum(not passed for _, passed, _ in results)
    if failed:
        print(f"pin check: FAIL, {failed} of {len(results)} cells")
        return 1
    print(f"pin check: PASS, {len(results)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
