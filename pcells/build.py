#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# build.py                         writes the GDS of each library cell
# ----------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import library  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="write build/gds/CELL.gds")
    parser.add_argument("cells", nargs="*", default=list(library.CELLS + library.ARRAYS))
    parser.add_argument("-o", "--out", default="build/gds")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    for cell in args.cells:
        if cell not in library.CELLS + library.ARRAYS:
            sys.exit(f"build.py: {cell} is not a cell of the template")
        layout, top = library.build(cell)
        layout.write(os.path.join(args.out, f"{cell}.gds"))
        print(f"build.py: {cell} -> {args.out}/{cell}.gds")


if __name__ == "__main__":
    main()
