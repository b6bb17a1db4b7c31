# ======================================================================
# build.py  Draw a primitive from a parameter file
# ======================================================================

import argparse
import sys

from russet import design as designs
from russet import layout as library
from russet.layout import parameters
from russet.layout.parameters import gate_text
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


TEMPERATURES = (-40.0, 27.0, 125.0)
TRANSISTOR_CELLS = tuple(parameters.REPORTED)


def gate_table(path):
    """Gate resistance of every transistor cell of a parameter file at each temperature, ohm."""
    lines = [f"{'cell':<22} {'device':<6} {'fingers':>7} {'feed':<24} "
             + " ".join(f"{temp_c:>+7.0f}C" for temp_c in TEMPERATURES)]
    for cell in designs.read_toml(path, "parameter file"):
        primitive, sizes = read_cell(path, cell)
        if primitive not in TRANSISTOR_CELLS:
            continue
        drawn = library.draw(primitive, name=cell, **sizes)
        figures = {temp_c: drawn.gate_resistance(temp_c) for temp_c in TEMPERATURES}
        for device, row in drawn.gates.items():
            for feed in row.feeds:
                values = " ".join(f"{figures[temp_c][device][feed]:>8.3f}" for temp_c in TEMPERATURES)
                lines.append(f"{cell:<22} {device:<6} {len(row.fingers):>7} {parameters.FEEDS[feed]:<24} {values}")
    return "\n".join(lines)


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
    parser.add_argument("--gate-resistance", action="store_true",
                        help="print the gate resistance of every transistor cell of the parameter file")
    arguments = parser.parse_args(argv)
    if arguments.list:
        print(listing())
        return 0
    if arguments.gate_resistance:
        try:
            print(gate_table(arguments.parameters))
        except (LayoutError, KitError, designs.DesignError) as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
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
    if drawn.gates:
        print(f"build: {drawn.name}: gate resistance at 27 C, ohm: {gate_text(drawn.gate_resistance())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
