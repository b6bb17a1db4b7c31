# ======================================================================
# spiral.py  Lumped models of the spirals and the stacked transformer
# ======================================================================

import argparse
import functools
import math
import numbers
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from russet import tech
from russet.layout import winding as geometry
from russet import design as designs
from russet.layout import inductor as layout
from russet.models import ModelError, fitted, winding

COMMAND    = "python3 -m russet.models.spiral"
LIBRARY    = "build/models/inductors.lib"

# Nodes in the order of the kit's symbols (sg13g2_pr/inductor.sym and inductor3.sym), which
# is also the x order in which the kit's LVS deck sorts the terminals.
CELLS = {
    "inductor2":       ("LA", "LB", "SUB"),
    "inductor3":       ("LA", "LC", "LB", "SUB"),
    "inductor2_shunt": ("LA", "LB", "SUB"),
    "inductor3_shunt": ("LA", "LC", "LB", "SUB"),
}
PARAMETERS = ("w", "s", "d", "nr_r")

# Every instance parameter defaults to a value that the checks refuse, so a line
# without it stops ngspice instead of running with a zero.
UNSET = -1

PRIMARY   = "TopMetal2"
SECONDARY = "TopMetal1"
# metal of each winding's crossings, and of the secondary's dives
LOWER     = {"TopMetal2": "TopMetal1", "TopMetal1": "Metal5"}
# the secondary dives under each primary bridge once for each of the four rings beneath it
DIVES_PER_CROSSING = 4
LEAST_OHM = 1e-6

MU0                  = winding.MU0
EPSILON0             = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.9
COEFFICIENTS         = winding.COEFFICIENTS["octagon"]
PERIMETER            = geometry.PERIMETER["octagon"]

# skin-effect ladder
FIT_BAND_HZ = (0.1e9, 10e9)
FIT_POINTS  = 81
BRANCHES    = 3
FIT_LIMIT   = 0.015
BANDS_HZ    = (winding.BAND_LOW_HZ, winding.BAND_HIGH_HZ)
CENTRE_HZ   = math.sqrt(BANDS_HZ[0] * BANDS_HZ[1])

# readings of a winding in place
READING_HZ  = (1e9, 2.4e9, 5.2e9, 8e9)

# the checks give this much (um) to the conversion from metres
SLACK_UM = 1e-9
# nr_r counts as whole within this
WHOLE    = 1e-6

# substrate resistivity of the process specification, section 2.13
SUBSTRATE_NAME = "RSBLK"



# ----------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------

class Term:
    """A value written as an ngspice expression that Python evaluates the same way."""

    def __init__(self, text, evaluate):
        self.text = text
        self.evaluate = evaluate


def _term(value):
    if isinstance(value, Term):
        return value
    text = f"{float(value):.12g}"
    number = float(text)
    return Term(f"({text})" if number < 0 else text, lambda env: number)


def _operators(symbol, operation):
    def forward(self, other):
        other = _term(other)
        return Term(f"({self.text} {symbol} {other.text})",
                    lambda env: operation(self.evaluate(env), other.evaluate(env)))

    def reflected(self, other):
        other = _term(other)
        return Term(f"({other.text} {symbol} {self.text})",
                    lambda env: operation(other.evaluate(env), self.evaluate(env)))

    return forward, reflected


Term.__add__, Term.__radd__ = _operators("+", operator.add)
Term.__sub__, Term.__rsub__ = _operators("-", operator.sub)
Term.__mul__, Term.__rmul__ = _operators("*", operator.mul)
Term.__truediv__, Term.__rtruediv__ = _operators("/", operator.truediv)
Term.__lt__ = _operators("<", operator.lt)[0]


def _function(name, operation):
    def apply(*arguments):
        terms = [_term(argument) for argument in arguments]
        return Term(f"{name}({', '.join(term.text for term in terms)})",
                    lambda env: operation(*(term.evaluate(env) for term in terms)))
    return apply


ln       = _function("ln", math.log)
sqrt     = _function("sqrt", math.sqrt)
floor    = _function("floor", math.floor)
atan     = _function("atan", math.atan)
absolute = _function("abs", abs)


def select(condition, chosen, otherwise):
    chosen, otherwise = _term(chosen), _term(otherwise)
    return Term(f"({condition.text} ? {chosen.text} : {otherwise.text})",
                lambda env: chosen.evaluate(env) if condition.evaluate(env) else otherwise.evaluate(env))


# ----------------------------------------------------------------------
# Subcircuit sheets
# ----------------------------------------------------------------------

@dataclass
class Element:
    name:  str
    nodes: tuple
    value: Term
    tc1:   object = None


@dataclass
class Sheet:
    cell:     str
    lines:    list = field(default_factory=list)
    checks:   list = field(default_factory=list)
    elements: list = field(default_factory=list)

    def comment(self, text):
        self.lines.append(("comment", text))

    def define(self, name, value):
        self.lines.append(("param", name, _term(value)))
        return Term(name, lambda env: env[name])

    def check(self, name, message, margin):
        """margin >= 0 holds for a drawable geometry."""
        term = self.define(name, margin)
        self.checks.append((message, term))
        return term

    def add(self, name, first, second, value, tc1=None):
        self.elements.append(Element(name, (first, second), _term(value), tc1))

    def evaluate(self, parameters):
        env = dict(parameters)
        for entry in self.lines:
            if entry[0] != "param":
                continue
            _, name, term = entry
            try:
                env[name] = float(term.evaluate(env))
                if not math.isfinite(env[name]):
                    raise ValueError(name)
            except (ValueError, ZeroDivisionError, OverflowError):
                failed = [message for message, margin in self.checks if _fails(margin, env)]
                raise ModelError(f"{self.cell}: {'; '.join(failed) or f'{name} has no value'}") from None
        return env

    def text(self):
        header = " ".join(CELLS[self.cell]) + " " + " ".join(f"{key}={UNSET}" for key in PARAMETERS)
        lines = [f".subckt {self.cell} {header}"]
        for entry in self.lines:
            if entry[0] == "comment":
                lines.append(f"* {entry[1]}")
            else:
                lines.append(f".param {entry[1]:<12} = {{{entry[2].text}}}")
        lines.append("* elements")
        for element in self.elements:
            line = f"{element.name:<8} {element.nodes[0]:<4} {element.nodes[1]:<4} {{{element.value.text}}}"
            if isinstance(element.tc1, Term):
                line += f" tc1={{{element.tc1.text}}}"
            elif element.tc1 is not None:
                line += f" tc1={_term(element.tc1).text}"
            lines.append(line)
        lines.append(f".ends {self.cell}")
        return "\n".join(lines)


def _fails(margin, env):
    try:
        return not margin.evaluate(env) >= 0
    except (KeyError, ValueError, ZeroDivisionError):
        return False


# ----------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Metal:
    name:           str
    thickness_um:   float
    sheet_ohm:      float
    tc1:            float
    width_min_um:   float
    width_max_um:   float
    space_min_um:   float
    height_um:      float
    below:          float
    side:           float
    gap_um:         float
    gap:            float


def _metal(name, technology):
    stack = technology.stack
    conductor = technology.conductor(name)
    prefix = geometry.RULE_PREFIX[name]
    height, below = stack.below(name)

    # the kit's stack file embeds each conductor in the dielectric listed above it
    index = stack.sequence.index(("conductor", name))
    kind, above = stack.sequence[index - 1] if index else (None, None)
    if kind != "dielectric":
        raise tech.KitError(f"no dielectric around conductor {name} in the kit's stack")

    lower = next((item for kind, item in stack.sequence[index + 1:] if kind == "conductor"), None)
    if lower is None:
        raise tech.KitError(f"no conductor below {name} in the kit's stack")
    lower_height, _ = stack.below(lower)
    gap = height - lower_height - technology.conductor(lower).thickness_um
    layers = stack.sequence[index + 1:stack.sequence.index(("conductor", lower))]
    layers = [item for kind, item in layers if kind == "dielectric"]
    if gap <= 0 or not layers:
        raise tech.KitError(f"no dielectric between {name} and {lower} in the kit's stack")
    total = sum(layer.thickness_um for layer in layers)
    permittivity = total / sum(layer.thickness_um / layer.permittivity for layer in layers)

    return Metal(name, conductor.thickness_um, conductor.sheet_ohm, conductor.tc1_per_k,
                 technology.rule(f"{prefix}.a"), technology.rule(f"Slt.c.{prefix}"), technology.rule(f"{prefix}.b"),
                 height, below, above.permittivity, gap, permittivity)


@functools.lru_cache(maxsize=None)
def substrate_resistivity(technology=None):
    """Substrate resistivity in ohm m, the target value of the process specification."""
    technology = technology or tech.load()
    text = tech.pdf_text(technology.root / tech.PROCESS_FILE)
    match = re.search(rf"\b{SUBSTRATE_NAME}\s+\S*cm\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\s+(\d+(?:\.\d+)?)\b", text)
    if not match:
        raise tech.KitError(f"{tech.PROCESS_FILE}: {SUBSTRATE_NAME} (substrate resistivity) not found")
    return float(match.group(2)) * 1e-2


# ----------------------------------------------------------------------
# Skin-effect ladder
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ladder:
    """R_dc (1 + sum of a_k R || L branches), each branch of corner p_k (tau_k = 1 / 2 pi p_k)."""
    layer:    str
    corners:  tuple
    weights:  tuple
    error:    float

    @property
    def taus(self):
        return tuple(1 / (2 * math.pi * corner) for corner in self.corners)

    def factor(self, frequency):
        """Impedance of the ladder over R_dc."""
        ratio = 1j * frequency / numpy.asarray(self.corners)
        return complex(1 + numpy.sum(numpy.asarray(self.weights) * ratio / (1 + ratio)))

    def inductance(self, frequency):
        """Inductance of the ladder over R_dc (H per ohm)."""
        return self.factor(frequency).imag / (2 * math.pi * frequency)


@functools.lru_cache(maxsize=None)
def ladder(layer, technology=None):
    """Ladder fitted to winding.skin_factor over FIT_BAND_HZ.

    The weights are a least-squares fit in relative error, and the corner frequencies are
    searched for the smallest largest error.
    """
    technology = technology or tech.load()
    points = numpy.geomspace(*FIT_BAND_HZ, FIT_POINTS)
    target = numpy.array([_skin(layer, point, technology) for point in points])

    def solve(logs):
        ratio = (points[:, None] / 10 ** logs[None, :]) ** 2
        basis = ratio / (1 + ratio)
        weights = numpy.linalg.lstsq(basis / target[:, None], (target - 1) / target, rcond=None)[0]
        if numpy.any(weights <= 0):
            return math.inf, weights
        return float(numpy.max(numpy.abs((1 + basis @ weights) / target - 1))), weights

    # coordinate search on the corner frequencies, decades apart to begin with
    logs = numpy.linspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), BRANCHES)
    error, _ = solve(logs)
    step = 0.25
    while step > 1e-3:
        moved = False
        for index in range(BRANCHES):
            for sign in (1.0, -1.0):
                trial = logs.copy()
                trial[index] += sign * step
                trial_error, _ = solve(trial)
                if trial_error < error:
                    logs, error, moved = trial, trial_error, True
        if not moved:
            step /= 2
    error, weights = solve(logs)
    if not error <= FIT_LIMIT:
        raise ModelError(f"skin-effect ladder on {layer} misses winding.skin_factor by {error:.2%}, "
                         f"above {FIT_LIMIT:.1%}")
    return Ladder(layer, tuple(float(10 ** value) for value in logs), tuple(float(value) for value in weights), error)


def fit_error(layer, frequency, technology=None):
    """Relative error of the ladder's resistance against winding.skin_factor at one frequency."""
    technology = technology or tech.load()
    return ladder(layer, technology).factor(frequency).real / _skin(layer, frequency, technology) - 1


def _skin(layer, frequency, technology):
    return winding.conductor_skin_factor(technology.conductor(layer), frequency)


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def _micrometres(value):
    # metres to um, rounded to 1e-9 um so that 2u reads as 2 exactly
    return floor(value * 1e15 + 0.5) / 1e9


def _drawn(sheet):
    """Drawn width, spacing, inner diameter and turns (um) from the deck's w, s, d and nr_r.

    This is the rule of russet.layout.inductor.drawn(), written as expressions;
    tests/test_models.py compares the two for one to five turns.
    """
    names = {key: Term(key, lambda env, key=key: env[key]) for key in PARAMETERS}
    sheet.comment("drawn geometry in um")
    return (sheet.define("wdrawn", _micrometres(names["w"])),
            sheet.define("sdrawn", _micrometres(names["s"])),
            sheet.define("ddrawn", _micrometres(names["d"])),
            sheet.define("ndrawn", floor(names["nr_r"] + 0.5)))


def _grid_fix(value):
    return floor(value / geometry.KIT_GRID_UM + 0.001) * geometry.KIT_GRID_UM


def _least_inner(width, spacing, turns):
    """geometry.minimum_inner_diameter as an expression."""
    root = 1 + math.sqrt(2)
    grid = 0.01
    cross = _grid_fix(width / math.sqrt(2) + spacing / 2) + _grid_fix(spacing * 0.4143)
    one = _grid_fix((spacing + 2 * width) * root / 2 + 2 * grid) * 2
    two = _grid_fix((cross + 2 * grid + width) * 2 * root + grid)
    more = _grid_fix((2 * cross + 2 * spacing + 4 * width) * root)
    return select(turns < 1.5, one, select(turns < 2.5, two, more))


def _check_winding(sheet, tag, label, metal, width, spacing, inner, turns):
    rule = geometry.RULE_PREFIX[metal.name]
    least = sheet.define(f"dleast{tag}", _least_inner(width, spacing, turns))
    sheet.check(f"okwlow{tag}", f"{label} w below {rule}.a ({metal.width_min_um:g} um)",
                width - metal.width_min_um + SLACK_UM)
    sheet.check(f"okwhigh{tag}", f"{label} w above Slt.c.{rule} ({metal.width_max_um:g} um)",
                metal.width_max_um - width + SLACK_UM)
    sheet.check(f"okslow{tag}", f"{label} s below {rule}.b ({metal.space_min_um:g} um)",
                spacing - metal.space_min_um + SLACK_UM)
    sheet.check(f"okdlow{tag}", f"{label} d below the kit's least inner diameter", inner - least + SLACK_UM)
    sheet.check(f"okdhigh{tag}", f"{label} d above {geometry.INNER_MAX_UM:g} um",
                geometry.INNER_MAX_UM - inner + SLACK_UM)


def _check_turns(sheet):
    turns = Term("nr_r", lambda env: env["nr_r"])
    sheet.check("oknwhole", "nr_r is not a whole number", WHOLE - absolute(turns - floor(turns + 0.5)))
    sheet.check("oknlow", "nr_r below 1", turns - 1 + WHOLE)


def _validity(sheet):
    # A failed check gives sqrt of a negative number, so every value below is NaN
    # and ngspice stops on the first element.
    total = None
    for _, margin in sheet.checks:
        total = sqrt(margin) if total is None else total + sqrt(margin)
    sheet.comment("NaN from here on when a check fails")
    return sheet.define("valid", 1 + 0 * total)


@dataclass
class WindingTerms:
    """Names of one winding's values in a sheet."""
    prefix: str
    metal:  Metal
    width:  Term
    inner:  Term
    turns:  Term
    outer:  Term
    mean:   Term
    fill:   Term
    length: Term
    area:   Term
    lsheet: Term
    rsheet: Term
    lower:  tech.Conductor = None
    lsum:   Term = None
    rmain:  Term = None
    rlower: Term = None
    rvias:  Term = None


def _sheet_terms(fill, shift=None):
    """ln(c2 / fill) + c3 fill + c4 fill^2, less shift; a zero coefficient is left out."""
    _, c2, c3, c4 = COEFFICIENTS
    total = ln(c2 / fill)
    if shift is not None:
        total = total - shift
    if c3:
        total = total + c3 * fill
    if c4:
        total = total + c4 * fill * fill
    return total


def _winding(sheet, prefix, metal, width, spacing, inner, turns):
    c1 = COEFFICIENTS[0]
    sheet.comment(f"{metal.name} winding")
    outer = sheet.define(f"{prefix}outer", inner + 2 * turns * width + 2 * (turns - 1) * spacing)
    mean = sheet.define(f"{prefix}mean", (inner + outer) / 2)
    fill = sheet.define(f"{prefix}fill", (outer - inner) / (outer + inner))
    length = sheet.define(f"{prefix}length", PERIMETER * turns * mean)
    area = sheet.define(f"{prefix}area", length * width)
    lsheet = sheet.define(f"{prefix}lsheet", MU0 * turns * turns * mean * 1e-6 * c1 / 2 * _sheet_terms(fill))
    rsheet = sheet.define(f"{prefix}rsheet", metal.sheet_ohm * length / width)
    return WindingTerms(prefix, metal, width, inner, turns, outer, mean, fill, length, area, lsheet, rsheet)


# ----------------------------------------------------------------------
# Drawn path, through the fit to the grid of summations
# ----------------------------------------------------------------------

# quantities of the fit by role: inductance, squares of the winding's metal, squares below
ROLES = {
    "spiral":    ("inductor2", "l", "main", "lower"),
    "primary":   ("inductor3", "lp", "pmain", "plower"),
    "secondary": ("inductor3", "ls", "smain", "slower"),
}


def _fitted(sheet, name, cell, quantity, turns, width, spacing, inner):
    """One quantity of the fit, its polynomial chosen by the turns."""

    entry = fitted.load()["cells"][cell]["turns"]
    counts = sorted(int(key) for key in entry)
    basis = fitted.features(cell, width, spacing, inner, log=ln)

    def polynomial(count):
        total = None
        for weight, value in zip(entry[str(count)][quantity], basis):
            term = value * weight if isinstance(value, Term) else _term(weight * value)
            total = term if total is None else total + term
        return total

    value = polynomial(counts[-1])
    for count in reversed(counts[:-1]):
        value = select(turns < count + 0.5, polynomial(count), value)
    return sheet.define(name, value)


def check_fit_range(sheet, cell, tag, label, width, spacing, outer, turns):
    """Refuse a geometry outside the grid that the fit was made on."""

    entry = fitted.load()["cells"][cell]["range"]
    counts = sorted(int(key) for key in entry)
    most = counts[-1]
    sheet.check(f"oknfit{tag}", f"{label} nr_r above the fitted {most} turns", most + WHOLE - turns)
    low, high = _term(entry[str(most)][0]), _term(entry[str(most)][1])
    for count in reversed(counts[:-1]):
        low = select(turns < count + 0.5, entry[str(count)][0], low)
        high = select(turns < count + 0.5, entry[str(count)][1], high)
    sheet.check(f"okwfitlow{tag}", f"{label} w below the fitted range for its turns", width - low + SLACK_UM)
    sheet.check(f"okwfithigh{tag}", f"{label} w above the fitted range for its turns", high - width + SLACK_UM)
    sheet.check(f"oksfit{tag}", f"{label} s above the fitted {max(fitted.SPACINGS):g} um",
                max(fitted.SPACINGS) - spacing + SLACK_UM)
    sheet.check(f"okofit{tag}", f"{label} outer diameter above the fitted {fitted.OUTER_HIGH:g} um",
                fitted.OUTER_HIGH - outer + SLACK_UM)


def _ceil_grid(value):
    # up onto the generator's 5 nm grid
    step = geometry.KIT_GRID_UM
    return 0 - floor(0 - value / step + 1e-9) * step


def cuts(length, width, stack):
    """Cuts of a via array in a pad of length x width (um), as the generator's cuts() places them."""
    size, pitch = stack.size / 1000, (stack.size + stack.space) / 1000
    inset = 2 * stack.enclose / 1000
    return ((floor((length - inset - size) / pitch + 1e-9) + 1)
            * (floor((width - inset - size) / pitch + 1e-9) + 1))


def _pad(width, stack, ratio):
    # the generator's Stack.pad: a share of the turn width, at least one cut with its enclosure
    least = (stack.size + 2 * stack.enclose) / 1000
    half = width * ratio
    return _ceil_grid(select(half < least, least, half))


def _path(sheet, item, role, spacing, technology, primary=None):
    """Summation and drawn-path resistance of one winding: lsum, rmain, rlower, rvias and rdc.

    The fit of an inductor3 is made in the primary's geometry, which the secondary follows.
    """

    cell, inductance, main, lower = ROLES[role]
    prefix, metal = item.prefix, item.metal
    lower_metal = technology.conductor(LOWER[metal.name])
    base = primary or item
    geometry = (base.turns, base.width, spacing, base.inner)
    sheet.comment(f"{role} from the summation over its drawn path ({fit_source()})")
    lsum = _fitted(sheet, f"{prefix}lratio", cell, inductance, *geometry)
    lsum = sheet.define(f"{prefix}lsum", lsum * item.lsheet)
    ratio = _fitted(sheet, f"{prefix}squares", cell, main, *geometry)
    rmain = sheet.define(f"{prefix}rmain", metal.sheet_ohm * ratio * item.length / item.width)
    squares = _fitted(sheet, f"{prefix}lowersq", cell, lower, *geometry)
    rlower = sheet.define(f"{prefix}rlower", _least_resistance(lower_metal.sheet_ohm * squares))

    # via arrays: two pads a crossing, the primary's join, and two pads a dive of the secondary
    stack = layout.Stack.of(technology, metal.name)
    via = technology.stack.vias[stack.via]
    pad = sheet.define(f"{prefix}pad", _pad(item.width, stack, stack.ratio))
    pads = 2 * (item.turns - 1)
    if role == "secondary":
        pads = pads + 2 * DIVES_PER_CROSSING * (primary.turns - 1)
    rvias = pads * via.ohm_each / cuts(pad, item.width, stack)
    if role == "primary":
        rvias = rvias + via.ohm_each / cuts(item.width, layout.JOIN_UM, stack)
    rvias = sheet.define(f"{prefix}rvias", _least_resistance(rvias))
    sheet.define(f"{prefix}rdc", rmain + rlower + rvias)
    return WindingTerms(prefix, metal, item.width, item.inner, item.turns, item.outer, item.mean, item.fill,
                        item.length, item.area, item.lsheet, item.rsheet, lower_metal, lsum, rmain, rlower, rvias)


def _least_resistance(value):
    # A winding without crossings has no metal below and no vias, and ngspice refuses a
    # resistor of 0 ohm, so each part keeps at least 1 uohm.
    return select(value < LEAST_OHM, LEAST_OHM, value)


def fit_source():
    return f"{fitted.COMMAND} --fit"


def _between_turns(sheet, item, spacing):
    # Sidewall capacitance of each pair of adjacent turns, weighted by (1/n)^2 for a
    # potential that falls evenly turn by turn, and one w x w overlap for each of the
    # n - 1 crossings over the conductor below.
    metal, turns = item.metal, item.turns
    gaps = PERIMETER * ((turns - 1) * item.inner + turns * (turns - 1) * item.width
                        + (turns - 1) * (turns - 1) * spacing)
    sheet.define(f"{item.prefix}cturns", EPSILON0 * metal.side * metal.thickness_um * 1e-6 * gaps
                 / (spacing * turns * turns))
    sheet.define(f"{item.prefix}cunder", EPSILON0 * metal.gap * (turns - 1) * item.width * item.width * 1e-12
                 / (metal.gap_um * 1e-6))


def _series(sheet, item, hot, cold, name, technology, coupled=False):
    """Inductor holding the summation, a skin-effect ladder for each metal of the path, and the vias."""
    parts = [(item.metal.name, item.rmain, "m"), (item.lower.name, item.rlower, "l")]
    ladders = [(layer, resistance, tag, ladder(layer, technology)) for layer, resistance, tag in parts]
    compensation = None
    for layer, resistance, _, fit in ladders:
        term = resistance * fit.inductance(CENTRE_HZ)
        compensation = term if compensation is None else compensation + term

    # Each ladder carries inductance of its own, which rises with its metal's tc1. It is
    # taken off the main inductor at the band centre, and parts with the opposite tc1
    # keep the total there at the summation at every temperature. A coupled winding
    # keeps those parts out of the coupled inductor, so that the mutual inductance does
    # not change with temperature either.
    prefix = item.prefix
    if coupled:
        lmain = sheet.define(f"{prefix}lmain", item.lsum - 2 * compensation)
    else:
        lmain = sheet.define(f"{prefix}lmain", item.lsum - compensation)
        drift = None
        for layer, resistance, _, fit in ladders:
            term = -_metal_tc(layer, technology) * resistance * fit.inductance(CENTRE_HZ)
            drift = term if drift is None else drift + term
        sheet.define(f"{prefix}tcmain", drift / lmain)

    node = iter(f"{prefix or 'n'}{index}" for index in range(1, 40))
    previous = next(node)
    if coupled:
        sheet.add(name, hot, previous, lmain)
        for layer, resistance, tag, fit in ladders:
            hold = sheet.define(f"{prefix}lhold{tag}", resistance * fit.inductance(CENTRE_HZ))
            following = next(node)
            sheet.add(f"L{prefix}hold{tag}", previous, following, hold, -_metal_tc(layer, technology))
            previous = following
    else:
        sheet.add(name, hot, previous, lmain, _named(prefix, "tcmain"))
    for layer, resistance, tag, fit in ladders:
        tc1 = _metal_tc(layer, technology)
        following = next(node)
        sheet.add(f"R{prefix}{tag}0", previous, following, resistance, tc1)
        previous = following
        for index, (weight, tau) in enumerate(zip(fit.weights, fit.taus), 1):
            following = next(node)
            sheet.add(f"R{prefix}{tag}{index}", previous, following, resistance * weight, tc1)
            sheet.add(f"L{prefix}{tag}{index}", previous, following, resistance * weight * tau, tc1)
            previous = following

    # the kit gives the vias no temperature coefficient
    sheet.add(f"R{prefix}vias", previous, cold, item.rvias)


def _metal_tc(layer, technology):
    return technology.conductor(layer).tc1_per_k


def _named(prefix, name):
    key = f"{prefix}{name}"
    return Term(key, lambda env: env[key])


def _coupling(sheet, primary, secondary, distance_um):
    """Current-sheet mutual inductance of two windings in one annulus, distance_um apart.

    The current-sheet expression rests on the geometric mean distance of the sheet
    across its annulus (ln(c2 / fill) holds ln(d_avg / GMD)). The mutual inductance takes
    the GMD between the two sheets instead (Grover): two strips of width a, distance h
    apart, against the strip's own GMD of a exp(-3/2).
    """
    ratio = sheet.define("spread", distance_um / ((primary.outer - primary.inner) / 2))
    shift = sheet.define("shift", ln(1 + ratio * ratio) / 2 + 2 * ratio * atan(1 / ratio)
                         - ratio * ratio / 2 * ln(1 + 1 / (ratio * ratio)))
    return (MU0 * primary.turns * secondary.turns * primary.mean * 1e-6 * COEFFICIENTS[0] / 2
            * _sheet_terms(primary.fill, shift))


# ----------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------

def _kit_lines(sheet, metals, crossings=()):
    for metal in metals:
        sheet.comment(f"{metal.name}: t {metal.thickness_um:g} um, {metal.sheet_ohm * 1e3:g} mohm/sq, "
                      f"tc1 {metal.tc1:g}/K, {metal.height_um:.4g} um over the substrate at er {metal.below:.4g}")
    for conductor in crossings:
        sheet.comment(f"{conductor.name}: t {conductor.thickness_um:g} um, {conductor.sheet_ohm * 1e3:g} mohm/sq, "
                      f"tc1 {conductor.tc1_per_k:g}/K, crossings")


def _primary(sheet, technology):
    metal = _metal(PRIMARY, technology)
    width, spacing, inner, turns = _drawn(sheet)
    _check_turns(sheet)
    _check_winding(sheet, "", "primary" if sheet.cell.startswith("inductor3") else "winding",
                   metal, width, spacing, inner, turns)
    return metal, width, spacing, inner, turns


def _secondary_geometry(sheet, metal, width, spacing, inner, turns):
    # geometry.stacked_secondary: ratio times the turns in the primary's annulus, width on the grid
    ratio = geometry.SECONDARY_RATIO
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    band = (outer - inner) / 2 - (ratio * turns - 1) * spacing
    sheet.comment(f"secondary: {ratio} times the turns in the primary's annulus")
    swidth = sheet.define("wsecond", floor(band / (ratio * turns) / geometry.KIT_GRID_UM + 1e-9) * geometry.KIT_GRID_UM)
    sturns = sheet.define("nsecond", ratio * turns)
    _check_winding(sheet, "sec", "secondary", metal, swidth, spacing, inner, sturns)
    return swidth, sturns


def _outer(width, spacing, inner, turns):
    return inner + 2 * turns * width + 2 * (turns - 1) * spacing


def inductor2_sheet(technology=None, fitted=True):
    technology = technology or tech.load()
    sheet = Sheet("inductor2")
    metal, width, spacing, inner, turns = _primary(sheet, technology)
    if fitted:
        check_fit_range(sheet, "inductor2", "", "winding", width, spacing, _outer(width, spacing, inner, turns), turns)
    _kit_lines(sheet, [metal], [technology.conductor(LOWER[metal.name])])
    valid = _validity(sheet)
    item = _winding(sheet, "", metal, width * valid, spacing, inner, turns)
    _between_turns(sheet, item, spacing)
    if not fitted:
        return sheet
    item = _path(sheet, item, "spiral", spacing, technology)
    _series(sheet, item, "LA", "LB", "Lmain", technology)
    sheet.add("Cturns", "LA", "LB", _named("", "cturns"))
    sheet.add("Cunder", "LA", "LB", _named("", "cunder"))
    return sheet


def _stacked_windings(sheet, technology, fitted=False):
    """Primary and secondary of a transformer from its four parameters, with their metals."""
    metal, width, spacing, inner, turns = _primary(sheet, technology)
    if fitted:
        check_fit_range(sheet, "inductor3", "", "primary", width, spacing, _outer(width, spacing, inner, turns), turns)
    lower = _metal(SECONDARY, technology)
    swidth, sturns = _secondary_geometry(sheet, lower, width, spacing, inner, turns)
    _kit_lines(sheet, [metal, lower], [technology.conductor(LOWER[lower.name])])
    valid = _validity(sheet)
    primary = _winding(sheet, "p", metal, width * valid, spacing, inner, turns)
    secondary = _winding(sheet, "s", lower, swidth * valid, spacing, inner, sturns)
    return metal, lower, spacing, primary, secondary


def inductor3_sheet(technology=None, fitted=True):
    technology = technology or tech.load()
    sheet = Sheet("inductor3")
    metal, lower, spacing, primary, secondary = _stacked_windings(sheet, technology, fitted)
    _between_turns(sheet, primary, spacing)
    _between_turns(sheet, secondary, spacing)

    # current-sheet mutual inductance, mid-planes of the two metals apart
    distance = (metal.height_um + metal.thickness_um / 2) - (lower.height_um + lower.thickness_um / 2)
    sheet.comment(f"current-sheet coupling, windings {distance:.4g} um apart")
    mutual = sheet.define("mutual", _coupling(sheet, primary, secondary, distance))
    sheet.define("ksheet", mutual / sqrt(primary.lsheet * secondary.lsheet))

    # Plate capacitance of the secondary's area under the primary, the scale of the split below.
    cstack = sheet.define("cstack", EPSILON0 * metal.gap * secondary.area * 1e-12 / (metal.gap_um * 1e-6))
    if not fitted:
        return sheet

    primary = _path(sheet, primary, "primary", spacing, technology)
    secondary = _path(sheet, secondary, "secondary", spacing, technology, primary=primary)
    turns, width, inner = primary.turns, primary.width, primary.inner
    ratio = _fitted(sheet, "mratio", "inductor3", "m", turns, width, spacing, inner)
    msum = sheet.define("msum", ratio * mutual)
    sheet.define("coupling", msum / sqrt(primary.lsum * secondary.lsum))

    # The capacitance between the windings, weighted by the potential along the drawn
    # winding order, lumped as the three capacitors that hold the same energy.
    sheet.comment("capacitance between the windings from the drawn winding order")
    for name in ("chot", "cpcold", "cscold"):
        share = _fitted(sheet, f"{name}ratio", "inductor3", name, turns, width, spacing, inner)
        sheet.define(name, share * cstack)

    _series(sheet, primary, "LC", "LB", "Lpri", technology, coupled=True)
    _series(sheet, secondary, "LA", "LB", "Lsec", technology, coupled=True)
    element = sheet.define("kelement", msum / sqrt(_named("p", "lmain") * _named("s", "lmain")))
    sheet.elements.append(Element("Kps", ("Lpri", "Lsec"), element))
    sheet.add("Cpturns", "LC", "LB", _named("p", "cturns"))
    sheet.add("Cpunder", "LC", "LB", _named("p", "cunder"))
    sheet.add("Csturns", "LA", "LB", _named("s", "cturns"))
    sheet.add("Csunder", "LA", "LB", _named("s", "cunder"))
    sheet.add("Chot", "LC", "LA", _named("", "chot"))
    sheet.add("Cpcold", "LC", "LB", _named("", "cpcold"))
    sheet.add("Cscold", "LA", "LB", _named("", "cscold"))
    return sheet


def _shunt_branches(sheet, branches, outer, technology):
    # Substrate under the footprint, as a disc of the outer diameter on a half space:
    # R = rho / 2D and, for the same field, C = 2 D eps_si, so R C = rho eps_si. Each
    # branch takes its share of both by its oxide capacitance.
    resistivity = substrate_resistivity(technology)
    sheet.comment(f"substrate {resistivity * 1e2:g} ohm cm ({SUBSTRATE_NAME}), er {SILICON_PERMITTIVITY:g}")
    rsub = sheet.define("rsub", resistivity / (2 * outer * 1e-6))
    csi = sheet.define("csi", EPSILON0 * SILICON_PERMITTIVITY * 2 * outer * 1e-6)
    total = None
    for _, value in branches:
        total = value if total is None else total + value
    total = sheet.define("coxtotal", total)
    for node, value in branches:
        tag = node[1:].lower()
        share = sheet.define(f"share{tag}", value / total)
        sheet.add(f"Cox{tag}", node, f"sub{tag}", value)
        sheet.add(f"Rsub{tag}", f"sub{tag}", "SUB", rsub / share)
        sheet.add(f"Csi{tag}", f"sub{tag}", "SUB", csi * share)


def _oxide(metal, area):
    return EPSILON0 * metal.below * area * 1e-12 / (metal.height_um * 1e-6)


def inductor2_shunt_sheet(technology=None):
    technology = technology or tech.load()
    sheet = Sheet("inductor2_shunt")
    metal, width, spacing, inner, turns = _primary(sheet, technology)
    _kit_lines(sheet, [metal])
    valid = _validity(sheet)
    item = _winding(sheet, "", metal, width * valid, spacing, inner, turns)
    cox = sheet.define("cox", _oxide(metal, item.area))
    _shunt_branches(sheet, [("LA", cox / 2), ("LB", cox / 2)], item.outer, technology)
    return sheet


def inductor3_shunt_sheet(technology=None):
    technology = technology or tech.load()
    sheet = Sheet("inductor3_shunt")
    metal, lower, _, primary, secondary = _stacked_windings(sheet, technology)

    # The secondary screens the primary from the substrate except over its gaps.
    coxp = sheet.define("coxp", _oxide(metal, primary.area - secondary.area))
    coxs = sheet.define("coxs", _oxide(lower, secondary.area))
    _shunt_branches(sheet, [("LA", coxs / 2), ("LC", coxp / 2), ("LB", (coxs + coxp) / 2)], primary.outer, technology)
    return sheet


SHEETS = {
    "inductor2":       inductor2_sheet,
    "inductor3":       inductor3_sheet,
    "inductor2_shunt": inductor2_shunt_sheet,
    "inductor3_shunt": inductor3_shunt_sheet,
}


@functools.lru_cache(maxsize=None)
def _reference_sheet(cell, technology):
    builders = {"inductor2": inductor2_sheet, "inductor3": inductor3_sheet}
    if cell not in builders:
        raise ModelError(f"cell {cell!r} has no series model; known: {', '.join(builders)}")
    return builders[cell](technology, fitted=False)


def reference_values(cell, technology=None, **parameters):
    """The current-sheet and plate values of a cell, which the fit scales; no fit is read."""
    return _reference_sheet(cell, technology or tech.load()).evaluate(_parameters(parameters))


@functools.lru_cache(maxsize=None)
def sheet(cell, technology=None):
    if cell not in SHEETS:
        raise ModelError(f"cell {cell!r} is not known; known: {', '.join(SHEETS)}")
    return SHEETS[cell](technology or tech.load())


def library_text(technology=None):
    technology = technology or tech.load()
    parts = ["* " + "=" * 70,
             "* inductors.lib  Spiral and transformer models of russet-lna",
             "* " + "=" * 70,
             f"* Written by {COMMAND} from the PDK's stack. The models are an estimate,",
             "* because no field solver is installed. Instance parameters w, s, d and nr_r",
             "* are the values the PDK's LVS deck measures, in metres. The shunt branches to",
             "* the substrate are the separate *_shunt cells. Series inductance, coupling and",
             "* resistance follow the summation over each winding's drawn current path through",
             f"* the fit of {fit_source()}, and a geometry outside its range is refused."]
    for cell in SHEETS:
        parts += ["", sheet(cell, technology).text()]
    return "\n".join(parts) + "\n"


def write_library(path, technology=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(technology))
    return path


# ----------------------------------------------------------------------
# Python side of the model
# ----------------------------------------------------------------------

def _parameters(parameters):
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise ModelError(f"unknown parameter {sorted(unknown)[0]!r}; known: {', '.join(PARAMETERS)}")
    checked = {}
    for key in PARAMETERS:
        value = parameters.get(key)
        if value is None:
            raise ModelError(f"{key} is missing")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ModelError(f"{key}={value!r} is not a finite number")
        checked[key] = float(value)
    return checked


def values(cell, technology=None, **parameters):
    """Every .param of a cell for the given instance parameters, as ngspice computes them."""
    return sheet(cell, technology).evaluate(_parameters(parameters))


def shunt(cell, technology=None, **parameters):
    """Element values (F, ohm) of a shunt cell by element name."""
    if cell not in ("inductor2_shunt", "inductor3_shunt"):
        raise ModelError(f"cell {cell!r} is not a shunt cell")
    built = sheet(cell, technology)
    env = built.evaluate(_parameters(parameters))
    return {element.name: element.value.evaluate(env) for element in built.elements}


# ----------------------------------------------------------------------
# Windings by inductance
# ----------------------------------------------------------------------

KINDS = {"spiral": "inductor2", "transformer": "inductor3"}


def _kind(kind):
    if kind not in KINDS:
        raise ModelError(f"kind {kind!r} is not known; known: {', '.join(KINDS)}")
    return KINDS[kind]


def figures(kind, width, spacing, inner_diameter, turns, technology=None):
    """Series figures of a drawn spiral or transformer at 27 C, from the model library's subcircuits.

    Sizes in um. inductance is the series branch's inductance at CENTRE_HZ, where the
    skin-effect ladders are compensated (the summation over the drawn path, lsum), and
    resistance the series branch's at DC. A transformer gives both for each winding and
    the coupling k of the series windings at CENTRE_HZ. russet.models.reading.figures adds
    the readings in place.
    """
    cell = _kind(kind)
    found = values(cell, technology, w=width * 1e-6, s=spacing * 1e-6, d=inner_diameter * 1e-6, nr_r=turns)
    if cell == "inductor2":
        return {"inductance": found["lsum"], "resistance": found["rdc"]}
    return {"primary_inductance": found["plsum"], "secondary_inductance": found["slsum"],
            "primary_resistance": found["prdc"], "secondary_resistance": found["srdc"],
            "coupling": found["coupling"]}


def solve_inner_diameter(kind, inductance, width, spacing, turns, technology=None):
    """Inner diameter (um, on the generator's 10 nm step) at which a spiral, or a transformer's
    primary, of the given width, spacing (um) and turns has the inductance (H) of the model library.

    The diameter lies between the least that the generator draws and the largest of the
    fitted range, and an inductance outside that span is refused.
    """
    technology = technology or tech.load()
    cell = _kind(kind)
    key = "lsum" if cell == "inductor2" else "plsum"
    least_of = layout.least_inner_diameter if cell == "inductor2" else layout.transformer_least_inner_diameter
    try:
        least, reason = least_of(width, spacing, turns, technology)
    except layout.LayoutError as error:
        raise winding.UnreachableError(f"{kind}: {error}") from None
    if least is None:
        raise winding.UnreachableError(f"no {kind} with w={width:g} um, s={spacing:g} um and {turns} turns can be "
                                       f"drawn: {reason}")
    annulus = 2 * turns * width + 2 * (turns - 1) * spacing
    most = min(fitted.INNER_HIGH, fitted.OUTER_HIGH - annulus)

    def estimate(item):
        measured = layout.measured(item)
        try:
            return values(cell, technology, w=measured["w"] * 1e-6, s=measured["s"] * 1e-6, d=measured["d"] * 1e-6,
                          nr_r=measured["nr_r"])[key]
        except ModelError as error:
            raise winding.UnreachableError(str(error)) from None

    found = winding.solve(inductance, PRIMARY, width, spacing, turns, technology=technology, estimate=estimate,
                          most_um=most, least_um=least)
    return found.spiral.inner_um


# ----------------------------------------------------------------------
# LNA windings
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:       str
    cell:       str
    parameters: dict
    secondary:  str = None

    def line(self, nodes):
        values = " ".join(f"{key}={self.parameters[key] * 1e6:.6g}u" for key in ("w", "s", "d"))
        return f"x{self.name} {' '.join(nodes)} {self.cell} {values} nr_r={self.parameters['nr_r']}"


def lna_windings(path=None, technology=None):
    """Cell and measured parameters of every LNA winding; T1 is an inductor3 on its primary."""

    technology = technology or tech.load()
    try:
        table = designs.lna(path or designs.DESIGN_FILE)["windings"]
    except designs.DesignError as error:
        raise ModelError(str(error)) from None
    instances = {}
    for name, entry in table.items():
        if "under" in entry:
            continue
        if "inner_um" not in entry:
            raise ModelError(f"winding {name} has no inner_um in the design file")
        under = [other for other, found in table.items() if found.get("under") == name]
        item = layout.drawn(entry["width_um"], entry["spacing_um"], entry["inner_um"], entry["turns"],
                              entry["layer"])
        measured = layout.measured(item)
        parameters = {key: measured[key] * 1e-6 for key in ("w", "s", "d")}
        parameters["nr_r"] = int(measured["nr_r"])
        instances[name] = Instance(name, "inductor3" if under else "inductor2", parameters,
                                   under[0] if under else None)
    return instances


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Spiral and transformer models of the LNA as a SPICE library.")
    parser.add_argument("library", help=f"library to write, normally {LIBRARY}")
    arguments = parser.parse_args(argv)
    try:
        write_library(arguments.library)
    except (ModelError, tech.KitError) as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
