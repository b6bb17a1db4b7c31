# ======================================================================
# drawn.py  Inductance, resistance and capacitance of drawn windings
# ======================================================================

import math
from dataclasses import dataclass, field

import numpy

from russet import tech
from russet.layout import paths as pathmodule
from russet.layout.canvas import LayoutError
from russet.models import ModelError, partial, winding

EPSILON0 = 8.8541878128e-12

# filaments of about 1 um across and three through the thickness settle the sum within 0.1 %
PITCH_UM = 1.0
LAYERS   = 3

# raster of the overlap between stacked windings
RASTER_UM = 0.25


# ----------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------

def _conductor(layer, technology):
    try:
        return technology.conductor(layer)
    except (KeyError, tech.KitError):
        raise ModelError(f"layer {layer!r} is not a conductor of the kit's stack") from None


def height(layer, technology):
    """Height (um) of a conductor's mid-plane over the substrate."""
    bottom, _ = technology.stack.below(layer)
    return bottom + _conductor(layer, technology).thickness_um / 2


def gap(upper, lower, technology):
    """Distance (um) from the bottom of upper to the top of lower, and the series permittivity
    of the dielectrics listed between them in the kit's stack."""
    top_of_lower = technology.stack.below(lower)[0] + _conductor(lower, technology).thickness_um
    distance = technology.stack.below(upper)[0] - top_of_lower
    if not distance > 0:
        raise ModelError(f"{upper} does not lie above {lower}")
    sequence = technology.stack.sequence
    first, last = sequence.index(("conductor", upper)), sequence.index(("conductor", lower))
    layers = [item for kind, item in sequence[first + 1:last] if kind == "dielectric"]
    if not layers:
        raise ModelError(f"no dielectric between {upper} and {lower} in the kit's stack")
    permittivity = sum(layer.thickness_um for layer in layers) / sum(layer.thickness_um / layer.permittivity
                                                                     for layer in layers)
    return distance, permittivity


# ----------------------------------------------------------------------
# Bars of a path
# ----------------------------------------------------------------------

def _turn(first, second):
    """Signed angle (rad) from direction first to direction second, left positive."""
    cross = first[0] * second[1] - first[1] * second[0]
    dot = first[0] * second[0] + first[1] * second[1]
    return math.atan2(cross, dot)


def bars(path, technology, shared=None):
    """Bars of a path's legs, mitred at every bend of a leg; shared picks the shared legs alone."""
    found = []
    for leg in path.legs:
        if shared is not None and leg.shared != shared:
            continue
        z = height(leg.layer, technology)
        thickness = _conductor(leg.layer, technology).thickness_um
        points = leg.points
        directions = []
        for first, second in zip(points, points[1:]):
            length = math.dist(first, second)
            directions.append(((second[0] - first[0]) / length, (second[1] - first[1]) / length))
        for index, (first, second) in enumerate(zip(points, points[1:])):
            start = 0.0 if index == 0 else partial.mitre(math.degrees(_turn(directions[index - 1],
                                                                              directions[index])))
            end = 0.0 if index == len(directions) - 1 else -partial.mitre(
                math.degrees(_turn(directions[index], directions[index + 1])))
            found.append(partial.Bar(tuple(first), tuple(second), z, leg.width, thickness, start, end))
    return found


# ----------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------

def inductance(path, technology, pitch_um=PITCH_UM, layers=LAYERS):
    """Partial inductance (H) of a winding's whole path from its hot end to its cold end."""
    return partial.inductance(bars(path, technology), pitch_um, layers)


def mutual(first, second, technology, pitch_um=PITCH_UM, layers=LAYERS):
    """Mutual inductance (H) of two paths of one cell; a shared leg carries both currents."""
    own_first, own_second = bars(first, technology, False), bars(second, technology, False)
    shared_first, shared_second = bars(first, technology, True), bars(second, technology, True)
    if len(shared_first) != len(shared_second):
        raise ModelError(f"{first.name} and {second.name} do not share the same legs")
    total = partial.mutual(own_first, own_second, pitch_um, layers)
    if shared_first:
        total += partial.mutual(own_first, shared_second, pitch_um, layers)
        total += partial.mutual(shared_first, own_second, pitch_um, layers)
        total += partial.inductance(shared_first, pitch_um, layers)
    return total


@dataclass(frozen=True)
class Placement:
    """Position (um) and orientation of a winding's cell in a layout."""
    dx:        float = 0.0
    dy:        float = 0.0
    angle_deg: float = 0.0
    mirror:    bool  = False
    reverse:   bool  = False


def placed_mutual(first, first_place, second, second_place, technology, pitch_um=PITCH_UM, layers=LAYERS):
    """Mutual inductance (H) of two windings of separate cells at their placements.

    reverse flips a winding's sense, as when its terminals are connected the other way round.
    """
    moved = []
    for path, place in ((first, first_place), (second, second_place)):
        if not isinstance(place, Placement):
            raise ModelError(f"{place!r} is not a Placement")
        moved.append(partial.placed(bars(path, technology), place.dx, place.dy, place.angle_deg, place.mirror,
                                    place.reverse))
    return partial.mutual(moved[0], moved[1], pitch_um, layers)


# ----------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------

def skin_factor(layer, frequency, technology):
    """R_ac / R_dc of a layer, the single-face form of winding.skin_factor for any conductor."""
    return winding.conductor_skin_factor(_conductor(layer, technology), frequency)


@dataclass(frozen=True)
class Resistance:
    """Series resistance (ohm) of a path by layer and via, and the squares of each layer."""
    metals:  dict
    squares: dict
    vias:    dict
    cuts:    dict

    @property
    def total(self):
        return sum(self.metals.values()) + sum(self.vias.values())


def _parallel(leg, technology):
    """Layers that carry a leg: a layer tied under it counts only when it is the same conductor."""
    if leg.under is None:
        return 1
    first, second = _conductor(leg.layer, technology), _conductor(leg.under, technology)
    if (first.thickness_um, first.sheet_ohm, first.tc1_per_k) != (second.thickness_um, second.sheet_ohm,
                                                                  second.tc1_per_k):
        raise ModelError(f"{leg.under} under {leg.layer} is another conductor, so the leg is no pair of equals")
    return 2


def resistance(path, technology, frequency=0.0, temp_c=27.0):
    """Resistance of a path: length over width times the sheet resistance of each leg's layer, with
    the layer's skin-effect factor and temperature coefficient, plus each via array's cuts in parallel.

    The kit gives no temperature coefficient for its vias, so they are held at their 27 C value.
    A leg with an equal layer tied under it counts half its squares, and the ties are left out.
    """
    if not isinstance(path, pathmodule.Path):
        raise ModelError(f"{path!r} is not a drawn path")
    squares, metals = {}, {}
    for leg in path.legs:
        squares[leg.layer] = squares.get(leg.layer, 0.0) + leg.length / leg.width / _parallel(leg, technology)
    for layer, count in squares.items():
        conductor = _conductor(layer, technology)
        metals[layer] = conductor.sheet_at(temp_c) * count * skin_factor(layer, frequency, technology)
    vias, cuts = {}, {}
    for array in path.vias:
        if array.via not in technology.stack.vias:
            raise ModelError(f"via {array.via!r} is not in the kit's stack")
        vias[array.via] = vias.get(array.via, 0.0) + technology.stack.vias[array.via].ohm_each / array.cuts
        cuts.setdefault(array.via, []).append(array.cuts)
    return Resistance(metals, squares, vias, cuts)


# ----------------------------------------------------------------------
# Capacitance between stacked windings
# ----------------------------------------------------------------------

def _raster(path, layer, origin, shape, step):
    """Cover and potential (1 at the hot end, 0 at the cold end, even along the length) of a
    path's legs on one layer, on a raster of cell centres."""
    cover = numpy.zeros(shape, dtype=bool)
    potential = numpy.zeros(shape)
    total = sum(leg.length for leg in path.legs)
    travelled = 0.0
    for leg in path.legs:
        for index, (first, second) in enumerate(zip(leg.points, leg.points[1:])):
            length = math.dist(first, second)
            if leg.layer == layer:
                half = leg.width / 2
                low = numpy.floor((numpy.minimum(first, second) - half - origin) / step).astype(int)
                high = numpy.ceil((numpy.maximum(first, second) + half - origin) / step).astype(int)
                low = numpy.clip(low, 0, numpy.array(shape) - 1)
                high = numpy.clip(high, 0, numpy.array(shape))
                xs = origin[0] + (numpy.arange(low[0], high[0]) + 0.5) * step
                ys = origin[1] + (numpy.arange(low[1], high[1]) + 0.5) * step
                x, y = numpy.meshgrid(xs, ys, indexing="ij")
                axis = ((second[0] - first[0]) / length, (second[1] - first[1]) / length)
                along = (x - first[0]) * axis[0] + (y - first[1]) * axis[1]
                across = -(x - first[0]) * axis[1] + (y - first[1]) * axis[0]
                inside = (along >= 0) & (along < length) & (numpy.abs(across) <= half)
                # a round join at each bend of the leg fills the outer corner
                if index > 0:
                    inside |= (x - first[0]) ** 2 + (y - first[1]) ** 2 <= half * half
                window = (slice(low[0], high[0]), slice(low[1], high[1]))
                fresh = inside & ~cover[window]
                cover[window] |= inside
                position = numpy.clip(along, 0.0, length)
                potential[window] = numpy.where(fresh, 1 - (travelled + position) / total, potential[window])
            travelled += length
    return cover, potential


@dataclass(frozen=True)
class Split:
    """Capacitance (F) between two stacked windings, lumped onto their hot ends and the joined cold end."""
    total:       float
    hot:         float      # between the hot ends
    first_cold:  float      # first winding's hot end to the cold end
    second_cold: float      # second winding's hot end to the cold end
    area_um2:    dict = field(default_factory=dict)


def stacked_capacitance(first, second, technology, step=RASTER_UM):
    """Parallel-plate capacitance between every layer of one path and every lower layer of another,
    weighted by the potential along each, as the three capacitors that hold the same energy.

    With a and b the potentials of the two windings over an overlap, the energy
    of C (a Va - b Vb)^2 / 2 is that of sum C a b between the hot ends, sum C (a^2 - a b)
    from the first's hot end and sum C (b^2 - a b) from the second's to the cold ends.
    """
    points = [point for path in (first, second) for leg in path.legs for point in leg.points]
    widths = max(leg.width for path in (first, second) for leg in path.legs)
    origin = numpy.min(points, axis=0) - widths
    shape = tuple(numpy.ceil((numpy.max(points, axis=0) + widths - origin) / step).astype(int))
    total = hot = first_cold = second_cold = 0.0
    areas = {}
    for upper in first.layers():
        for lower in second.layers():
            if not height(upper, technology) > height(lower, technology):
                continue
            distance, permittivity = gap(upper, lower, technology)
            per_area = EPSILON0 * permittivity * 1e-12 / (distance * 1e-6)
            cover_a, potential_a = _raster(first, upper, origin, shape, step)
            cover_b, potential_b = _raster(second, lower, origin, shape, step)
            both = cover_a & cover_b
            if not both.any():
                continue
            a, b = potential_a[both], potential_b[both]
            cell = per_area * step * step
            areas[(upper, lower)] = float(both.sum() * step * step)
            total += cell * both.sum()
            hot += cell * float(numpy.sum(a * b))
            first_cold += cell * float(numpy.sum(a * a - a * b))
            second_cold += cell * float(numpy.sum(b * b - a * b))
    return Split(total, hot, first_cold, second_cold, areas)


# ----------------------------------------------------------------------
# Drawn windings
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    """Inductance, resistance and coupling of one drawn cell, from its paths."""
    kind:       str
    geometry:   tuple
    paths:      dict
    inductance: dict
    resistance: dict
    mutual:     float = None
    split:      Split = None

    @property
    def coupling(self):
        if self.mutual is None:
            raise ModelError("a spiral has one winding")
        return self.mutual / math.sqrt(self.inductance["primary"] * self.inductance["secondary"])


def figures(kind, width, spacing, inner_diameter, turns, technology=None, pitch_um=PITCH_UM, layers=LAYERS):
    """Summation and path resistance of a spiral or transformer that the generator draws at this geometry."""
    technology = technology or tech.load()
    try:
        found, _ = pathmodule.paths(kind, width, spacing, inner_diameter, turns, technology)
    except LayoutError as error:
        raise ModelError(f"{kind}: {error}") from None
    values = {name: inductance(path, technology, pitch_um, layers) for name, path in found.items()}
    resistances = {name: resistance(path, technology) for name, path in found.items()}
    if kind == "spiral":
        return Figures(kind, (width, spacing, inner_diameter, turns), found, values, resistances)
    return Figures(kind, (width, spacing, inner_diameter, turns), found, values, resistances,
                   mutual(found["primary"], found["secondary"], technology, pitch_um, layers),
                   stacked_capacitance(found["primary"], found["secondary"], technology))
