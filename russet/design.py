# ======================================================================
# design.py  Design parameters of the LNA and the test cells
# ======================================================================

import tomllib
from pathlib import Path

from russet import values

ROOT            = Path(__file__).resolve().parent.parent
DESIGN_FILE     = ROOT / "designs/lna.toml"
PRIMITIVES_FILE = ROOT / "designs/primitives.toml"

# element values in SI units, by table
ELEMENT_KEYS = {
    "input":  ("lp", "lsec", "k", "c1", "c2", "cg", "cd", "ls"),
    "load":   ("la", "ca", "ln", "cn", "ct1", "ct2"),
    "bias":   ("rref", "rm", "cb", "rb"),
    "supply": ("rsup", "cdec"),
}
# these may be zero, every other element value must be positive
MAY_BE_ZERO = ("cd", "c2", "rsup")
WINDINGS = ("lp", "lsec", "ls", "la", "ln")
GEOMETRY = {"layer", "width_um", "spacing_um", "turns", "under", "inner_um"}

# where G1 and VC are fed on their gate bars, as the cascode pair reports it
GATE_FEEDS = ("one_end", "both_ends")

# turns of a stacked secondary for each turn of the winding above
SECONDARY_RATIO = 2


class DesignError(ValueError):
    pass


def _real(name, value, **limits):
    return values.real(name, value, error=DesignError, **limits)


def read_toml(path, what="design file"):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{what} {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{what} {path}: {error}") from None


# ----------------------------------------------------------------------
# Windings
# ----------------------------------------------------------------------

def check_windings(table):
    """Winding geometry: layer, width, spacing and turns of each spiral, or the winding it lies under."""
    if not isinstance(table, dict):
        raise DesignError("[windings] must be a table")
    unknown = set(table) - set(WINDINGS)
    if unknown:
        raise DesignError(f"[windings]: unknown winding {sorted(unknown)[0]!r}")
    checked = {}
    for name in WINDINGS:
        if name not in table:
            raise DesignError(f"[windings] {name} is missing")
        entry = table[name]
        if not isinstance(entry, dict):
            raise DesignError(f"[windings] {name} must be a table")
        extra = set(entry) - GEOMETRY
        if extra:
            raise DesignError(f"[windings] {name}: unknown key {sorted(extra)[0]!r}")
        needed = ("layer", "turns") + (() if "under" in entry else ("spacing_um", "width_um"))
        for key in needed:
            if key not in entry:
                raise DesignError(f"[windings] {name}: {key} is missing")
        for key in ("width_um", "spacing_um", "inner_um"):
            if "under" in entry and key in entry:
                raise DesignError(f"[windings] {name}: a stacked winding takes {key} from the winding above, "
                                  "so it must be left out")
        if "under" in entry and entry["under"] not in WINDINGS:
            raise DesignError(f"[windings] {name}: under={entry['under']!r} is not a winding")
        if entry.get("under") == name:
            raise DesignError(f"[windings] {name} can't lie under itself")
        turns = entry["turns"]
        if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
            raise DesignError(f"[windings] {name}: turns={turns!r} must be a whole number of at least 1")
        checked[name] = dict(entry)
        for key in ("width_um", "spacing_um", "inner_um"):
            if key in entry:
                checked[name][key] = _real(f"[windings] {name} {key}", entry[key], above=0.0)
    for name, entry in checked.items():
        if "under" not in entry:
            continue
        above = checked[entry["under"]]
        if "under" in above:
            raise DesignError(f"[windings] {name} lies under {entry['under']}, which is stacked itself")
        if entry["turns"] != SECONDARY_RATIO * above["turns"]:
            raise DesignError(f"[windings] {name}: a stacked winding has {SECONDARY_RATIO} times the "
                              f"turns of {entry['under']}, {SECONDARY_RATIO * above['turns']}, "
                              f"not {entry['turns']}")
    return checked


# ----------------------------------------------------------------------
# LNA
# ----------------------------------------------------------------------

def _pick(design, path, keys):
    found = {}
    for table, names in keys.items():
        if table not in design:
            raise DesignError(f"design file {path} has no [{table}] table")
        for key in names:
            if key not in design[table]:
                raise DesignError(f"design file {path}: [{table}] {key} is missing")
            found[key] = design[table][key]
    return found


def tables(path=DESIGN_FILE, keys=ELEMENT_KEYS):
    """Raw values of the given tables and keys, every one present."""
    return _pick(read_toml(path), path, keys)


def lna(path=DESIGN_FILE):
    """Element values in SI units and winding geometry of the LNA, each checked."""
    design = read_toml(path)
    found = {}
    for key, value in _pick(design, path, ELEMENT_KEYS).items():
        if key in MAY_BE_ZERO:
            found[key] = _real(f"design {key}", value, at_least=0.0)
        else:
            found[key] = _real(f"design {key}", value, above=0.0)
    if not found["k"] < 1:
        raise DesignError(f"design k={found['k']:g} must be below 1")
    if "windings" not in design:
        raise DesignError(f"design file {path} has no [windings] table")
    found["windings"] = check_windings(design["windings"])
    feed = design.get("devices", {}).get("gate_feed")
    if not isinstance(feed, str) or feed not in GATE_FEEDS:
        raise DesignError(f"design file {path}: [devices] gate_feed = {feed!r} must be one of {', '.join(GATE_FEEDS)}")
    found["gate_feed"] = feed
    return found


def winding(name, path=DESIGN_FILE):
    """Drawn geometry of one winding of the LNA: layer, width_um, spacing_um, inner_um and turns.

    A stacked winding gives the name of the winding above it instead of its own sizes.
    """
    table = lna(path)["windings"]
    if not isinstance(name, str):
        raise DesignError(f"winding {name!r} is not a winding name")
    if name not in table:
        raise DesignError(f"winding {name!r} is not in the design point; known: {', '.join(table)}")
    entry = table[name]
    if "under" not in entry and "inner_um" not in entry:
        raise DesignError(f"winding {name} has no inner_um in {path}")
    return entry


# ----------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------

def primitive(cell, path=PRIMITIVES_FILE):
    """Parameters of one test cell from a parameter file."""
    table = read_toml(path, "parameter file")
    if cell not in table:
        raise DesignError(f"parameter file {path} has no [{cell}] table; it holds {', '.join(table) or 'none'}")
    if not isinstance(table[cell], dict):
        raise DesignError(f"parameter file {path}: [{cell}] is not a table")
    return table[cell]
