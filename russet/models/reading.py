# ======================================================================
# reading.py  Readings of one spiral or transformer instance
# ======================================================================

import math
from dataclasses import dataclass

import numpy

from russet import tech
from russet.layout import inductor as layout
from russet.layout import winding as geometry
from russet.layout.canvas import LayoutError
from russet.models import ModelError
from russet.models import spiral as library
from russet.models.spiral import CELLS, PRIMARY, READING_HZ, SECONDARY, Sheet, _parameters, _term, sheet, values
from russet.network import Network


@dataclass(frozen=True)
class Reading:
    """Inductance, resistance and Q of one port at one frequency and temperature."""
    inductance: float
    resistance: float
    quality:    float


def _reading(impedance, frequency):
    omega = 2 * math.pi * frequency
    return Reading(impedance.imag / omega, impedance.real, impedance.imag / impedance.real)


@dataclass(frozen=True)
class Model:
    cell:         str
    parameters:   dict
    values:       dict
    spirals:      dict
    source:       Sheet
    shunt_values: dict
    shunt_source: Sheet

    @property
    def ports(self):
        return ("LA",) if self.cell == "inductor2" else ("LC", "LA")

    def network(self, temp_c=27.0, capacitors=True, shunt=False):
        """The subcircuit as a Network at temp_c, LB as ground; tc1 as ngspice applies it (TNOM 27 C).

        With shunt, the cell's shunt subcircuit is placed on the same nodes with SUB at ground.
        """
        network = Network(error=ModelError)
        change = float(temp_c) - tech.TC_REFERENCE_C
        sheets = [(self.source, self.values, "")]
        if shunt:
            sheets.append((self.shunt_source, self.shunt_values, "shunt."))

        def node(name, prefix):
            if name in ("LB", "SUB"):
                return "0"
            return name if name in CELLS[self.cell] else prefix + name

        for source, found, prefix in sheets:
            for element in source.elements:
                value = element.value.evaluate(found)
                scale = 1.0 if element.tc1 is None else 1 + _term(element.tc1).evaluate(found) * change
                kind = element.name[0]
                name = prefix + element.name
                first, second = (node(item, prefix) for item in element.nodes)
                if kind == "R":
                    network.resistor(name, first, second, value * scale)
                elif kind == "L":
                    network.inductor(name, first, second, value * scale)
                elif kind == "C" and capacitors:
                    network.capacitor(name, first, second, value)
                elif kind == "K":
                    network.coupling(name, *(prefix + item for item in element.nodes), value)
        return network

    def impedance(self, frequency, temp_c=27.0, capacitors=True, shunt=False):
        """Open-circuit impedance matrix of the ports (LA, or LC then LA) against LB and SUB."""
        network = self.network(temp_c, capacitors, shunt)
        excitations = numpy.column_stack([network.excitation(currents={port: 1.0}) for port in self.ports])
        solution = network.solve(frequency, excitations)
        rows = [network.node_index(port) for port in self.ports]
        return solution[rows, :]

    def reading(self, frequency, temp_c=27.0, capacitors=True, port=0):
        """Two-terminal reading of the series cell alone, port to LB, the other winding open.

        This is the element that a hand model places between a winding's nodes, with the
        substrate branches placed at the nodes on their own. It is not the reading of the
        cell in place, which single_ended() gives.
        """
        return _reading(complex(self.impedance(frequency, temp_c, capacitors)[port, port]), frequency)

    def single_ended(self, frequency, temp_c=27.0, port=0):
        """Reading of a winding in place: the series cell and its shunt cell, LB and SUB grounded,
        the port driven and the other winding of an inductor3 open."""
        return _reading(complex(self.impedance(frequency, temp_c, True, True)[port, port]), frequency)

    def coupling(self, frequency, temp_c=27.0):
        """Coupling of the series windings, Im Z12 / sqrt(Im Z11 Im Z22)."""
        if self.cell != "inductor3":
            raise ModelError(f"{self.cell} has one winding")
        matrix = self.impedance(frequency, temp_c, capacitors=False)
        return float(matrix[0, 1].imag / math.sqrt(matrix[0, 0].imag * matrix[1, 1].imag))


def model(cell, technology=None, **parameters):
    """Model of one instance: w, s, d in metres and nr_r as the netlist gives them.

    The drawn windings come from russet.layout.inductor.drawn() and, for inductor3,
    stacked_secondary(); either refuses a geometry the generator can't draw.
    """

    technology = technology or tech.load()
    if cell not in ("inductor2", "inductor3"):
        raise ModelError(f"cell {cell!r} has no series model; known: inductor2, inductor3")
    checked = _parameters(parameters)
    computed = values(cell, technology, **checked)
    try:
        primary = layout.drawn(computed["wdrawn"], computed["sdrawn"], computed["ddrawn"], int(computed["ndrawn"]),
                               PRIMARY)
        spirals = {"primary": primary}
        if cell == "inductor3":
            spirals["secondary"] = geometry.stacked_secondary(primary, SECONDARY, technology=technology)
    except LayoutError as error:
        raise ModelError(f"{cell}: {error}") from None
    shunt_cell = f"{cell}_shunt"
    return Model(cell, checked, computed, spirals, sheet(cell, technology),
                 values(shunt_cell, technology, **checked), sheet(shunt_cell, technology))


# ----------------------------------------------------------------------
# Figures of a drawn winding
# ----------------------------------------------------------------------

def single_ended(cell, technology=None, frequencies=READING_HZ, **parameters):
    """Readings in place of each winding of a cell (LA, or LC then LA) at each frequency, 27 C.

    Each winding gives a list of {frequency, inductance, quality}, read on the series cell
    and its shunt cell with LB and SUB grounded and the other winding open.
    """
    item = model(cell, technology, **parameters)
    found = []
    for port in range(len(item.ports)):
        rows = []
        for frequency in frequencies:
            value = item.single_ended(frequency, port=port)
            rows.append({"frequency": frequency, "inductance": value.inductance, "quality": value.quality})
        found.append(rows)
    return found


def figures(kind, width, spacing, inner_diameter, turns, technology=None):
    """The model library's series figures (russet.models.spiral.figures) with the readings in place.

    single_ended holds, at each of READING_HZ, L = Im Z / omega and Q = Im Z / Re Z of the
    winding in place, LA driven (LC for a transformer's primary, prefixed primary_; the
    secondary driven at LA, prefixed secondary_).
    """
    found = library.figures(kind, width, spacing, inner_diameter, turns, technology)
    cell = library.KINDS[kind]
    readings = single_ended(cell, technology, w=width * 1e-6, s=spacing * 1e-6, d=inner_diameter * 1e-6,
                            nr_r=turns)
    if cell == "inductor2":
        return {**found, "single_ended": readings[0]}
    return {**found, "primary_single_ended": readings[0], "secondary_single_ended": readings[1]}
