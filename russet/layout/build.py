# ======================================================================
# build.py  Draw a primitive from a parameter file
# ======================================================================

import argparse
import sys

from russet import design as designs
from russet import layout as library
from russet.layout import parameters
from russet.layout.canvas import LayoutError
from russet.tech import KitError

DEFAULT_FILE = designs.PRIMITIVES_FILE


def read_cell(path, cell):
    """Primitive name and parameters of one cell's table in a parameter file."""
    try:
        table = dict(designs.primitive(cell, path))
    except designs.DesignError as error:
        raise LayoutError(str(error)) from None
    primitive = table.pop("primitive", None)
    if primitive is None:
        raise LayoutError(f"[{cell}] in {path} names no primitive; give primitive = one of "
                          f"{', '.join(library.PRIMITIVES)}")
    return primitive, table


def listing():
    return parameters.listing(library.PRIMITIVES)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw a primitive and write NAME.gds and NAME.spice side by side.",
        epilog="Each table of the parameter file is a cell: its name is the top cell's, its key "
               "primitive names the generator, and the other keys are that generator's parameters.")
    parser.add_argument("cell", nargs="?", help="table of the parameter file to draw")
    parser.add_argument("--parameters", default=str(DEFAULT_FILE), help="parameter file (TOML)")
    parser.add_argument("--output", default="build/gds", help="folder for NAME.gds and NAME.spice")
    parser.add_argument("--name", help="top-cell name, the table's name when left out")
    parser.add_argument("--list", action="store_true",
                        help="list every parameter of every primitive with its unit and default")
    arguments = parser.parse_args(argv)
    if arguments.list:
        print(listing())
        return 0
    if not arguments.cell:
        parser.error("give a cell, or --list")
    try:
        primitive, parameters = read_cell(arguments.parameters, arguments.cell)
        drawn = library.draw(primitive, name=arguments.name or arguments.cell, **parameters)
        gds, spice = drawn.write(arguments.output)
    except (LayoutError, KitError) as error:
        print(f"build: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(f"build: {drawn.kind} {drawn.name}: {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
