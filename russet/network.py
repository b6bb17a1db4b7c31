# ======================================================================
# network.py  Complex nodal solver for small-signal networks
# ======================================================================

import math
import numbers
from dataclasses import dataclass

import numpy

from russet import values

GROUND = ("0", "vss", "gnd")


def frequencies(value, error=ValueError):
    """value as a float array of positive, finite frequencies, refused with error otherwise."""
    if value is None:
        raise error("frequency is missing")
    try:
        array = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise error(f"frequency {value!r} is not a number or an array of numbers") from None
    if array.size == 0:
        raise error("frequency array is empty")
    if isinstance(value, (str, bytes, bool)) or not numpy.all(numpy.isfinite(array)) or numpy.any(array <= 0):
        raise error(f"frequency {value!r} must be positive and finite")
    return array


@dataclass
class Element:
    kind:   str
    name:   str
    nodes:  tuple
    value:  object
    series: float = 0.0


class Network:

    def __init__(self, error=ValueError):
        self.error = error
        self.nodes = {}
        self.elements = {}
        self.inductors = {}
        self.couplings = []

    # ------------------------------------------------------------------
    # Elements
    # ------------------------------------------------------------------

    def _real(self, name, value, above=None, at_least=None):
        return values.real(name, value, above=above, at_least=at_least, error=self.error)

    def _node(self, name):
        if not isinstance(name, str) or not name:
            raise self.error(f"node name {name!r} is not a string")
        if name.lower() in GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def _add(self, kind, name, nodes, value, series=0.0):
        if name in self.elements:
            raise self.error(f"element {name} is defined twice")
        self.elements[name] = Element(kind, name, tuple(self._node(node) for node in nodes), value, series)
        return self.elements[name]

    def resistor(self, name, first, second, resistance):
        resistance = self._real(f"{name} resistance", resistance, above=0.0)
        return self._add("Y", name, (first, second), lambda omega: 1.0 / resistance)

    def capacitor(self, name, first, second, capacitance):
        capacitance = self._real(f"{name} capacitance", capacitance, at_least=0.0)
        return self._add("Y", name, (first, second), lambda omega: 1j * omega * capacitance)

    def impedance(self, name, first, second, value):
        """value is a complex impedance, or a function of frequency in Hz that returns one."""
        if not callable(value):
            if value is None or isinstance(value, (bool, str)) or not isinstance(value, numbers.Complex) \
                    or not numpy.isfinite(value) or value == 0:
                raise self.error(f"{name}: impedance {value!r} is not a finite, non-zero complex number")
        function = value if callable(value) else (lambda frequency: value)

        def admittance(omega):
            try:
                result = complex(function(omega / (2 * math.pi)))
            except (TypeError, ValueError):
                raise self.error(f"{name}: impedance function gave no complex number") from None
            if not numpy.isfinite(result) or result == 0:
                raise self.error(f"{name}: impedance {result!r} is zero or not finite")
            return 1.0 / result

        return self._add("Y", name, (first, second), admittance)

    def inductor(self, name, first, second, inductance, resistance=0.0):
        inductance = self._real(f"{name} inductance", inductance, above=0.0)
        resistance = self._real(f"{name} series resistance", resistance, at_least=0.0)
        element = self._add("L", name, (first, second), inductance, resistance)
        self.inductors[name] = len(self.inductors)
        return element

    def coupling(self, name, first, second, k):
        for inductor in (first, second):
            if inductor not in self.inductors:
                raise self.error(f"{name}: inductor {inductor} is not defined")
        k = self._real(f"{name} coupling", k)
        if not 0 < abs(k) < 1:
            raise self.error(f"{name}: coupling {k:g} is outside 0 < |k| < 1")
        self.couplings.append((first, second, k))

    def vccs(self, name, out_plus, out_minus, in_plus, in_minus, transconductance):
        """Current gm (v(in_plus) - v(in_minus)) flows from out_plus through the element to out_minus."""
        transconductance = self._real(f"{name} transconductance", transconductance)
        return self._add("G", name, (out_plus, out_minus, in_plus, in_minus), transconductance)

    # ------------------------------------------------------------------
    # Indexes
    # ------------------------------------------------------------------

    @property
    def size(self):
        return len(self.nodes) + len(self.inductors)

    def node_index(self, name):
        if name.lower() in GROUND:
            return None
        if name not in self.nodes:
            raise self.error(f"node {name} is not in the network")
        return self.nodes[name]

    def branch_index(self, name):
        if name not in self.inductors:
            raise self.error(f"inductor {name} is not in the network")
        return len(self.nodes) + self.inductors[name]

    # ------------------------------------------------------------------
    # Matrix and solution
    # ------------------------------------------------------------------

    def matrix(self, frequency):
        omega = 2 * math.pi * self._real("frequency", frequency, above=0.0)
        matrix = numpy.zeros((self.size, self.size), dtype=complex)

        def stamp(row, column, value):
            if row is not None and column is not None:
                matrix[row, column] += value

        for element in self.elements.values():
            if element.kind == "Y":
                first, second = element.nodes
                admittance = element.value(omega)
                stamp(first, first, admittance)
                stamp(second, second, admittance)
                stamp(first, second, -admittance)
                stamp(second, first, -admittance)
            elif element.kind == "G":
                out_plus, out_minus, in_plus, in_minus = element.nodes
                stamp(out_plus, in_plus, element.value)
                stamp(out_plus, in_minus, -element.value)
                stamp(out_minus, in_plus, -element.value)
                stamp(out_minus, in_minus, element.value)
            else:
                first, second = element.nodes
                branch = self.branch_index(element.name)
                stamp(first, branch, 1.0)
                stamp(second, branch, -1.0)
                stamp(branch, first, 1.0)
                stamp(branch, second, -1.0)
                matrix[branch, branch] -= element.series + 1j * omega * element.value

        for first, second, k in self.couplings:
            mutual = k * math.sqrt(self.elements[first].value * self.elements[second].value)
            row, column = self.branch_index(first), self.branch_index(second)
            matrix[row, column] -= 1j * omega * mutual
            matrix[column, row] -= 1j * omega * mutual

        return matrix

    def excitation(self, currents=None, voltages=None):
        """Right-hand side: currents injected into nodes, and EMFs in series with inductors.

        An EMF e in inductor L from a to b raises v(a) - v(b) by e at zero current.
        """
        vector = numpy.zeros(self.size, dtype=complex)
        for node, current in (currents or {}).items():
            index = self.node_index(node)
            if index is not None:
                vector[index] += current
        for inductor, emf in (voltages or {}).items():
            vector[self.branch_index(inductor)] += emf
        return vector

    def solve(self, frequency, excitations):
        """Solve for one or more right-hand sides (columns); returns node voltages and branch currents."""
        matrix = self.matrix(frequency)
        try:
            return numpy.linalg.solve(matrix, excitations)
        except numpy.linalg.LinAlgError:
            raise self.error(f"network is singular at {frequency:.6g} Hz (floating node?)") from None

    def voltage(self, solution, node):
        index = self.node_index(node)
        return 0.0 if index is None else solution[index]
