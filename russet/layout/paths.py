# ======================================================================
# paths.py  Current path of each drawn winding
# ======================================================================

import math
from dataclasses import dataclass

import klayout.db as db

from russet import tech as techmodule
from russet.layout import inductor as generator
from russet.layout.canvas import LayoutError, new_layout

NM = 1000
TOLERANCE_NM = 1.0
# a jog is ceil(w sqrt 2) / sqrt 2 wide, which the grid puts up to 5 nm above w
WIDTH_NM     = 5.0


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Leg:
    """A run of metal of one width on one layer: centre-line vertices (um) in the sense of the current."""
    layer:  str
    points: tuple
    width:  float
    shared: bool = False
    under:  str = None      # layer drawn under the whole leg and tied to it, in parallel

    @property
    def length(self):
        return sum(math.dist(first, second) for first, second in zip(self.points, self.points[1:]))


@dataclass(frozen=True)
class Vias:
    """A via array between two legs, its cuts counted in the drawn cell."""
    via:    str
    box:    tuple
    cuts:   int
    shared: bool = False


@dataclass(frozen=True)
class Path:
    """Legs and via arrays of one winding from its hot end to its cold end."""
    name:  str
    parts: tuple

    @property
    def legs(self):
        return [part for part in self.parts if isinstance(part, Leg)]

    @property
    def vias(self):
        return [part for part in self.parts if isinstance(part, Vias)]

    def length(self, layer):
        return sum(leg.length for leg in self.legs if leg.layer == layer)

    def layers(self):
        return sorted({leg.layer for leg in self.legs})


# ----------------------------------------------------------------------
# Ring centre lines
# ----------------------------------------------------------------------

class Ring:
    """Centre line of one octagonal ring, in nm, its vertices clockwise from the top flat."""

    def __init__(self, rings, index):
        half = rings.inside[index] + rings.width / 2
        diagonal = (rings.inside_diagonal[index] + rings.outside_diagonal[index]) / 2
        corner = diagonal - half
        self.vertices = [(-corner, half), (corner, half), (half, corner), (half, -corner),
                         (corner, -half), (-corner, -half), (-half, -corner), (-half, corner)]
        self.lengths = [math.dist(self.vertices[k], self.vertices[(k + 1) % 8]) for k in range(8)]
        self.perimeter = sum(self.lengths)
        self.ends = []

    def position(self, point):
        """Distance along the ring, clockwise from the first vertex, of a point on it."""
        start = 0.0
        for k in range(8):
            first, second = self.vertices[k], self.vertices[(k + 1) % 8]
            length = self.lengths[k]
            along = ((point[0] - first[0]) * (second[0] - first[0]) + (point[1] - first[1]) * (second[1] - first[1]))
            along /= length
            across = abs((point[0] - first[0]) * (second[1] - first[1]) - (point[1] - first[1]) * (second[0] - first[0]))
            if across / length <= TOLERANCE_NM and -TOLERANCE_NM <= along <= length + TOLERANCE_NM:
                return start + min(max(along, 0.0), length)
            start += length
        raise LayoutError(f"point {point} is not on the ring's centre line")

    def tangent(self, point):
        """Unit vector of the clockwise sense at a point on the ring."""
        position = self.position(point)
        start = 0.0
        for k in range(8):
            if position <= start + self.lengths[k] + 1e-9:
                first, second = self.vertices[k], self.vertices[(k + 1) % 8]
                return ((second[0] - first[0]) / self.lengths[k], (second[1] - first[1]) / self.lengths[k])
            start += self.lengths[k]
        raise LayoutError(f"point {point} is not on the ring's centre line")

    def add(self, point, direction, key):
        """An end of a ring piece; direction is the frame vector along which the metal extends."""
        tangent = self.tangent(point)
        sense = tangent[0] * direction[0] + tangent[1] * direction[1]
        if abs(abs(sense) - 1) > 1e-6:
            raise LayoutError(f"end {key} does not lie along the ring")
        self.ends.append((self.position(point), 1 if sense > 0 else -1, point, key))

    def walk(self, key):
        """Vertices of the piece that starts at the end named key, and the key of the end where it stops."""
        ends = sorted(self.ends)
        index = next(number for number, end in enumerate(ends) if end[3] == key)
        position, sense, point, _ = ends[index]
        following = ends[(index + sense) % len(ends)]
        if following[1] != -sense or following[3] == key:
            raise LayoutError(f"the ring piece from {key} does not end at an end of its own")
        target = following[0]
        points = [point]
        if sense > 0:
            span = (target - position) % self.perimeter
            corners = [(k, (sum(self.lengths[:k]) - position) % self.perimeter) for k in range(8)]
            corners = sorted((distance, k) for k, distance in corners if 1e-6 < distance < span - 1e-6)
        else:
            span = (position - target) % self.perimeter
            corners = [(k, (position - sum(self.lengths[:k])) % self.perimeter) for k in range(8)]
            corners = sorted((distance, k) for k, distance in corners if 1e-6 < distance < span - 1e-6)
        points += [self.vertices[k] for _, k in corners]
        points.append(following[2])
        return points, following[3]


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def _frame(side):
    trans = db.DTrans(db.Trans(generator.SIDES[side]))

    def point(x, y):
        moved = trans * db.DPoint(x, y)
        return (moved.x, moved.y)

    def vector(x, y):
        moved = trans * db.DVector(x, y)
        return (moved.x, moved.y)
    return point, vector


def _crossing_parts(plan, crossing, upper, lower, tag):
    """Ends on both rings and the connectors of one crossing, in nm.

    The jog on the winding's metal joins the outer ring's left part to the inner ring's
    right part; the bridge below joins the inner ring's left part to the outer ring's
    right part through a via array at each end.
    """
    rings = plan.rings
    w, s, p = rings.width, rings.spacing, rings.pitch
    level = rings.inside[crossing.outer]
    diagonal_width = generator._ceil(w * generator.SQRT2)
    low = generator.GRID_NM * math.floor((2 * level - s - diagonal_width) / (2 * generator.GRID_NM))
    centre = low + diagonal_width / 2
    outer_y, inner_y = level + w / 2, level - s - w / 2
    pad_inner, pad_outer = crossing.pads
    point, vector = _frame(crossing.side)

    ends = {
        f"{tag}.outer.left":  (crossing.outer, point(centre - outer_y, outer_y), vector(-1, 0)),
        f"{tag}.inner.right": (crossing.outer - 1, point(centre - inner_y, inner_y), vector(1, 0)),
        f"{tag}.inner.left":  (crossing.outer - 1, point((pad_inner.left + pad_inner.right) / 2, inner_y),
                               vector(-1, 0)),
        f"{tag}.outer.right": (crossing.outer, point((pad_outer.left + pad_outer.right) / 2, outer_y),
                               vector(1, 0)),
    }
    jog = ("leg", upper, [ends[f"{tag}.outer.left"][1], ends[f"{tag}.inner.right"][1]], diagonal_width / generator.SQRT2)
    bridge = [("vias", plan.stack.via, pad_inner.transformed(crossing.trans)),
              ("leg", lower, [ends[f"{tag}.inner.left"][1], point(inner_y - centre, inner_y),
                              point(outer_y - centre, outer_y), ends[f"{tag}.outer.right"][1]], w),
              ("vias", plan.stack.via, pad_outer.transformed(crossing.trans))]
    links = {(f"{tag}.outer.left", f"{tag}.inner.right"): [jog],
             (f"{tag}.inner.left", f"{tag}.outer.right"): bridge}
    return ends, links


# ----------------------------------------------------------------------
# Tracing
# ----------------------------------------------------------------------

class _Winding:
    """Rings, their ends and the links between ends of one winding, in nm."""

    def __init__(self, plan, upper, lower):
        self.plan, self.upper = plan, upper
        self.rings = [Ring(plan.rings, index) for index in range(plan.rings.turns)]
        self.links = {}
        for number, crossing in enumerate(plan.crossings):
            ends, links = _crossing_parts(plan, crossing, upper, lower, f"x{number}")
            for key, (index, point, direction) in ends.items():
                self.rings[index].add(point, direction, key)
            for (first, second), parts in links.items():
                self.links[first] = (second, parts)
                self.links[second] = (first, _reversed(parts))

    def end(self, index, point, direction, key):
        self.rings[index].add(point, direction, key)

    def link(self, first, second, parts):
        self.links[first] = (second, parts)
        self.links[second] = (first, _reversed(parts))

    def trace(self, start, stop):
        """Parts from the ring end start to the ring end stop, ring pieces on the winding's metal."""
        parts, key, seen = [], start, set()
        while True:
            if key in seen:
                raise LayoutError(f"the winding's path returns to {key}")
            seen.add(key)
            ring = next((ring for ring in self.rings if any(end[3] == key for end in ring.ends)), None)
            if ring is None:
                raise LayoutError(f"no ring holds the end {key}")
            points, key = ring.walk(key)
            parts.append(("leg", self.upper, points, self.plan.rings.width))
            if key == stop:
                return parts
            if key not in self.links:
                raise LayoutError(f"the ring piece ends at {key}, which joins nothing")
            key, linked = self.links[key]
            parts.extend(linked)


def _reversed(parts):
    flipped = []
    for part in reversed(parts):
        if part[0] == "leg":
            flipped.append(("leg", part[1], list(reversed(part[2])), part[3]) + tuple(part[4:]))
        else:
            flipped.append(part)
    return flipped


def _count(cell, technology, via, box):
    layer = cell.layout().layer(*technology.layer(via))
    shapes = db.Region(cell.begin_shapes_rec(layer)) & db.Region(box)
    return shapes.merged().count()


def _finish(name, parts, cell, technology, under=None):
    """Merge touching legs of one layer and width, convert to um, and count the cuts of each via array.

    under maps a layer to the layer tied under every leg on it.
    """
    under = under or {}
    merged = []
    for part in parts:
        if part[0] == "leg":
            _, layer, points, width = part[:4]
            shared = len(part) > 4 and part[4]
            if merged and isinstance(merged[-1], list) and merged[-1][0] == layer and \
                    abs(merged[-1][2] - width) <= WIDTH_NM and merged[-1][3] == shared and \
                    math.dist(merged[-1][1][-1], points[0]) <= TOLERANCE_NM:
                merged[-1][1].extend(points[1:])
            else:
                if merged and isinstance(merged[-1], list) and \
                        math.dist(merged[-1][1][-1], points[0]) > TOLERANCE_NM:
                    raise LayoutError(f"{name}: legs on {merged[-1][0]} and {layer} do not meet")
                merged.append([layer, list(points), width, shared])
        else:
            _, via, box = part[:3]
            shared = len(part) > 3 and part[3]
            merged.append(Vias(via, (box.left / NM, box.bottom / NM, box.right / NM, box.top / NM),
                               _count(cell, technology, via, box), shared))
    result = []
    for item in merged:
        if isinstance(item, list):
            layer, points, width, shared = item
            cleaned = [points[0]]
            for point in points[1:]:
                if math.dist(point, cleaned[-1]) > TOLERANCE_NM:
                    cleaned.append(point)
            result.append(Leg(layer, tuple((x / NM, y / NM) for x, y in cleaned), width / NM, shared,
                              under.get(layer)))
        else:
            if item.cuts < 1:
                raise LayoutError(f"{name}: the via array at {item.box} holds no {item.via} cut")
            result.append(item)
    return Path(name, tuple(result))


def _lead(layer, x, y_from, y_to, width, shared=False):
    return ("leg", layer, [(x, y_from), (x, y_to)], width, shared)


# ----------------------------------------------------------------------
# Spiral and transformer
# ----------------------------------------------------------------------

def spiral_path(cell, record, technology):
    """Path of an inductor2 from LA to LB, from the generator's plan and its drawn cell."""
    plan = record.plan
    rings, outer = plan.rings, plan.rings.turns - 1
    w = rings.width
    half, edge, _ = generator._lead_ends(plan)
    centre = -(rings.inside[outer] + w / 2)
    left, right = -half - w / 2, half + w / 2

    windings = _Winding(plan, "TopMetal2", "TopMetal1")
    windings.end(outer, (left, centre), (-1, 0), "LA")
    windings.end(outer, (right, centre), (1, 0), "LB")
    parts = [_lead("TopMetal2", left, edge, centre, w)] + windings.trace("LA", "LB") + \
        [_lead("TopMetal2", right, centre, edge, w)]
    return _finish("winding", parts, cell, technology)


def transformer_paths(cell, record, technology):
    """Paths of an inductor3: primary from LC to LB, secondary from LA to LB.

    Both end on the secondary's cold lead, which runs on TopMetal1 from the join under
    the primary's cold lead to the marker edge and is marked shared.
    """
    plan, lower_plan = record.plan, record.lower_plan
    rings, outer = plan.rings, plan.rings.turns - 1
    w = rings.width
    half, edge, _ = generator._lead_ends(plan)
    join = -(rings.outside[outer] + round(generator.JOIN_UM * NM))
    join_box = db.Box(half, join, half + w, -rings.outside[outer])
    join_y = (join_box.bottom + join_box.top) / 2
    centre = -(rings.inside[outer] + w / 2)
    hot, cold = -half - w / 2, half + w / 2

    primary = _Winding(plan, "TopMetal2", "TopMetal1")
    primary.end(outer, (hot, centre), (-1, 0), "LC")
    primary.end(outer, (cold, centre), (1, 0), "LB")
    primary_parts = [_lead("TopMetal2", hot, edge, centre, w)] + primary.trace("LC", "LB") + \
        [_lead("TopMetal2", cold, centre, join_y, w), ("vias", plan.stack.via, join_box, True),
         _lead("TopMetal1", cold, join_y, edge, w, True)]

    lower_rings, last = lower_plan.rings, lower_plan.rings.turns - 1
    width = lower_rings.width
    left = lower_plan.leads[0]
    lower_centre = -(lower_rings.inside[last] + width / 2)
    lower_hot = -(left - width / 2)
    secondary = _Winding(lower_plan, "TopMetal1", "Metal5")
    secondary.end(last, (lower_hot, lower_centre), (-1, 0), "LA")
    secondary.end(last, (cold, lower_centre), (1, 0), "LB")
    for number, (index, y1, y2, x1, x2, pad) in enumerate(record.dives):
        middle = (y1 + y2) / 2
        first, second = f"d{number}.left", f"d{number}.right"
        secondary.end(index, (x1 - pad / 2, middle), (-1, 0), first)
        secondary.end(index, (x2 + pad / 2, middle), (1, 0), second)
        secondary.link(first, second, [("vias", lower_plan.stack.via, db.Box(x1 - pad, y1, x1, y2)),
                                       ("leg", "Metal5", [(x1 - pad / 2, middle), (x2 + pad / 2, middle)], y2 - y1),
                                       ("vias", lower_plan.stack.via, db.Box(x2, y1, x2 + pad, y2))])
    secondary_parts = [_lead("TopMetal1", lower_hot, edge, lower_centre, width)] + secondary.trace("LA", "LB")
    # the ring is narrower than the cold lead it ends on
    secondary_parts += [_lead("TopMetal1", cold, lower_centre, join_y, w), _lead("TopMetal1", cold, join_y, edge, w, True)]

    return {"primary": _finish("primary", primary_parts, cell, technology),
            "secondary": _finish("secondary", secondary_parts, cell, technology, {"Metal5": "Metal4"})}


def paths(kind, width, spacing, inner_diameter, turns, tech=None):
    """Draw a spiral or a transformer in a layout of its own and return its paths by name, with the record."""
    layout = new_layout()
    if kind == "spiral":
        cell, record = generator.spiral(layout, tech=tech, width=width, spacing=spacing,
                                        inner_diameter=inner_diameter, turns=turns)
        return {"winding": spiral_path(cell, record, tech or techmodule.load())}, record
    if kind == "transformer":
        cell, record = generator.transformer(layout, tech=tech, width=width, spacing=spacing,
                                             inner_diameter=inner_diameter, turns=turns)
        return transformer_paths(cell, record, tech or techmodule.load()), record
    raise LayoutError(f"kind {kind!r} is not known; known: spiral, transformer")

