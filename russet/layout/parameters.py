# ======================================================================
# parameters.py  Units and kinds of the entry functions' parameters
# ======================================================================

import functools
import inspect

from russet import values
from russet.layout.canvas import GRID_UM, LayoutError

# kinds
COUNT  = "count"     # whole number of at least 1
FLAG   = "flag"      # true or false
SIZE   = "size"      # length in um on the 5 nm grid
TARGET = "target"    # capacitance, resistance or inductance the library sizes for
CHOICE = "choice"    # a winding of the design point by name
TABLES = "tables"    # list of resistor tables

# ----------------------------------------------------------------------
# Every parameter of every entry function
# ----------------------------------------------------------------------

PARAMETERS = {
    "cascode_pair": {
        "m1_fingers":        ("",    COUNT),
        "m1_finger_width":   ("um",  SIZE),
        "m2_fingers":        ("",    COUNT),
        "m2_finger_width":   ("um",  SIZE),
        "length":            ("um",  SIZE),
        "clearance":         ("um",  SIZE),
        "ring_width":        ("um",  SIZE),
    },
    "guard_ring": {
        "fingers":           ("",    COUNT),
        "finger_width":      ("um",  SIZE),
        "length":            ("um",  SIZE),
        "clearance":         ("um",  SIZE),
        "ring_width":        ("um",  SIZE),
        "strip":             ("",    FLAG),
    },
    "bias_mirror": {
        "reference_fingers": ("",    COUNT),
        "output_fingers":    ("",    COUNT),
        "finger_width":      ("um",  SIZE),
        "length":            ("um",  SIZE),
        "dummies":           ("",    COUNT),
        "clearance":         ("um",  SIZE),
        "ring_width":        ("um",  SIZE),
    },
    "mim_array": {
        "rows":              ("",    COUNT),
        "columns":           ("",    COUNT),
        "unit_width":        ("um",  SIZE),
        "unit_length":       ("um",  SIZE),
        "capacitance":       ("F",   TARGET),
        "terminal_width":    ("um",  SIZE),
    },
    "rppd_resistor": {
        "width":             ("um",  SIZE),
        "length":            ("um",  SIZE),
        "resistance":        ("ohm", TARGET),
        "segments":          ("",    COUNT),
        "spacing":           ("um",  SIZE),
        "resistors":         ("",    TABLES),
        "clearance":         ("um",  SIZE),
        "ring_width":        ("um",  SIZE),
    },
    "spiral": {
        "width":             ("um",  SIZE),
        "spacing":           ("um",  SIZE),
        "turns":             ("",    COUNT),
        "inner_diameter":    ("um",  SIZE),
        "inductance":        ("H",   TARGET),
        "winding":           ("",    CHOICE),
    },
    "transformer": {
        "width":             ("um",  SIZE),
        "spacing":           ("um",  SIZE),
        "turns":             ("",    COUNT),
        "inner_diameter":    ("um",  SIZE),
        "inductance":        ("H",   TARGET),
        "primary":           ("",    CHOICE),
    },
}

# every entry function also takes these, checked by the generators
COMMON = ("name", "tech")

# figures that a primitive reports with its drawn parameters, with their unit
REPORTED = {
    "cascode_pair": {"gate_resistance": "ohm"},
    "guard_ring":   {"gate_resistance": "ohm"},
    "bias_mirror":  {"gate_resistance": "ohm"},
}
FEEDS = {"one_end": "at one end", "both_ends": "at both ends", "reference_drains": "at the reference drains"}


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def on_grid(name, value):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{name}={value:g} um is off the {GRID_UM * 1e3:g} nm grid")
    return value


def check(name, value, kind):
    """A given value of one parameter, refused by its name when of the wrong kind."""
    if kind == COUNT:
        return values.count(name, value, error=LayoutError)
    if kind == FLAG:
        return values.flag(name, value, error=LayoutError)
    if kind == SIZE:
        return on_grid(name, values.real(name, value, error=LayoutError))
    if kind == TARGET:
        return values.real(name, value, error=LayoutError)
    return value


def checked(function):
    """Entry function whose given parameters pass check() before the generator runs.

    A parameter left at its default or given as None is passed on unchecked, because
    the generator reads None as left out.
    """
    table = PARAMETERS[function.__name__]
    signature = inspect.signature(function)

    @functools.wraps(function)
    def call(*arguments, **keywords):
        bound = signature.bind(*arguments, **keywords)
        for name, value in bound.arguments.items():
            if name not in COMMON and value is not None:
                bound.arguments[name] = check(name, value, table[name][1])
        return function(*bound.args, **bound.kwargs)

    return call


# ----------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------

def default_text(default):
    """A signature default as a TOML file would write it."""
    if default is inspect.Parameter.empty:
        return "(required)"
    if default is None:
        return "(none)"
    if isinstance(default, bool):
        return "true" if default else "false"
    return repr(default)


def gate_text(figures):
    """Gate resistance of every device and feed as one line, ohm."""
    return "; ".join(f"{device} " + ", ".join(f"{value:.3g} {FEEDS[feed]}" for feed, value in feeds.items())
                     for device, feeds in figures.items())


def listing(primitives):
    """Every parameter of every primitive with its unit and default, a primitive a block, and the
    figures that it reports, with their values at the defaults where every parameter has one."""
    lines = []
    for primitive, function in primitives.items():
        lines.append(primitive)
        signature = inspect.signature(function).parameters
        for name, parameter in signature.items():
            if name in COMMON:
                continue
            unit = PARAMETERS[primitive][name][0] or "-"
            lines.append(f"  {name:<18} {unit:<4} {default_text(parameter.default)}")
        for name, unit in REPORTED.get(primitive, {}).items():
            if any(parameter.default is inspect.Parameter.empty for parameter in signature.values()):
                text = "each device at 27 C, from the sizes given"
            else:
                text = f"{gate_text(function().parameters[name])} (27 C, at the defaults)"
            lines.append(f"  {name:<18} {unit:<4} reported: {text}")
    return "\n".join(lines)
