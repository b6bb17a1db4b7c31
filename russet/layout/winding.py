# ======================================================================
# winding.py  Geometry of planar spiral windings
# ======================================================================

import math
from dataclasses import dataclass

from russet import tech, values
from russet.design import SECONDARY_RATIO
from russet.layout.canvas import LayoutError

RULE_PREFIX = {"TopMetal2": "TM2", "TopMetal1": "TM1"}

# perimeter of one turn over its diameter across flats
PERIMETER = {
    "octagon": 8 * math.tan(math.pi / 8),
    "square":  4.0,
}

KIT_GRID_UM     = 0.005
DRAWN_STEP_UM   = 0.01

# A winding with a larger inner diameter takes a fifth or more of the 0.6 mm2 area target.
INNER_MAX_UM    = 300.0


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _real(name, value, **limits):
    return values.real(name, value, error=LayoutError, **limits)


def conductor(layer, technology):
    """Conductor of the stack under a spiral layer name."""
    if layer is None:
        raise LayoutError("layer is missing")
    if not isinstance(layer, str):
        raise LayoutError(f"layer {layer!r} is not a layer name")
    if layer not in RULE_PREFIX:
        raise LayoutError(f"layer {layer!r} is not a spiral layer; known: {', '.join(RULE_PREFIX)}")
    return technology.conductor(layer)


def _shape(shape):
    if shape not in PERIMETER:
        raise LayoutError(f"shape {shape!r} is not known; known: {', '.join(PERIMETER)}")
    return shape


def turns_of(turns):
    return values.whole("turns", turns, error=LayoutError)


def rule_limits(layer, technology):
    prefix = RULE_PREFIX[layer]
    return {"width":   (technology.rule(f"{prefix}.a"), f"{prefix}.a"),
            "spacing": (technology.rule(f"{prefix}.b"), f"{prefix}.b"),
            "slit":    (technology.rule(f"Slt.c.{prefix}"), f"Slt.c.{prefix}")}


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def _grid_fix(value):
    # GridFix of the kit's PCell library, truncation onto its 5 nm grid
    return math.trunc(value / KIT_GRID_UM + 0.001) * KIT_GRID_UM


def minimum_inner_diameter(width_um, spacing_um, turns):
    """Smallest inner diameter in um that the kit's inductor generator draws (inductor_minD)."""
    width = _real("width_um", width_um, above=0.0)
    spacing = _real("spacing_um", spacing_um, above=0.0)
    turns = turns_of(turns)
    root = 1 + math.sqrt(2)
    grid = 0.01

    cross = _grid_fix(width / math.sqrt(2) + spacing / 2) + _grid_fix(spacing * 0.4143)
    if turns == 1:
        value = _grid_fix((spacing + 2 * width) * root / 2 + 2 * grid) * 2
    elif turns == 2:
        value = _grid_fix((cross + 2 * grid + width) * 2 * root + grid)
    else:
        value = _grid_fix((2 * cross + 2 * spacing + 4 * width) * root)
    return round(value, 6)


@dataclass(frozen=True)
class Spiral:
    conductor:  tech.Conductor
    shape:      str
    width_um:   float
    spacing_um: float
    inner_um:   float
    turns:      int

    @property
    def layer(self):
        return self.conductor.name

    @property
    def outer_um(self):
        return self.inner_um + 2 * self.turns * self.width_um + 2 * (self.turns - 1) * self.spacing_um

    @property
    def mean_um(self):
        return (self.inner_um + self.outer_um) / 2

    @property
    def fill(self):
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    @property
    def length_um(self):
        # The centre-line perimeters of the turns add up to n times the perimeter at the
        # mean diameter. Leads, crossings and vias are not counted.
        return PERIMETER[self.shape] * self.turns * self.mean_um


def checked(item):
    if not isinstance(item, Spiral):
        raise LayoutError(f"{item!r} is not a Spiral")
    return item


def spiral(layer, width_um, spacing_um, inner_um, turns, shape="octagon", technology=None):
    """Spiral of the given turns on TopMetal2 or TopMetal1, dimensions in um, inner_um across flats."""
    technology = technology or tech.load()
    metal = conductor(layer, technology)
    shape = _shape(shape)
    limits = rule_limits(layer, technology)

    width = _real("width_um", width_um, above=0.0)
    spacing = _real("spacing_um", spacing_um, above=0.0)
    inner = _real("inner_um", inner_um, above=0.0)
    turns = turns_of(turns)

    least, rule = limits["width"]
    if width < least:
        raise LayoutError(f"width_um={width:g} is below {rule} ({least:g} um)")
    most, rule = limits["slit"]
    if width > most:
        raise LayoutError(f"width_um={width:g} is above {rule} ({most:g} um), so the turn would need slits")
    least, rule = limits["spacing"]
    if spacing < least:
        raise LayoutError(f"spacing_um={spacing:g} is below {rule} ({least:g} um)")

    least = minimum_inner_diameter(width, spacing, turns)
    if inner < least - 1e-9:
        raise LayoutError(f"inner_um={inner:g} is below the kit's minimum of {least:g} um "
                          f"for w={width:g}, s={spacing:g} and {turns} turns")
    if inner > INNER_MAX_UM:
        raise LayoutError(f"inner_um={inner:g} is above the largest inner diameter of {INNER_MAX_UM:g} um")
    return Spiral(metal, shape, width, spacing, inner, turns)


def stacked_secondary(primary, layer="TopMetal1", ratio=SECONDARY_RATIO, technology=None):
    """Secondary under a primary: ratio times its turns at its spacing, in the same annulus.

    The secondary keeps the primary's inner diameter, and its width fills the ring up
    to the primary's outer diameter, rounded down onto the 5 nm grid. Its geometry
    therefore follows from the primary's w, s, d and turns alone.
    """
    primary = checked(primary)
    ratio = values.whole("ratio", ratio, error=LayoutError)
    turns = ratio * primary.turns
    band = (primary.outer_um - primary.inner_um) / 2 - (turns - 1) * primary.spacing_um
    width = math.floor(band / turns / KIT_GRID_UM + 1e-9) * KIT_GRID_UM
    if width <= 0:
        raise LayoutError(f"{turns} turns at s={primary.spacing_um:g} um don't fit in the "
                          f"{primary.outer_um - primary.inner_um:g} um annulus of the primary")
    technology = technology or tech.load()
    least, rule = rule_limits(layer, technology)["width"]
    if width < least - 1e-9:
        raise LayoutError(f"secondary width_um={width:g} is below {rule} ({least:g} um)")
    return spiral(layer, round(width, 6), primary.spacing_um, primary.inner_um, turns, primary.shape, technology)
