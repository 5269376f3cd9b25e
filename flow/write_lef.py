#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_lef.py                     block LEF of one cell from its GDS
# ----------------------------------------------------------------------------
"""Block LEF of one cell from its GDS, the template and its Verilog model."""

import argparse
import importlib.util
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

ROOT          = Path(__file__).resolve().parent.parent
TEMPLATE_PATH = ROOT / "pcells" / "template.py"
GENERATOR     = "flow/write_lef.py"

# ---------------------------------------------------------------- layers ---

# LEF name, drawn, pin and text layer of each metal of the kit
METALS = (
    ("Metal1",    (8, 0),   (8, 2),   (8, 25)),
    ("Metal2",    (10, 0),  (10, 2),  (10, 25)),
    ("Metal3",    (30, 0),  (30, 2),  (30, 25)),
    ("Metal4",    (50, 0),  (50, 2),  (50, 25)),
    ("Metal5",    (67, 0),  (67, 2),  (67, 25)),
    ("TopMetal1", (126, 0), (126, 2), (126, 25)),
    ("TopMetal2", (134, 0), (134, 2), (134, 25)),
)
BOUNDARY = (189, 0)

# ------------------------------------------------------------------ pins ---

DIRECTIONS  = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
SUPPLY_USE  = {"VDD": "POWER", "VSS": "GROUND"}
CLOCK_PINS  = ("CK", "CKB")

GDS_HEADER  = b"\x00\x06\x00\x02"


class LefError(Exception):
    """An input from which no correct LEF can be written."""


# -------------------------------------------------------------- template ---

def load_template(path=TEMPLATE_PATH):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"template table {path} is missing")
    spec = importlib.util.spec_from_file_location("template", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Units:
    """Conversion between database units and LEF micrometres."""

    def __init__(self, template):
        self.scale = round(1 / template.DBU)
        self.digits = round(math.log10(self.scale))
        if 10 ** self.digits != self.scale:
            raise LefError(f"template DBU {template.DBU} is no power of ten")
        self.dbu = template.DBU

    def to_dbu(self, micrometres):
        return round(micrometres * self.scale)

    def format(self, value):
        sign = "-" if value < 0 else ""
        whole, part = divmod(abs(value), self.scale)
        return f"{sign}{whole}.{part:0{self.digits}d}"


# --------------------------------------------------------------- verilog ---

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
NET_TYPES  = r"(?:wire|tri|supply0|supply1|wand|wor|logic|reg)"
PORT_ITEM  = re.compile(
    rf"^(?:(input|output|inout)\s+)?(?:{NET_TYPES}\s+)?(?:signed\s+)?"
    rf"(\[[^\]]*\]\s*)?({IDENTIFIER})$")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_ports(cell, verilog_path):
    """Ordered list of (port, LEF direction) of module CELL."""
    path = Path(verilog_path)
    try:
        text = strip_comments(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read Verilog model {path}: {error}") from None

    header = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)"
                       rf"\bendmodule\b", text, flags=re.S)
    if header is None:
        raise LefError(f"{path} holds no module {cell} with a port list")
    items = [item.strip() for item in header.group(1).split(",")]
    body = header.group(2)

    # ANSI list, each direction holding until the next
    ports = []
    direction = None
    for item in items:
        match = PORT_ITEM.match(re.sub(r"\s+", " ", item))
        if match is None:
            raise LefError(f"{path}: cannot parse port '{item}' of {cell}")
        if match.group(2):
            raise LefError(f"{path}: bus port '{item}' of {cell} is not "
                           f"supported")
        direction = match.group(1) or direction
        ports.append([match.group(3), direction])

    # non-ANSI list, directions in the body
    if all(direction is None for _, direction in ports):
        declared = {}
        for match in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            for name in match.group(2).split(","):
                name = re.sub(rf"^\s*(?:{NET_TYPES}\s+)?", "", name).strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise LefError(f"{path}: cannot parse declaration "
                                   f"'{match.group(0).strip()}' of {cell}")
                declared[name] = match.group(1)
        for port in ports:
            port[1] = declared.get(port[0])

    names = [name for name, _ in ports]
    for name, direction in ports:
        if direction is None:
            raise LefError(f"{path}: port {name} of {cell} has no direction")
        if names.count(name) > 1:
            raise LefError(f"{path}: port {name} of {cell} is listed twice")
    return [(name, DIRECTIONS[direction]) for name, direction in ports]


# ------------------------------------------------------------------- gds ---

def read_layout(gds_path):
    path = Path(gds_path)
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LefError(f"cannot read GDS {path}: {error}") from None
    if start != GDS_HEADER:
        raise LefError(f"{path} is not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read GDS {path}: {error}") from None
    return layout


def layer_region(layout, cell, layer, hierarchy):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    if hierarchy:
        return kdb.Region(cell.begin_shapes_rec(index)).merged()
    return kdb.Region(cell.shapes(index)).merged()


def layer_texts(layout, cell, layer):
    """(string, Point) of every text of the layer in the cell alone."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = []
    for shape in cell.shapes(index).each(kdb.Shapes.STexts):
        text = shape.text
        texts.append((text.string, kdb.Point(text.x, text.y)))
    return sorted(texts, key=lambda item: (item[0], item[1].x, item[1].y))


def pieces(region):
    """Disjoint RECT and POLYGON pieces that exactly cover the region."""
    boxes = []
    polygons = []
    strips = region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    for polygon in strips.each():
        if polygon.is_box():
            box = polygon.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
        else:
            polygons.append(tuple((point.x, point.y)
                                  for point in polygon.each_point_hull()))

    # stacked strips of equal span
    boxes.sort(key=lambda box: (box[0], box[2], box[1]))
    joined = []
    for box in boxes:
        last = joined[-1] if joined else None
        if last and last[0] == box[0] and last[2] == box[2] \
                and last[3] == box[1]:
            joined[-1] = (last[0], last[1], last[2], box[3])
        else:
            joined.append(box)

    joined.sort(key=lambda box: (box[1], box[0], box[3], box[2]))
    return ([("RECT", box) for box in joined]
            + [("POLYGON", points) for points in sorted(polygons)])


# ------------------------------------------------------------------ cell ---

def cell_size(cell, layout, top, template, units):
    """(width, height) in dbu from the prBoundary or the template."""
    boundary = layer_region(layout, top, BOUNDARY, hierarchy=False)
    template_width = units.to_dbu(template.cell_width(cell))
    row_height = units.to_dbu(template.CELL_HEIGHT)
    if boundary.is_empty():
        return template_width, row_height

    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"prBoundary of {cell} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary of {cell} starts at "
                       f"({units.format(box.left)}, "
                       f"{units.format(box.bottom)}), not at the origin")
    if box.width() != template_width:
        raise LefError(f"prBoundary of {cell} is {units.format(box.width())} "
                       f"um wide, the template gives "
                       f"{units.format(template_width)} um")
    if box.height() % row_height:
        raise LefError(f"prBoundary of {cell} is "
                       f"{units.format(box.height())} um high, no multiple "
                       f"of the cell height {units.format(row_height)} um")
    return box.width(), box.height()


def collect_pins(cell, layout, top, ports, metals, gds_path):
    """Region of each port on each metal, from labelled pin shapes."""
    port_names = [name for name, _ in ports]
    pins = {name: {} for name in port_names}

    for metal, _, pin_layer, text_layer in METALS:
        shapes = list(layer_region(layout, top, pin_layer,
                                   hierarchy=False).each())
        owner = [None] * len(shapes)
        for string, point in layer_texts(layout, top, text_layer):
            where = (f"label {string} at ({point.x * layout.dbu:.3f}, "
                     f"{point.y * layout.dbu:.3f}) on {metal}")
            if string not in pins:
                raise LefError(f"{gds_path}: {where} names no port of the "
                               f"Verilog model of {cell}")
            hits = [number for number, shape in enumerate(shapes)
                    if shape.inside(point)]
            if not hits:
                raise LefError(f"{gds_path}: {where} has no {metal} pin "
                               f"shape under it")
            for number in hits:
                if owner[number] not in (None, string):
                    raise LefError(f"{gds_path}: one {metal} pin shape "
                                   f"carries labels {owner[number]} and "
                                   f"{string}")
                owner[number] = string

        for number, shape in enumerate(shapes):
            if owner[number] is None:
                continue
            region = pins[owner[number]].setdefault(metal, kdb.Region())
            region.insert(shape)

    for name in port_names:
        if not pins[name]:
            raise LefError(f"{gds_path}: port {name} of {cell} has no "
                           f"labelled pin shape")
        for metal, region in pins[name].items():
            region.merge()
            if not (region - metals[metal]).is_empty():
                raise LefError(f"{gds_path}: pin {name} of {cell} is not "
                               f"covered by drawn {metal}")
    return pins


# ------------------------------------------------------------------- lef ---

def lef_text(cell, gds_path, verilog_path, template=None):
    """LEF text of CELL, or LefError when the inputs cannot give one."""
    template = template or load_template()
    if cell not in template.CELLS:
        raise LefError(f"cell {cell} is not in the template table")
    units = Units(template)

    ports = read_ports(cell, verilog_path)
    layout = read_layout(gds_path)
    if abs(layout.dbu - units.dbu) > 1e-9 * units.dbu:
        raise LefError(f"{gds_path}: database unit {layout.dbu} um differs "
                       f"from the template's {units.dbu} um")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds_path} holds no cell {cell}")

    width, height = cell_size(cell, layout, top, template, units)
    outline = kdb.Region(kdb.Box(0, 0, width, height))
    metals = {}
    for metal, drawn, _, _ in METALS:
        metals[metal] = layer_region(layout, top, drawn, hierarchy=True)
        if not (metals[metal] - outline).is_empty():
            raise LefError(f"{gds_path}: {metal} of {cell} reaches outside "
                           f"its {units.format(width)} by "
                           f"{units.format(height)} um outline")
    pins = collect_pins(cell, layout, top, ports, metals, gds_path)

    # header
    number = units.format
    lines = [
        "# " + "-" * 76,
        f"# {cell + '.lef':<32} block LEF of {cell}",
        "# " + "-" * 76,
        f"# Generated by {GENERATOR} from {Path(gds_path).name} and "
        f"{Path(verilog_path).name}.",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
    ]

    def shape_lines(indent, region):
        out = []
        for kind, shape in pieces(region):
            if kind == "RECT":
                out.append(f"{indent}RECT "
                           + " ".join(number(value) for value in shape)
                           + " ;")
            else:
                out.append(f"{indent}POLYGON "
                           + " ".join(f"{number(x)} {number(y)}"
                                      for x, y in shape)
                           + " ;")
        return out

    # pins
    for name, direction in ports:
        use = SUPPLY_USE.get(name, "CLOCK" if name in CLOCK_PINS else "SIGNAL")
        lines += [f"  PIN {name}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;",
                  "    PORT"]
        for metal, *_ in METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += shape_lines("        ", pins[name][metal])
        lines += ["    END", f"  END {name}"]

    # obstructions
    obstruction = []
    for metal, *_ in METALS:
        covered = kdb.Region()
        for name, _ in ports:
            covered += pins[name].get(metal, kdb.Region())
        free = metals[metal] - covered
        if not free.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += shape_lines("      ", free)
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell, gds_path, verilog_path, output, template=None):
    """Write the LEF whole, or remove any earlier one and raise."""
    output = Path(output)
    try:
        text = lef_text(cell, gds_path, verilog_path, template)
    except Exception:
        if output.exists():
            output.unlink()
        raise

    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent,
                                         prefix=f".{output.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


# ------------------------------------------------------------------ main ---

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the block LEF of one cell from its GDS.")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        write_lef(args.cell, args.gds, args.verilog, args.output)
    except LefError as error:
        print(f"write_lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
