# ======================================================================
# build.py  Write the GDS of a primitive cell
# ======================================================================

import argparse
import sys
import tomllib
from pathlib import Path

from russet.layout.canvas import LayoutError
from russet.layout.cells import build
from russet.tech import KitError


def read_design(path, cell):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"design file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"design file {path}: {error}") from None
    if cell not in design:
        raise LayoutError(f"design file {path} has no [{cell}] table")
    return design[cell]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of a primitive cell.")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--design", default="designs/primitives.toml")
    arguments = parser.parse_args(argv)
    try:
        layout, _ = build(arguments.cell, read_design(arguments.design, arguments.cell))
    except (LayoutError, KitError, TypeError) as error:
        print(f"build: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
