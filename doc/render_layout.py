#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render_layout.py                 layout picture of a cell for its datasheet
# ----------------------------------------------------------------------------
# usage: render_layout.py GDS -o OUT.png [--width W] [--height H] [--lyp FILE]

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# -------------------------------------------------------------- constants ---

KIT_PROPERTIES = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LARGEST        = (960, 480)        # px, the box that a picture of no given size fits
MARGIN         = 0.04              # of the cell's larger side, on every side
RULER          = 40                # px below the cell, for the scale bar
MOST_PIXELS    = 4000              # px, on either side
PNG_START      = b"\x89PNG\r\n\x1a\n"


class PictureError(Exception):
    pass


# ------------------------------------------------------------------ input ---

def kit_properties(given):
    """The layer-properties file: the one given, or the kit's under PDK_ROOT."""
    if given is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise PictureError("PDK_ROOT is not set, so the kit's layer-properties file "
                               f"({KIT_PROPERTIES}) cannot be found")
        given = Path(root) / KIT_PROPERTIES
    path = Path(given)
    if not path.is_file():
        raise PictureError(f"{path}: no such layer-properties file")
    return path


def cell_box(gds):
    """The bounding box in um of the one top cell of a GDS file."""
    path = Path(gds)
    if not path.is_file():
        raise PictureError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: not a readable GDS file ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{path}: the top cell {tops[0].name} holds no shapes")
    return box


# ------------------------------------------------------------------ frame ---

def framed(box):
    margin = MARGIN * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def picture_size(box, width=None, height=None):
    """(width, height, pixels per um) of a picture of the framed box with the ruler strip below it."""
    for side in (width, height):
        if side is not None and not 0 < side <= MOST_PIXELS:
            raise PictureError(f"a picture side of {side} px is outside 1 to {MOST_PIXELS} px")
    if height is not None and height <= RULER:
        raise PictureError(f"a picture {height} px high leaves no room above the {RULER} px scale bar")

    if width is None and height is None:
        scale = min(LARGEST[0] / box.width(), (LARGEST[1] - RULER) / box.height())
    elif height is None:
        scale = width / box.width()
    elif width is None:
        scale = (height - RULER) / box.height()
    else:
        scale = min(width / box.width(), (height - RULER) / box.height())
    width = width or round(box.width() * scale)
    height = height or round(box.height() * scale) + RULER
    for side in (width, height):
        if not 0 < side <= MOST_PIXELS:
            raise PictureError(f"the cell's aspect gives a picture side of {side} px, outside 1 to {MOST_PIXELS} px")
    return width, height, scale


# ------------------------------------------------------------------ label ---

def label_png(path, generator, comment):
    """Text chunks naming the generator and the source, placed before the closing chunk of a PNG file."""
    data = Path(path).read_bytes()
    end = data.rfind(b"IEND") - 4
    if not data.startswith(PNG_START) or end < len(PNG_START):
        raise PictureError(f"{path}: not a PNG file")
    chunks = b""
    for key, value in (("Software", f"{generator} of cedar-slice"), ("Comment", comment)):
        body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1", "replace")
        chunks += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    Path(path).write_bytes(data[:end] + chunks + data[end:])


# ----------------------------------------------------------------- render ---

def render(gds, out, properties, width=None, height=None):
    box = framed(cell_box(gds))
    width, height, scale = picture_size(box, width, height)
    target = db.DBox(box.left, box.bottom - RULER / scale, box.right, box.top)

    # The grid styles are made invisible rather than the grid switched off,
    # because the scale bar is drawn only while the grid is on.
    view = lay.LayoutView()
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    try:
        view.load_layer_props(str(properties))
    except RuntimeError as error:
        raise PictureError(f"{properties}: not a readable layer-properties file ({error})") from None
    if view.begin_layers().at_end():
        raise PictureError(f"{properties}: the file gives no layers")
    view.max_hier()

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 1, 0, target, False)
    if not Path(out).is_file():
        raise PictureError(f"{out}: KLayout wrote no picture")
    label_png(out, "doc/render_layout.py", f"layout of {gds} with the layer properties {properties}")
    return width, height


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Layout picture of a cell with the kit's layer properties.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--width", type=int)
    parser.add_argument("--height", type=int)
    parser.add_argument("--lyp", help="layer-properties file (default: the kit's under PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        width, height = render(args.gds, args.out, kit_properties(args.lyp), args.width, args.height)
    except PictureError as error:
        print(f"render_layout.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
