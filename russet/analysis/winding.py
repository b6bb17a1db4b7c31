# ======================================================================
# winding.py  Winding loss study of planar spirals
# ======================================================================

import argparse
import re

from russet import tech
from russet.analysis import AnalysisError
from russet.analysis.network import real
from russet.layout.winding import INNER_MAX_UM, spiral
from russet.models.winding import UnreachableError, Winding, solve, winding

LOSS_LIMIT    = 1.2

# loss tables of the design point, each row a target inductance and its turns
TABLE_LAYERS     = ("TopMetal2", "TopMetal1")
TABLE_ROWS       = ((2e-9, 2), (2e-9, 3), (5e-9, 3), (5e-9, 4), (10e-9, 4), (10e-9, 5))
TABLE_WIDTHS_UM  = (6.0, 8.0, 10.0, 12.0, 15.0)
SEARCH_WIDTHS_UM = tuple(float(width) for width in range(6, 31))
TABLE_SPACING    = 2.1      # default spacing of the kit's inductor cells
TABLE_TEMPS_C    = (27.0, 125.0)

KIT_PCELLS    = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp"
KIT_CELLS     = ("inductor2", "inductor3")


# ----------------------------------------------------------------------
# Widths for a target inductance
# ----------------------------------------------------------------------

def worst(windings):
    """The winding with the highest loss per nH at 5.2 GHz, the first of equals."""
    windings = list(windings) if windings is not None else []
    if not windings:
        raise AnalysisError("no winding given")
    for item in windings:
        if not isinstance(item, Winding):
            raise AnalysisError(f"{item!r} is not a Winding")
    return max(windings, key=lambda item: item.loss)


def _candidates(target_h, layer, widths_um, spacing_um, turns, temp_c, technology):
    widths = list(widths_um) if widths_um is not None else []
    if not widths:
        raise AnalysisError("no width given")
    found = []
    for width in widths:
        try:
            found.append(solve(target_h, layer, width, spacing_um, turns, temp_c, technology=technology))
        except UnreachableError:
            continue
    return found


def narrowest(target_h, layer, widths_um, spacing_um, turns, temp_c=125.0, limit=LOSS_LIMIT, technology=None):
    """The narrowest of widths_um that reaches target_h within limit ohm/nH at 5.2 GHz, or None."""
    limit = real("limit", limit, above=0.0)
    found = [item for item in _candidates(target_h, layer, widths_um, spacing_um, turns, temp_c, technology)
             if item.loss <= limit]
    return min(found, key=lambda item: item.spiral.width_um) if found else None


def lowest(target_h, layer, widths_um, spacing_um, turns, temp_c=125.0, technology=None):
    """The winding of widths_um with the lowest loss per nH at 5.2 GHz that reaches target_h, or None."""
    found = _candidates(target_h, layer, widths_um, spacing_um, turns, temp_c, technology)
    return min(found, key=lambda item: item.loss) if found else None


# ----------------------------------------------------------------------
# Kit's own estimate
# ----------------------------------------------------------------------

_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _kit_value(text, unit=""):
    suffix = f"(?:{unit})?" if unit else ""
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([fpnumk]?){suffix}\s*", text)
    if not match:
        raise tech.KitError(f"kit value {text!r} is not readable")
    return float(match.group(1)) * _PREFIXES[match.group(2)]


def _assignments(text, name, source):
    values = re.findall(rf"\b{name}\s*=\s*'?([^'\s]+)'?", text)
    if not values:
        raise tech.KitError(f"{source}: {name} not found")
    return values


def kit_estimates(technology=None):
    """The inductance and resistance estimates that the kit's inductor PCells carry, at their defaults.

    The PCells hold lEstim and rEstim as fixed defaults and do not recompute them when w, s, d
    or nr_r change, so each figure holds only at its cell's default geometry.
    """
    technology = technology or tech.load()
    folder = technology.root / KIT_PCELLS
    shared = folder / "inductors_code.py"
    if not shared.is_file():
        raise tech.KitError(f"kit file {shared} not found")
    text = shared.read_text(errors="replace")

    width = _kit_value(_assignments(text, "defW", shared.name)[0]) * 1e6
    spacing = _kit_value(_assignments(text, "defS", shared.name)[0]) * 1e6
    turns = _assignments(text, "defNr_t", shared.name)
    inductances = _assignments(text, "defL", shared.name)
    resistances = _assignments(text, "defR", shared.name)
    if not len(turns) == len(inductances) == len(resistances) == len(KIT_CELLS):
        raise tech.KitError(f"{shared.name}: expected one default each for {' and '.join(KIT_CELLS)}")

    estimates = []
    for index, cell in enumerate(KIT_CELLS):
        path = folder / f"{cell}_code.py"
        if not path.is_file():
            raise tech.KitError(f"kit file {path} not found")
        inner = _kit_value(_assignments(path.read_text(errors="replace"), "DMIN", path.name)[0]) * 1e6
        estimates.append(dict(cell=cell, width_um=width, spacing_um=round(spacing, 6), inner_um=round(inner, 6),
                              turns=int(turns[index]), inductance=_kit_value(inductances[index], "H"),
                              resistance=_kit_value(resistances[index])))
    return estimates


def kit_comparison(technology=None):
    """This estimate against the kit's at each geometry where the kit gives a figure, on TopMetal2 at 27 C."""
    technology = technology or tech.load()
    rows = []
    for estimate in kit_estimates(technology):
        item = spiral("TopMetal2", estimate["width_um"], estimate["spacing_um"], estimate["inner_um"],
                      estimate["turns"], technology=technology)
        ours = winding(item, 27.0)
        rows.append(dict(estimate, ours=ours,
                         inductance_ratio=ours.inductance / estimate["inductance"],
                         resistance_ratio=ours.r_dc / estimate["resistance"]))
    return rows


# ----------------------------------------------------------------------
# Loss table
# ----------------------------------------------------------------------

def loss_table(layer, technology=None):
    """Rows of (target_h, turns, {width_um: (loss at 27 C, loss at 125 C), or None if unreachable})."""
    technology = technology or tech.load()
    rows = []
    for target, turns in TABLE_ROWS:
        cells = {}
        for width in TABLE_WIDTHS_UM:
            try:
                cells[width] = tuple(solve(target, layer, width, TABLE_SPACING, turns, temp_c, technology=technology).loss
                                     for temp_c in TABLE_TEMPS_C)
            except UnreachableError:
                cells[width] = None
        rows.append((target, turns, cells))
    return rows


def width_table(layer, technology=None):
    """Rows of (target_h, turns, narrowest within LOSS_LIMIT at 27 C, the same at 125 C, lowest at 125 C)."""
    technology = technology or tech.load()
    rows = []
    for target, turns in TABLE_ROWS:
        arguments = (target, layer, SEARCH_WIDTHS_UM, TABLE_SPACING, turns)
        rows.append((target, turns,
                     narrowest(*arguments, temp_c=27.0, technology=technology),
                     narrowest(*arguments, temp_c=125.0, technology=technology),
                     lowest(*arguments, temp_c=125.0, technology=technology)))
    return rows


def _print_comparison(technology):
    print("Kit's estimate against this one, TopMetal2 at 27 C")
    print(f"{'cell':<10} {'w':>4} {'s':>4} {'d':>6} {'n':>2} {'L kit':>9} {'L':>9} {'ratio':>6} "
          f"{'R kit':>7} {'R dc':>7} {'ratio':>6} {'R 2.4G':>7} {'R 5.2G':>7}")
    for row in kit_comparison(technology):
        ours = row["ours"]
        print(f"{row['cell']:<10} {row['width_um']:>4g} {row['spacing_um']:>4g} {row['inner_um']:>6g} {row['turns']:>2d} "
              f"{row['inductance'] * 1e12:>7.1f}pH {ours.inductance * 1e12:>7.1f}pH {row['inductance_ratio']:>6.3f} "
              f"{row['resistance']:>7.3f} {ours.r_dc:>7.3f} {row['resistance_ratio']:>6.3f} "
              f"{ours.r_2g4:>7.3f} {ours.r_5g2:>7.3f}")


def _print_losses(layer, technology):
    print()
    print(f"Loss in ohm/nH at 5.2 GHz on {layer}, s = {TABLE_SPACING:g} um, at 27 C / 125 C")
    print(f"{'L':>6} {'n':>2} " + " ".join(f"{f'w = {width:g} um':>13}" for width in TABLE_WIDTHS_UM))
    for target, turns, cells in loss_table(layer, technology):
        values = []
        for width in TABLE_WIDTHS_UM:
            pair = cells[width]
            values.append(f"{'-':>13}" if pair is None else f"{pair[0]:>6.2f} /{pair[1]:>5.2f}")
        print(f"{target * 1e9:>4g}nH {turns:>2d} " + " ".join(values))


def _describe(item):
    if item is None:
        return "none"
    return f"w {item.spiral.width_um:g}, d {item.spiral.inner_um:.1f}, {item.loss:.2f}"


def _print_widths(layer, technology):
    print()
    print(f"Widths within {LOSS_LIMIT:g} ohm/nH at 5.2 GHz on {layer}, "
          f"w = {SEARCH_WIDTHS_UM[0]:g} to {SEARCH_WIDTHS_UM[-1]:g} um, d at most {INNER_MAX_UM:g} um")
    print(f"{'L':>6} {'n':>2} {'narrowest at 27 C':>22} {'narrowest at 125 C':>22} {'lowest at 125 C':>22}")
    for target, turns, *found in width_table(layer, technology):
        print(f"{target * 1e9:>4g}nH {turns:>2d} " + " ".join(f"{_describe(item):>22}" for item in found))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Winding loss of TopMetal2 and TopMetal1 spirals from the kit's stack.")
    parser.parse_args(argv)
    technology = tech.load()
    _print_comparison(technology)
    for layer in TABLE_LAYERS:
        _print_losses(layer, technology)
    for layer in TABLE_LAYERS:
        _print_widths(layer, technology)


if __name__ == "__main__":
    main()
