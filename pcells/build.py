#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# build.py                         writes the GDS of each library cell
# ----------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import library  # noqa: E402
import params   # noqa: E402


def parse_values(words):
    """{name: value} from NAME=VALUE words; the values are checked by the cell."""
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise params.ParameterError(f"--param {word!r} is not NAME=VALUE")
        values[name] = value
    return values


def main():
    parser = argparse.ArgumentParser(description="write build/gds/CELL.gds")
    parser.add_argument("cells", nargs="*", default=list(library.CELLS + library.ARRAYS))
    parser.add_argument("-o", "--out", default="build/gds")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a PCell parameter, for a variant of one cell")
    args = parser.parse_args()

    try:
        values = parse_values(args.param)
        if values and len(args.cells) != 1:
            raise params.ParameterError("--param sizes one cell; name exactly one")
        os.makedirs(args.out, exist_ok=True)
        for cell in args.cells:
            if cell not in library.CELLS + library.ARRAYS:
                raise params.ParameterError(f"{cell} is not a cell of the template")
            layout, top = library.build(cell, **values)
            layout.write(os.path.join(args.out, f"{cell}.gds"))
            print(f"build.py: {cell} -> {args.out}/{cell}.gds")
    except params.ParameterError as error:
        sys.exit(f"build.py: {error}")


if __name__ == "__main__":
    main()
