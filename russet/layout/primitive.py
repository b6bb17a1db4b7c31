# ======================================================================
# primitive.py  Drawn primitive with its devices and netlist
# ======================================================================

from dataclasses import dataclass, field
from pathlib import Path

from russet import tech as techmodule
from russet.layout import gate
from russet.layout.canvas import LayoutError

# device parameters written in um, every other one as a plain number
LENGTHS = ("w", "l", "s", "d")


@dataclass(frozen=True)
class Device:
    """One kit device as the kit's LVS deck extracts it from the cell."""
    name:       str
    model:      str
    nodes:      tuple
    parameters: dict

    def line(self):
        values = []
        for key, value in self.parameters.items():
            values.append(f"{key}={_number(value)}u" if key in LENGTHS else f"{key}={_number(value)}")
        return " ".join([f"X{self.name}", *self.nodes, self.model, *values])


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6f}".rstrip("0").rstrip(".")


@dataclass
class Primitive:
    """A drawn primitive: the live layout, its top cell and what LVS of the cell needs.

    parameters holds the sizes as drawn, in um, F, ohm and H as named. A size the
    user gives must lie on the grid already, and one the library computes is rounded
    onto it. devices holds every kit device with the parameters that the kit's LVS
    deck measures on the drawn cell, and netlist() writes them as the cell's subcircuit.
    gates holds the drawn gate of every transistor, for gate_resistance().
    """
    kind:       str
    layout:     object
    cell:       object
    ports:      tuple
    parameters: dict
    devices:    list
    record:     object = None
    notes:      list = field(default_factory=list)
    gates:      dict = field(default_factory=dict)
    technology: object = None

    @property
    def name(self):
        return self.cell.name

    def gate_resistance(self, temp_c=27.0):
        """Gate resistance of every transistor at every feed of its pin bar, ohm at temp_c, by device name."""
        if not self.gates:
            raise LayoutError(f"{self.kind} {self.name} holds no transistor")
        return gate.table(self.gates, self.technology or techmodule.load(), temp_c)

    def netlist(self):
        lines = [f"* {self.name}  {self.kind} written by russet.layout, at the sizes the kit's LVS deck measures"]
        lines += [f"* {note}" for note in self.notes]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        """Write NAME.gds and NAME.spice into folder; returns both paths."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds, spice = folder / f"{self.name}.gds", folder / f"{self.name}.spice"
        self.layout.write(str(gds))
        spice.write_text(self.netlist())
        return gds, spice


def check_name(name):
    if not isinstance(name, str) or not name or not name.replace("_", "").isalnum() or not name[0].isalpha():
        raise LayoutError(f"cell name {name!r} must start with a letter and hold only letters, digits and _")
    return name
