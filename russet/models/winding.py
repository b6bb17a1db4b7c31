# ======================================================================
# winding.py  Current-sheet inductance and loss of spirals
# ======================================================================

import math
from dataclasses import dataclass

from russet import tech, values
from russet.layout import winding as geometry
from russet.layout.canvas import LayoutError
from russet.models import ModelError

MU0 = 4e-7 * math.pi

# current-sheet c1 to c4 (Mohan et al., IEEE JSSC 1999, table 2)
COEFFICIENTS = {
    "octagon": (1.07, 2.29, 0.00, 0.19),
    "square":  (1.27, 2.07, 0.18, 0.13),
}

BAND_LOW_HZ  = 2.4e9
BAND_HIGH_HZ = 5.2e9
TEMP_RANGE_C = (-55.0, 175.0)


class UnreachableError(ModelError):
    pass


def _real(name, value, **limits):
    return values.real(name, value, error=ModelError, **limits)


def _temperature(temp_c):
    temp_c = _real("temp_c", temp_c)
    low, high = TEMP_RANGE_C
    if not low <= temp_c <= high:
        raise ModelError(f"temp_c={temp_c:g} is outside {low:g} to {high:g} C")
    return temp_c


def _checked(item):
    if not isinstance(item, geometry.Spiral):
        raise ModelError(f"{item!r} is not a Spiral")
    return item


def _conductor(layer, technology):
    try:
        return geometry.conductor(layer, technology)
    except LayoutError as error:
        raise ModelError(str(error)) from None


# ----------------------------------------------------------------------
# Inductance and resistance
# ----------------------------------------------------------------------

def inductance(item):
    """Current-sheet inductance in H."""
    item = _checked(item)
    c1, c2, c3, c4 = COEFFICIENTS[item.shape]
    fill = item.fill
    return (MU0 * item.turns ** 2 * item.mean_um * 1e-6 * c1 / 2
            * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2))


def _resistivity(conductor):
    return conductor.sheet_ohm * conductor.thickness_um * 1e-6


def _skin_depth(conductor, frequency):
    return math.sqrt(_resistivity(conductor) / (math.pi * frequency * MU0))


def _skin_factor(conductor, frequency):
    frequency = _real("frequency", frequency, at_least=0.0)
    if frequency == 0:
        return 1.0
    ratio = conductor.thickness_um * 1e-6 / _skin_depth(conductor, frequency)
    return ratio / -math.expm1(-ratio)


def conductor_skin_factor(conductor, frequency):
    """skin_factor for a conductor of the stack on any layer."""
    if not isinstance(conductor, tech.Conductor):
        raise ModelError(f"{conductor!r} is not a conductor of the stack")
    return _skin_factor(conductor, frequency)


def resistivity(layer, technology=None):
    """Resistivity in ohm m at 27 C, sheet resistance times thickness."""
    return _resistivity(_conductor(layer, technology or tech.load()))


def skin_depth_um(layer, frequency, technology=None):
    """Skin depth in um at 27 C, for a non-magnetic metal."""
    conductor = _conductor(layer, technology or tech.load())
    return _skin_depth(conductor, _real("frequency", frequency, above=0.0)) * 1e6


def skin_factor(layer, frequency, technology=None):
    """R_ac / R_dc = (t / delta) / (1 - exp(-t / delta)), the form of Yue and Wong (1998).

    The factor tends to 1 only as 1 + t / (2 delta), so on TopMetal2 it still adds 5 % at
    10 MHz and 17 % at 100 MHz.
    """
    return _skin_factor(_conductor(layer, technology or tech.load()), frequency)


def resistance(item, frequency=0.0, temp_c=27.0):
    """Series resistance in ohm, at DC when frequency is 0."""
    item = _checked(item)
    temp_c = _temperature(temp_c)

    # The skin depth is held at its 27 C value and the whole resistance is scaled by tc1,
    # as a SPICE resistor with tc1 will do. This overstates the rise at 5.2 GHz a little,
    # which is the safe side at 125 C.
    factor = _skin_factor(item.conductor, frequency)
    return item.conductor.sheet_at(temp_c) * item.length_um / item.width_um * factor


def quality(item, frequency, temp_c=27.0):
    """Q = omega L / R of the series branch alone."""
    frequency = _real("frequency", frequency, above=0.0)
    return 2 * math.pi * frequency * inductance(item) / resistance(item, frequency, temp_c)


def loss_per_nh(item, frequency=BAND_HIGH_HZ, temp_c=27.0):
    """Series resistance in ohm per nH of inductance."""
    return resistance(item, frequency, temp_c) / (inductance(item) * 1e9)


# ----------------------------------------------------------------------
# Windings for a target inductance
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Winding:
    spiral:     geometry.Spiral
    temp_c:     float
    inductance: float
    r_dc:       float
    r_2g4:      float
    r_5g2:      float
    q_2g4:      float
    q_5g2:      float

    @property
    def loss(self):
        return self.r_5g2 / (self.inductance * 1e9)


def winding(item, temp_c=27.0):
    """Current-sheet L, R at DC, 2.4 and 5.2 GHz, and Q at both bands, at one temperature."""
    item = _checked(item)
    found = [resistance(item, frequency, temp_c) for frequency in (0.0, BAND_LOW_HZ, BAND_HIGH_HZ)]
    value = inductance(item)
    return Winding(item, float(temp_c), value, *found,
                   2 * math.pi * BAND_LOW_HZ * value / found[1],
                   2 * math.pi * BAND_HIGH_HZ * value / found[2])


def solve(target_h, layer, width_um, spacing_um, turns, temp_c=27.0, shape="octagon", technology=None,
          estimate=None, most_um=geometry.INNER_MAX_UM, least_um=None):
    """Winding of the given width, spacing and turns whose inner diameter, at most most_um, gives target_h.

    The inner diameter is at least least_um, or the kit's least when None.

    estimate maps a Spiral to its inductance (H); the current-sheet expression when None.
    It must raise UnreachableError for a winding it can't estimate. The inner diameter is
    rounded to the 10 nm step of the generator, and the returned Winding carries the
    current-sheet figures of that geometry whatever estimate was used.
    """
    technology = technology or tech.load()
    target = _real("target_h", target_h, above=0.0)
    _temperature(temp_c)
    measure = estimate or inductance

    def build(inner):
        try:
            return geometry.spiral(layer, width_um, spacing_um, inner, turns, shape, technology)
        except LayoutError as error:
            raise ModelError(str(error)) from None

    try:
        kit_least = geometry.minimum_inner_diameter(width_um, spacing_um, turns)
    except LayoutError as error:
        raise ModelError(str(error)) from None
    least_um = kit_least if least_um is None else max(kit_least, _real("least_um", least_um, above=0.0))
    most = min(_real("most_um", most_um, above=0.0), geometry.INNER_MAX_UM)
    if least_um > most:
        raise UnreachableError(f"the least inner diameter of {least_um:g} um for w={width_um:g}, s={spacing_um:g} "
                               f"and {turns} turns is above the largest of {most:g} um")
    low = build(least_um)
    high = build(most)
    if target < measure(low):
        raise UnreachableError(f"{target * 1e9:g} nH is below the {measure(low) * 1e9:.3g} nH of the smallest "
                               f"inner diameter ({low.inner_um:g} um) for w={low.width_um:g}, "
                               f"s={low.spacing_um:g} and {low.turns} turns")
    if target > measure(high):
        raise UnreachableError(f"{target * 1e9:g} nH is above the {measure(high) * 1e9:.3g} nH of the largest "
                               f"inner diameter ({high.inner_um:g} um) for w={high.width_um:g}, "
                               f"s={high.spacing_um:g} and {high.turns} turns")

    # inductance rises with the inner diameter at fixed w, s and turns
    below, above = low.inner_um, high.inner_um
    while above - below > 1e-6:
        middle = (below + above) / 2
        if measure(build(middle)) < target:
            below = middle
        else:
            above = middle

    step = geometry.DRAWN_STEP_UM
    least = math.ceil(round(low.inner_um / step, 6)) * step
    inner = max(round(above / step) * step, least)
    return winding(build(min(round(inner, 6), high.inner_um)), temp_c)
