# ======================================================================
# inductor.py  Spiral inductor and stacked transformer
# ======================================================================

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from russet import tech as techmodule
from russet import design as designs
from russet.layout import winding
from russet.layout.canvas import Canvas, LayoutError, layout_for

SQRT2 = math.sqrt(2.0)
NM    = 1000

# ----------------------------------------------------------------------
# Drawing constants
# ----------------------------------------------------------------------

LEAD_UM    = 10.0    # leads inside the marker, from the winding to its edge
STUB_UM    = 2.0     # leads beyond the marker, where the ports are labelled
PIN_UM     = 1.0     # IND pin, each side of the marker edge
JOIN_UM    = 5.0     # primary's cold lead over the secondary's, with TopVia2
PAD_RATIO  = 0.5     # via pad of a crossing, in turns of its width
LOWER_PAD_RATIO = 1.0   # via pad of the secondary's dives and crossings, in turns of its width
TIE_CLEARANCE_UM = 1.0   # substrate tie to the marker
TIE_WIDTH_UM     = 0.5
TIE_OPENING_UM   = 2.0   # tie to the leads, where the ring is left open
GRID_NM    = 5
INNER_GRID = 10      # inner diameter, so that the winding is symmetric on the grid

# windings of the design point that each test cell draws
TEST_CELLS = {
    "spiral_ls":      ("spiral", {"winding": "ls"}),
    "spiral_la":      ("spiral", {"winding": "la"}),
    "spiral_ln":      ("spiral", {"winding": "ln"}),
    "transformer_t1": ("transformer", {"primary": "lp"}),
}
COMMAND = "python3 -m russet.layout.inductor --schematics xschem/"

NOFILL = ("Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill",
          "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill", "PWell.block")

# crossings of a symmetric winding alternate between two sides, outermost first
PRIMARY_SIDES   = ("top", "bottom")
SECONDARY_SIDES = ("left", "right")
SIDES = {"top": db.Trans.R0, "bottom": db.Trans.M0, "left": db.Trans.R90, "right": db.Trans.R270}


# ----------------------------------------------------------------------
# Measured parameters
# ----------------------------------------------------------------------

# The kit's LVS deck takes w and s as the least width and space on TopMetal2, nr_r as
# the number of TopMetal2 pieces, and d as the width of the winding's extent less n w
# and (n - 1) s on each side. Every turn is drawn at exactly w and s with its diagonals
# no narrower, and nothing reaches past the outer flats, so the deck reads the drawn values.

def measured(item):
    """w, s, d and nr_r that the PDK's LVS deck measures on a drawn winding (a winding.Spiral)."""
    if not isinstance(item, winding.Spiral):
        raise LayoutError(f"{item!r} is not a winding.Spiral")
    return {"w": item.width_um, "s": item.spacing_um, "d": item.inner_um, "nr_r": item.turns}


def drawn(w, s, d, nr_r, layer="TopMetal2"):
    """The drawn winding (a winding.Spiral) whose measured parameters are w, s, d and nr_r."""
    return winding.spiral(layer, w, s, d, nr_r)


# ----------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------

def _number(name, value):
    if value is None:
        raise LayoutError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LayoutError(f"{name}={value!r} is not a number")
    return float(value)


def _on_grid(name, value, grid_nm):
    nm = round(value * NM)
    if abs(value * NM - nm) > 1e-6 or nm % grid_nm:
        raise LayoutError(f"{name}={value:g} um is not on the {grid_nm} nm grid")
    return nm


def _whole(name, value):
    if value is None:
        raise LayoutError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value != int(value):
        raise LayoutError(f"{name}={value!r} is not a whole number")
    if value < 1:
        raise LayoutError(f"{name}={int(value)} must be at least 1")
    return int(value)


def _geometry(technology, width, spacing, inner_diameter, turns):
    """Checked width, spacing, inner diameter (um) and turns of a winding on TopMetal2."""
    width = _number("width", width)
    spacing = _number("spacing", spacing)
    inner = _number("inner_diameter", inner_diameter)
    turns = _whole("turns", turns)
    for name, value, rule in (("width", width, "TM2.a"), ("spacing", spacing, "TM2.b")):
        if value < technology.rule(rule) - 1e-9:
            raise LayoutError(f"{name}={value:g} um is below {rule} ({technology.rule(rule):g} um)")
    _on_grid("width", width, GRID_NM)
    _on_grid("spacing", spacing, GRID_NM)
    _on_grid("inner_diameter", inner, INNER_GRID)

    # The 45 degree parts are w sqrt(2) rounded up onto the grid, so a turn of exactly
    # Slt.c is wider than Slt.c there.
    slit = technology.rule("Slt.c.TM2")
    diagonal = _ceil(round(width * NM) * SQRT2) / SQRT2 / NM
    if diagonal > slit + 1e-9:
        raise LayoutError(f"width={width:g} um is {diagonal:.4f} um across its 45 degree parts, above "
                          f"Slt.c.TM2 ({slit:g} um), so the turn would need slits")
    if inner > winding.INNER_MAX_UM + 1e-9:
        raise LayoutError(f"inner_diameter={inner:g} um is above the largest of {winding.INNER_MAX_UM:g} um")
    return width, spacing, inner, turns


def marker_fits(technology, item):
    """The marker carries GatPoly:nofill, whose extent GFil.i limits."""
    text = str(technology.rules.get("GFil.i", ""))
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*x\s*(\d+(?:\.\d+)?)\s*", text)
    if not match:
        raise techmodule.KitError(f"rule GFil.i has no extent of the form 'W x H' ({text!r})")
    most = min(float(match.group(1)), float(match.group(2)))
    extent = item.outer_um + 2 * LEAD_UM
    if extent > most + 1e-9:
        raise LayoutError(f"the marker of {extent:.3f} um across (outer diameter {item.outer_um:.3f} um and "
                          f"{LEAD_UM:g} um of leads each side) is above GFil.i ({most:g} um)")


def _design_winding(name, technology):
    try:
        entry = designs.winding(name)
    except designs.DesignError as error:
        raise LayoutError(f"design point: {error}") from None
    if "under" in entry:
        raise LayoutError(f"winding {name} lies under {entry['under']}, so it is drawn with that transformer")
    return winding.spiral(entry["layer"], entry["width_um"], entry["spacing_um"], entry["inner_um"], entry["turns"],
                          technology=technology)


def _requested(technology, name, item, explicit):
    """The winding named in the design point, or the one given by width, spacing, inner_diameter and turns."""
    given = {key: value for key, value in explicit.items() if value is not None}
    if item is not None:
        if given:
            raise LayoutError(f"{name} and {', '.join(given)} can't be given together")
        item = _design_winding(item, technology)
        return item.width_um, item.spacing_um, item.inner_um, item.turns
    return tuple(explicit[key] for key in ("width", "spacing", "inner_diameter", "turns"))


# ----------------------------------------------------------------------
# Geometry in nm
# ----------------------------------------------------------------------

def _ceil(value):
    return GRID_NM * math.ceil(value / GRID_NM - 1e-9)


def _floor(value):
    return GRID_NM * math.floor(value / GRID_NM + 1e-9)


def _octagon(half, diagonal):
    """Octagon with flats at +-half and diagonals at |x| + |y| = diagonal."""
    corner = diagonal - half
    points = [(half, corner), (corner, half), (-corner, half), (-half, corner),
              (-half, -corner), (-corner, -half), (corner, -half), (half, -corner)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def _box(x1, y1, x2, y2):
    return db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


@dataclass
class Stack:
    """Vias from a winding's metal down to its crossings."""
    via:     str
    size:    int
    space:   int
    enclose: int
    ratio:   float

    @classmethod
    def of(cls, technology, upper):
        rules = technology.rule
        if upper == "TopMetal2":
            return cls("TopVia2", round(rules("TV2.a") * NM), round(rules("TV2.b") * NM),
                       round(max(rules("TV2.c"), rules("TV2.d")) * NM), PAD_RATIO)
        return cls("TopVia1", round(rules("TV1.a") * NM), round(rules("TV1.b") * NM),
                   round(max(rules("TV1.c"), rules("TV1.d")) * NM), LOWER_PAD_RATIO)

    def pad(self, width):
        # least pad holds one via with its enclosure, for turns narrower than that
        return _ceil(max(self.ratio * width, self.size + 2 * self.enclose))


@dataclass
class Tie:
    """Via4 between the secondary's Metal5 and the Metal4 drawn under it, over their whole overlap."""
    size:    int
    space:   int
    enclose: int

    @classmethod
    def of(cls, technology):
        rules = technology.rule
        # the array space V4.b1 is the larger of the two, so it holds for a tie of any size
        return cls(round(rules("V4.a") * NM), round(rules("V4.b1") * NM),
                   round(max(rules("V4.c1"), rules("M5.c1")) * NM))

    def cuts(self, region):
        """Cuts on a pitch grid from the origin, each inside the region by its enclosure."""
        pitch = self.size + self.space
        inner = region.merged().sized(-self.enclose)
        candidates = db.Region()
        for polygon in inner.each():
            box = polygon.bbox()
            for x in range(pitch * math.ceil(box.left / pitch), box.right - self.size + 1, pitch):
                for y in range(pitch * math.ceil(box.bottom / pitch), box.top - self.size + 1, pitch):
                    candidates.insert(db.Box(x, y, x + self.size, y + self.size))
        return candidates.inside(inner)


class Rings:
    """Concentric octagonal bands of a winding, innermost first, in nm.

    Every diagonal is placed a rounded-up w sqrt(2) or s sqrt(2) from the one inside
    it, so no diagonal is narrower or closer than the flats.
    """

    def __init__(self, inner, width, spacing, turns):
        self.width, self.spacing, self.turns = width, spacing, turns
        self.pitch = width + spacing
        diagonal_width, diagonal_gap = _ceil(width * SQRT2), _ceil(spacing * SQRT2)
        self.inside, self.outside, self.inside_diagonal, self.outside_diagonal = [], [], [], []
        diagonal = GRID_NM * round(inner / 2 * SQRT2 / GRID_NM)
        for index in range(turns):
            half = inner // 2 + index * self.pitch
            self.inside.append(half)
            self.outside.append(half + width)
            self.inside_diagonal.append(diagonal)
            self.outside_diagonal.append(diagonal + diagonal_width)
            diagonal += diagonal_width + diagonal_gap

    def flat(self, index):
        """Half length of the straight part of a ring's inner edge."""
        return self.inside_diagonal[index] - self.inside[index]

    def band(self, index):
        return (db.Region(_octagon(self.outside[index], self.outside_diagonal[index]))
                - db.Region(_octagon(self.inside[index], self.inside_diagonal[index])))

    def bands(self):
        return [self.band(index) for index in range(self.turns)]


@dataclass
class Crossing:
    """One crossing between ring outer and ring outer - 1, in the frame of its side."""
    outer:   int
    side:    str
    jog:     db.Polygon
    cuts:    tuple
    bridge:  db.Polygon
    pads:    tuple
    left:    int
    right:   int

    @property
    def trans(self):
        return db.Trans(SIDES[self.side])


def _crossing(rings, outer, side, pad):
    """The upper jog joins the outer ring's left part to the inner ring's right part, and
    the bridge below joins the inner ring's left part to the outer ring's right part."""
    w, s, p = rings.width, rings.spacing, rings.pitch
    level = rings.inside[outer]
    diagonal_width, diagonal_gap = _ceil(w * SQRT2), _ceil(s * SQRT2)

    # the jog and the bridge cross at (0, level - s / 2), both w wide
    low = GRID_NM * math.floor((2 * level - s - diagonal_width) / (2 * GRID_NM))
    high = low + diagonal_width
    end = _floor(low - level + s - diagonal_gap)
    start = _ceil(high - level + diagonal_gap)

    def polygon(points):
        return db.Polygon([db.Point(x, y) for x, y in points])

    jog = polygon([(low - level + s, level - s), (high - level + s, level - s), (high - level, level), (low - level, level)])
    cut_outer = polygon([(high - level - w, level + w), (start, level + w), (start, level), (high - level, level)])
    cut_inner = polygon([(end, level - p), (low - level + p, level - p), (low - level + s, level - s), (end, level - s)])
    bridge = polygon([(end - pad, level - p), (level - p - low, level - p), (level - low, level), (start + pad, level),
                      (start + pad, level + w), (level + w - high, level + w), (level - s - high, level - s),
                      (end - pad, level - s)])
    pads = (db.Box(end - pad, level - p, end, level - s), db.Box(start, level, start + pad, level + w))
    return Crossing(outer, side, jog, (cut_outer, cut_inner), bridge, pads, end - pad, start + pad)


def _crossings(rings, sides, pad):
    found = []
    for outer in range(rings.turns - 1, 0, -1):
        found.append(_crossing(rings, outer, sides[(rings.turns - 1 - outer) % 2], pad))
    return found


def _crossings_fit(rings, crossings):
    for crossing in crossings:
        if -crossing.left > rings.flat(crossing.outer - 1) or crossing.right > rings.flat(crossing.outer):
            return False
    return True


@dataclass
class Plan:
    """Rings, crossings and leads of one winding, with what must fit on its flats."""
    rings:     Rings
    stack:     Stack
    crossings: list
    leads:     tuple      # outer edges of the leads, left and right of x = 0

    def fits(self):
        flat = self.rings.flat(self.rings.turns - 1)
        left, right = self.leads
        return _crossings_fit(self.rings, self.crossings) and left <= flat and right <= flat


def _primary_plan(inner, width, spacing, turns, stack):
    rings = Rings(inner, width, spacing, turns)
    half = _ceil(spacing / 2)
    return Plan(rings, stack, _crossings(rings, PRIMARY_SIDES, stack.pad(width)), (half + width, half + width))


def _secondary_plan(inner, w, s, width, turns, stack):
    # The secondary's hot end lies left of the primary's, and its cold end under the primary's.
    rings = Rings(inner, width, s, turns)
    half = _ceil(s / 2)
    leads = (half + w + s + width, half + w)
    return Plan(rings, stack, _crossings(rings, SECONDARY_SIDES, stack.pad(width)), leads)


# ----------------------------------------------------------------------
# Least inner diameter
# ----------------------------------------------------------------------

def _least(fits, low):
    """Least inner diameter on the 10 nm grid from low up that fits, None if none up to four times the largest."""
    high = low
    while not fits(high):
        low, high = high, 2 * high + INNER_GRID
        if high > 4 * round(winding.INNER_MAX_UM * NM):
            return None
    while high - low > INNER_GRID:
        middle = INNER_GRID * ((low + high) // (2 * INNER_GRID))
        if fits(middle):
            high = middle
        else:
            low = middle
    return high


def _kit_least(width, spacing, turns):
    return INNER_GRID * math.ceil(round(winding.minimum_inner_diameter(width, spacing, turns) * NM, 3) / INNER_GRID)


def least_inner_diameter(width, spacing, turns, tech=None):
    """Least inner diameter (um) of a spiral, and what sets it."""
    technology = tech or techmodule.load()
    width, spacing, _, turns = _geometry(technology, width, spacing, winding.INNER_MAX_UM, turns)
    stack = Stack.of(technology, "TopMetal2")
    kit = _kit_least(width, spacing, turns)
    w, s = round(width * NM), round(spacing * NM)
    own = _least(lambda inner: _primary_plan(inner, w, s, turns, stack).fits(), INNER_GRID)
    return _larger(kit, own)


def _larger(kit, own):
    if own is None:
        return None, "the crossings, which fit on no inner diameter"
    if own > kit:
        return own / NM, "the crossings and leads on the flats of the turns"
    return kit / NM, "the kit's least inner diameter (inductor_minD)"


def transformer_least_inner_diameter(width, spacing, turns, tech=None):
    """Least inner diameter (um) of a stacked transformer's primary, and what sets it."""
    technology = tech or techmodule.load()
    width, spacing, _, turns = _geometry(technology, width, spacing, winding.INNER_MAX_UM, turns)
    # The secondary is narrower with twice the turns, and the kit's least for it always
    # lies below the primary's, so only the primary's is taken.
    probe = _stacked(technology, width, spacing, winding.INNER_MAX_UM, turns)
    kit = _kit_least(width, spacing, turns)
    w, s = round(width * NM), round(spacing * NM)
    upper, lower = Stack.of(technology, "TopMetal2"), Stack.of(technology, "TopMetal1")

    def fits(inner):
        primary = _primary_plan(inner, w, s, turns, upper)
        secondary = _secondary_plan(inner, w, s, round(probe.width_um * NM), probe.turns, lower)
        if not (primary.fits() and secondary.fits()):
            return False
        return _dives(technology, primary, secondary) is not None

    return _larger(kit, _least(fits, INNER_GRID))


def _stacked(technology, width, spacing, inner, turns):
    primary = winding.Spiral(technology.conductor("TopMetal2"), "octagon", width, spacing, inner, turns)
    try:
        return winding.stacked_secondary(primary, technology=technology)
    except LayoutError as error:
        raise LayoutError(f"secondary: {error}") from None


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _insert(canvas, layer, region):
    canvas.cell.shapes(canvas.index(layer)).insert(region.merged())


def _um(*values):
    return tuple(value / NM for value in values)


def _vias(canvas, stack, box):
    inset = stack.enclose
    canvas.cuts(stack.via, *_um(box.left + inset, box.bottom + inset, box.right - inset, box.top - inset),
                stack.size / NM, stack.space / NM)


def _draw_winding(plan):
    """Upper metal, bridges and via pads of a winding, before its leads, as regions and boxes."""
    rings = plan.rings
    bands = rings.bands()
    upper, bridges, pads = db.Region(), db.Region(), []
    for crossing in plan.crossings:
        trans = crossing.trans
        outer, inner = crossing.cuts
        bands[crossing.outer] -= db.Region(outer.transformed(trans))
        bands[crossing.outer - 1] -= db.Region(inner.transformed(trans))
        upper += db.Region(crossing.jog.transformed(trans))
        bridges += db.Region(crossing.bridge.transformed(trans))
        pads.extend(pad.transformed(trans) for pad in crossing.pads)
    return bands, upper, bridges, pads


def _marker(canvas, plan, text):
    rings = plan.rings
    outer = rings.turns - 1
    lead = round(LEAD_UM * NM)
    half = rings.outside[outer] + lead
    outline = _octagon(half, rings.outside_diagonal[outer] + _ceil(lead * SQRT2))
    for layer in ("IND",) + NOFILL:
        _insert(canvas, layer, db.Region(outline))
    canvas.cell.shapes(canvas.index("TEXT")).insert(db.DText(text, db.DTrans(db.DVector(0.0, 0.0))))


def _terminal(canvas, metal, name, x1, x2, edge):
    """IND pin across the marker edge, and the port on the lead beyond it."""
    pin, stub = round(PIN_UM * NM), round(STUB_UM * NM)
    x1, x2, edge_um = x1 / NM, x2 / NM, edge / NM
    centre = (x1 + x2) / 2
    canvas.box("IND.pin", x1, edge_um - pin / NM, x2, edge_um + pin / NM)
    canvas.cell.shapes(canvas.index("IND.text")).insert(
        db.DText(name, db.DTrans(db.DVector(centre, edge_um + pin / NM / 2))))
    canvas.label(metal, name, centre, edge_um - stub / NM / 2, pin_box=(x1, edge_um - stub / NM, x2, edge_um))
    return (x1, edge_um - pin / NM, x2, edge_um + pin / NM)


def _substrate_tie(canvas, half, leads):
    """ptap ring around the marker, open where the leads leave so that it is no shorted turn."""
    inner = half / NM + TIE_CLEARANCE_UM
    outer = inner + TIE_WIDTH_UM
    opening = leads / NM + TIE_OPENING_UM
    implant = canvas.rule("pSD.c1")
    edge, space = canvas.rule("Cnt.c"), canvas.rule("Cnt.b")
    size = canvas.rule("Cnt.a")
    # sides hold the corner contacts; the pieces between them keep Cnt.b from those
    pieces = [((-outer, -outer, -inner, outer), (edge, edge)), ((inner, -outer, outer, outer), (edge, edge)),
              ((-inner, inner, inner, outer), (space, space)), ((-inner, -outer, -opening, -inner), (space, edge)),
              ((opening, -outer, inner, -inner), (edge, space))]
    for (x1, y1, x2, y2), (left, right) in pieces:
        canvas.box("Activ", x1, y1, x2, y2)
        canvas.box("Metal1", x1, y1, x2, y2)
        canvas.box("pSD", x1 - implant, y1 - implant, x2 + implant, y2 + implant)
        canvas.cuts("Cont", x1 + left, y1 + edge, x2 - right, y2 - edge, size, space)
    box = pieces[2][0]
    canvas.label("Metal1", "VSS", 0.0, (box[1] + box[3]) / 2, pin_box=box)
    return box


@dataclass
class SpiralRecord:
    measured:  dict
    winding:   winding.Spiral
    terminals: dict
    marker:    float
    plan:      Plan = None


@dataclass
class TransformerRecord:
    measured:  dict
    primary:   winding.Spiral
    secondary: winding.Spiral
    terminals: dict
    marker:    float
    dives:     list = field(default_factory=list)
    plan:       Plan = None
    lower_plan: Plan = None


def _checked(technology, kind, geometry):
    """Winding (a winding.Spiral) of a spiral or a transformer's primary, every limit checked."""
    width, spacing, inner, turns = _geometry(technology, *geometry)
    least_of = least_inner_diameter if kind == "spiral" else transformer_least_inner_diameter
    least, reason = least_of(width, spacing, turns, technology)
    if least is None:
        raise LayoutError(f"no inner diameter fits a {kind} with w={width:g}, s={spacing:g} and {turns} turns: "
                          f"{reason}")
    if inner < least - 1e-9:
        raise LayoutError(f"inner_diameter={inner:g} um is below the least of {least} um for a {kind} with "
                          f"w={width:g}, s={spacing:g} and {turns} turns, set by {reason}")
    item = drawn(width, spacing, inner, turns)
    marker_fits(technology, item)
    return item


def _plan(technology, item):
    return _primary_plan(round(item.inner_um * NM), round(item.width_um * NM), round(item.spacing_um * NM),
                         item.turns, Stack.of(technology, "TopMetal2"))


def _lead_ends(plan):
    """Half gap of the outer turn's ends, marker edge and lead end (y), in nm."""
    rings, outer = plan.rings, plan.rings.turns - 1
    edge = -(rings.outside[outer] + round(LEAD_UM * NM))
    return plan.leads[0] - rings.width, edge, edge - round(STUB_UM * NM)


def spiral(layout=None, name="spiral", tech=None, width=None, spacing=None, inner_diameter=None, turns=None,
           winding=None):
    """Symmetric octagonal spiral on TopMetal2 in the kit's inductor2 marker, from its geometry
    or from a winding of the design point.

    Terminals LA (left) and LB (right) leave the outer turn at the bottom on TopMetal2.
    """
    technology = tech or techmodule.load()
    item = _checked(technology, "spiral", _requested(
        technology, "winding", winding,
        {"width": width, "spacing": spacing, "inner_diameter": inner_diameter, "turns": turns}))

    layout = layout_for(layout, "spiral")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, technology)
    plan = _plan(technology, item)
    bands, upper, bridges, pads = _draw_winding(plan)

    # leads from the bottom of the outer turn
    rings, outer = plan.rings, item.turns - 1
    w = rings.width
    half, edge, bottom = _lead_ends(plan)
    bands[outer] -= _box(-half, -rings.outside[outer], half, -rings.inside[outer])
    for region in bands:
        upper += region
    upper += _box(-half - w, bottom, -half, -rings.inside[outer])
    upper += _box(half, bottom, half + w, -rings.inside[outer])

    _insert(canvas, "TopMetal2", upper)
    _insert(canvas, "TopMetal1", bridges)
    for pad in pads:
        _vias(canvas, plan.stack, pad)
    _marker(canvas, plan, "inductor2")
    terminals = {"LA": _terminal(canvas, "TopMetal2", "LA", -half - w, -half, edge),
                 "LB": _terminal(canvas, "TopMetal2", "LB", half, half + w, edge),
                 "VSS": _substrate_tie(canvas, -edge, half + w)}
    return cell, SpiralRecord(measured(item), item, terminals, -edge / NM, plan)


def _dives(technology, primary, secondary):
    """Where the secondary leaves TopMetal1 for Metal5 under the primary's bridges.

    Each dive is (ring, y1, y2, x1, x2, pad): the ring's TopMetal1 is cut from x1 to x2,
    and Metal5 runs a pad further each way with TopVia1 in the overlaps. None when a dive
    would leave the flat of its ring.
    """
    clearance = round(technology.rule("TM1.b") * NM)
    rings = secondary.rings
    pad = secondary.stack.pad(rings.width)
    found = []
    for crossing in primary.crossings:
        bridge = db.Region(crossing.bridge.transformed(crossing.trans))
        sign = 1 if crossing.side == "top" else -1
        for index in range(rings.turns):
            y1, y2 = sorted((sign * rings.inside[index], sign * rings.outside[index]))
            hit = bridge & _box(-10 ** 9, y1 - clearance, 10 ** 9, y2 + clearance)
            if hit.is_empty():
                continue
            extent = hit.bbox()
            x1, x2 = _floor(extent.left - clearance), _ceil(extent.right + clearance)
            if pad - x1 > rings.flat(index) or x2 + pad > rings.flat(index):
                return None
            found.append((index, y1, y2, x1, x2, pad))
    return found


def transformer(layout=None, name="transformer", tech=None, width=None, spacing=None, inner_diameter=None,
                turns=None, primary=None):
    """Primary on TopMetal2 over its stacked secondary on TopMetal1, in the kit's inductor3 marker,
    from the primary's geometry or from a winding of the design point.

    Terminals from left to right: LA (secondary's hot end, TopMetal1), LC (primary's hot
    end, TopMetal2) and LB (joined cold ends, TopMetal1). Both windings turn clockwise
    from their hot ends. The secondary drops to Metal5 under the primary's bridges, and
    its own crossings, on the left and right, bridge on Metal5. Metal4 lies under every
    Metal5 piece, tied to it by Via4 over the whole overlap.
    """
    technology = tech or techmodule.load()
    item = _checked(technology, "transformer", _requested(
        technology, "primary", primary,
        {"width": width, "spacing": spacing, "inner_diameter": inner_diameter, "turns": turns}))
    lower_item = _stacked(technology, item.width_um, item.spacing_um, item.inner_um, item.turns)

    layout = layout_for(layout, "transformer")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, technology)
    plan = _plan(technology, item)
    lower_plan = _secondary_plan(round(item.inner_um * NM), round(item.width_um * NM), round(item.spacing_um * NM),
                                 round(lower_item.width_um * NM), lower_item.turns, Stack.of(technology, "TopMetal1"))
    dives = _dives(technology, plan, lower_plan)

    # primary, its cold lead ending over the secondary's
    bands, upper, bridges, pads = _draw_winding(plan)
    rings, outer = plan.rings, item.turns - 1
    w = rings.width
    half, edge, bottom = _lead_ends(plan)
    join = -(rings.outside[outer] + round(JOIN_UM * NM))
    bands[outer] -= _box(-half, -rings.outside[outer], half, -rings.inside[outer])
    for region in bands:
        upper += region
    upper += _box(-half - w, bottom, -half, -rings.inside[outer])
    upper += _box(half, join, half + w, -rings.inside[outer])

    # secondary, with its hot end left of the primary's and its cold end under the primary's
    lower_bands, lower, metal5, lower_pads = _draw_winding(lower_plan)
    lower_rings, last = lower_plan.rings, lower_item.turns - 1
    left = lower_plan.leads[0]
    hot = left - lower_rings.width
    lower_bands[last] -= _box(-hot, -lower_rings.outside[last], half, -lower_rings.inside[last])
    for index, y1, y2, x1, x2, pad in dives:
        lower_bands[index] -= _box(x1, y1, x2, y2)
        metal5 += _box(x1 - pad, y1, x2 + pad, y2)
        lower_pads += [db.Box(x1 - pad, y1, x1, y2), db.Box(x2, y1, x2 + pad, y2)]
    for region in lower_bands:
        lower += region
    lower += _box(-left, bottom, -hot, -lower_rings.inside[last])
    lower += _box(half, bottom, half + w, -lower_rings.inside[last])

    # Metal4 under every Metal5 piece halves the resistance of the dives and crossings
    _insert(canvas, "TopMetal2", upper)
    _insert(canvas, "TopMetal1", lower + bridges)
    _insert(canvas, "Metal5", metal5)
    _insert(canvas, "Metal4", metal5)
    _insert(canvas, "Via4", Tie.of(technology).cuts(metal5))
    for pad in pads + [db.Box(half, join, half + w, -rings.outside[outer])]:
        _vias(canvas, plan.stack, pad)
    for pad in lower_pads:
        _vias(canvas, lower_plan.stack, pad)
    _marker(canvas, plan, "inductor3")
    terminals = {"LA": _terminal(canvas, "TopMetal1", "LA", -left, -hot, edge),
                 "LC": _terminal(canvas, "TopMetal2", "LC", -half - w, -half, edge),
                 "LB": _terminal(canvas, "TopMetal1", "LB", half, half + w, edge),
                 "VSS": _substrate_tie(canvas, -edge, left)}
    return cell, TransformerRecord(measured(item), item, lower_item, terminals, -edge / NM, dives, plan,
                                     lower_plan)


# ----------------------------------------------------------------------
# Test cells and their schematics
# ----------------------------------------------------------------------

def cell_parameters(name, tech=None):
    """Kind, winding and measured parameters of a test cell, from the design point now."""
    if name not in TEST_CELLS:
        raise LayoutError(f"{name!r} is not a spiral test cell; known: {', '.join(TEST_CELLS)}")
    kind, parameters = TEST_CELLS[name]
    key = parameters.get("winding") or parameters.get("primary")
    return kind, key, measured(_design_winding(key, tech or techmodule.load()))


def _value(number):
    return f"{number:.3f}".rstrip("0").rstrip(".") + "u"


# net on each pin of the kit's symbols, with the label's offset and flip
SYMBOLS = {
    "spiral":      ("sg13g2_pr/inductor.sym", "inductor2",
                    (("LA", 0, -30, 0), ("LB", 0, 30, 0), ("VSS", 30, 30, 1))),
    "transformer": ("sg13g2_pr/inductor3.sym", "inductor3",
                    (("LA", 0, -30, 0), ("LC", -40, 0, 0), ("LB", 0, 30, 0), ("VSS", 30, 30, 1))),
}
PORTS = {"spiral": ("LA", "LB", "VSS"), "transformer": ("LA", "LC", "LB", "VSS")}


def schematic(name, tech=None):
    """xschem schematic of a test cell: one kit inductor symbol with the measured parameters."""
    kind, key, values = cell_parameters(name, tech)
    symbol, device, pins = SYMBOLS[kind]
    x, y = 200, 0
    if kind == "spiral":
        what = f"{key.upper()} of the LNA, a symmetric spiral on TopMetal2"
    else:
        what = f"T1 of the LNA, primary {key.upper()} on TopMetal2 over its stacked secondary on TopMetal1"
    title = f"{name}  {what}, with the parameters the kit's LVS deck measures. Generated by {COMMAND}"
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 0 -260 0 0 0.3 0.3 {{}}",
             f"C {{{symbol}}} {x} {y} 0 0 {{name={key.upper() if kind == 'spiral' else 'T1'}",
             f"device={device}",
             "spiceprefix=X",
             f"w={_value(values['w'])}",
             f"s={_value(values['s'])}",
             f"d={_value(values['d'])}",
             f"nr_r={values['nr_r']}",
             # the project's model is a subcircuit, which takes no m
             'format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r"',
             "}"]
    for index, (net, dx, dy, flip) in enumerate(pins, 1):
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}")
    for index, net in enumerate(PORTS[kind], 1):
        lines.append(f"C {{iopin.sym}} 0 {-230 + 30 * index} 0 0 {{name=p{index} lab={net}}}")
    return "\n".join(lines) + "\n"


def schematic_parameters(text):
    """Device, w, s, d (um) and nr_r of the inductor instance in a schematic's text."""
    found = {}
    inside = False
    for line in text.splitlines():
        if line.startswith("C {sg13g2_pr/inductor"):
            inside = True
        elif inside and line.startswith("}"):
            break
        elif inside and "=" in line and not line.startswith("format"):
            key, _, value = line.partition("=")
            found[key.strip()] = value.strip()
    missing = [key for key in ("device", "w", "s", "d", "nr_r") if key not in found]
    if missing:
        raise LayoutError(f"schematic has no inductor instance with {', '.join(missing)}")
    values = {"device": found["device"], "nr_r": int(found["nr_r"])}
    for key in ("w", "s", "d"):
        if not found[key].endswith("u"):
            raise LayoutError(f"schematic {key}={found[key]} is not in um")
        values[key] = float(found[key][:-1])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measured parameters and schematics of the spiral test cells.")
    parser.add_argument("--schematics", metavar="FOLDER", help="write CELL.sch of each test cell into FOLDER")
    arguments = parser.parse_args(argv)
    try:
        for name in TEST_CELLS:
            kind, key, values = cell_parameters(name)
            print(f"{name:<15} {key:<4} w={values['w']:g} s={values['s']:g} d={values['d']:g} nr_r={values['nr_r']}")
            if arguments.schematics:
                folder = Path(arguments.schematics)
                folder.mkdir(parents=True, exist_ok=True)
                (folder / f"{name}.sch").write_text(schematic(name))
    except (LayoutError, techmodule.KitError) as error:
        print(f"inductor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
