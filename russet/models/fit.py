# ======================================================================
# fit.py  Grid of drawn windings and the model's fit to it
# ======================================================================

import argparse
import csv
import json
import math
import multiprocessing
import sys
from pathlib import Path

import numpy

from russet import tech
from russet.layout import inductor as generator
from russet.layout.canvas import LayoutError
from russet.models import ModelError, drawn
from russet.models import spiral as models
from russet.models.fitted import (COMMAND, FIT_FILE, INNER_HIGH, OUTER_HIGH, QUANTITIES, SCALES, SPACINGS, TURNS,
                                  evaluate, features)

GRID_FILE  = Path(__file__).resolve().parents[2] / "tests" / "cases" / "spiral_grid.csv"

# widths of the grid
WIDTH_LOW  = 2.0
WIDTH_STEP = 0.5
# the least inner diameter of the widest winding of each turn count stays this far below INNER_HIGH
INNER_ROOM = 15.0
POINTS     = 4
FIT_LIMIT  = 0.01

# the split of the capacitance between the windings, as shares of the plate value
SPLIT      = ("chot", "cpcold", "cscold")
# squares of the metal below, by winding and layer; the main squares are a ratio to the
# current-sheet length and are held with the squares below to the path resistance
SQUARES    = {"lower": ("", "TopMetal1"), "plower": ("p", "TopMetal1"), "slower": ("s", "Metal5")}
# metals and via of each winding's path: its own, the one below, the vias between
PATHS      = {"inductor2": {"": ("TopMetal2", "TopMetal1", "TopVia2")},
              "inductor3": {"p": ("TopMetal2", "TopMetal1", "TopVia2"), "s": ("TopMetal1", "Metal5", "TopVia1")}}


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def _least(cell, width, spacing, turns, technology):
    least = generator.least_inner_diameter if cell == "inductor2" else generator.transformer_least_inner_diameter
    try:
        value, _ = least(width, spacing, turns, technology)
    except LayoutError:
        return None
    return value


def _fits(cell, width, spacing, turns, technology):
    inner = _least(cell, width, spacing, turns, technology)
    if inner is None or inner > INNER_HIGH - INNER_ROOM:
        return False
    outer = inner + 2 * turns * width + 2 * (turns - 1) * spacing
    return outer <= OUTER_HIGH - INNER_ROOM / 2


def width_range(cell, turns, technology):
    """Narrowest and widest turn (um) of the fitted range for a cell and turn count, at every spacing."""
    low = WIDTH_LOW
    if cell == "inductor3":
        # the secondary, (w - s) / 2 wide, must reach TM1.a at the widest spacing
        low = WIDTH_STEP * math.ceil((max(SPACINGS) + 2 * technology.rule("TM1.a")) / WIDTH_STEP - 1e-9)
    high = low
    while high + WIDTH_STEP <= technology.rule("Slt.c.TM2") and \
            all(_fits(cell, high + WIDTH_STEP, spacing, turns, technology) for spacing in SPACINGS):
        high += WIDTH_STEP
    if not all(_fits(cell, low, spacing, turns, technology) for spacing in SPACINGS):
        raise ModelError(f"{cell} with {turns} turns fits at no width from {low:g} um")
    return low, high


def _inner_high(width, spacing, turns):
    return min(INNER_HIGH, OUTER_HIGH - 2 * turns * width - 2 * (turns - 1) * spacing)


def geometries(technology=None):
    """Every (cell, w, s, d, turns) of the grid, d on the generator's 10 nm grid."""
    technology = technology or tech.load()
    found = []
    for cell, counts in TURNS.items():
        for turns in counts:
            low, high = width_range(cell, turns, technology)
            widths = numpy.geomspace(low, high, POINTS)
            for width in widths:
                width = round(0.1 * round(width / 0.1), 1)
                for spacing in SPACINGS:
                    least = _least(cell, width, spacing, turns, technology)
                    most = _inner_high(width, spacing, turns)
                    for inner in numpy.linspace(least, most, POINTS):
                        inner = round(0.01 * math.floor(inner / 0.01 + 1e-9), 2)
                        found.append((cell, width, spacing, max(inner, least), turns))
    return found


def row(cell, width, spacing, inner, turns, technology=None, pitch_um=drawn.PITCH_UM, layers=drawn.LAYERS):
    """Summation, squares, via arrays and stacked capacitance of one drawn geometry."""
    technology = technology or tech.load()
    kind = "spiral" if cell == "inductor2" else "transformer"
    figures = drawn.figures(kind, width, spacing, inner, turns, technology, pitch_um, layers)
    values = {"cell": cell, "w": width, "s": spacing, "d": inner, "nr_r": turns}
    if cell == "inductor2":
        names = {"winding": ""}
    else:
        names = {"primary": "p", "secondary": "s"}
    for name, prefix in names.items():
        path = figures.paths[name]
        main = "TopMetal2" if name != "secondary" else "TopMetal1"
        resistance = figures.resistance[name]
        values[f"{prefix}lsum"] = figures.inductance[name]
        values[f"{prefix}mainsq"] = resistance.squares.get(main, 0.0)
        values[f"{prefix}lowersq"] = sum(count for layer, count in resistance.squares.items() if layer != main)
        values[f"{prefix}cuts"] = " ".join(str(array.cuts) for array in path.vias)
    if cell == "inductor3":
        values["msum"] = figures.mutual
        values["ctotal"] = figures.split.total
        values["chot"] = figures.split.hot
        values["cpcold"] = figures.split.first_cold
        values["cscold"] = figures.split.second_cold
    return values


def _worker(geometry):
    return row(*geometry)


COLUMNS = {
    "inductor2": ("lsum", "mainsq", "lowersq", "cuts"),
    "inductor3": ("plsum", "slsum", "msum", "pmainsq", "plowersq", "smainsq", "slowersq", "pcuts", "scuts",
                  "ctotal", "chot", "cpcold", "cscold"),
}
HEADER = ("cell", "w", "s", "d", "nr_r", "lsum", "mainsq", "lowersq", "cuts", "plsum", "slsum", "msum", "pmainsq",
          "plowersq", "smainsq", "slowersq", "pcuts", "scuts", "ctotal", "chot", "cpcold", "cscold")


def write_grid(path=GRID_FILE, jobs=1):
    """Compute the grid, one geometry a worker at a time, and write it as CSV."""
    found = geometries()
    if jobs > 1:
        with multiprocessing.get_context("spawn").Pool(jobs) as pool:
            rows = pool.map(_worker, found, chunksize=1)
    else:
        rows = [_worker(geometry) for geometry in found]
    path = Path(path)
    with path.open("w", newline="") as handle:
        handle.write(f"# spiral_grid.csv  Drawn windings of the fitted range, generated by {COMMAND} --grid "
                     f"at pitch {drawn.PITCH_UM:g} um and {drawn.LAYERS} layers; do not edit\n")
        writer = csv.DictWriter(handle, HEADER, restval="", lineterminator="\n")
        writer.writeheader()
        for values in rows:
            writer.writerow({key: (f"{value:.9g}" if isinstance(value, float) else value)
                             for key, value in values.items()})
    return path, len(rows)


def read_grid(path=GRID_FILE):
    """Rows of the grid with numbers as floats; a missing file, column or value fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"grid {path} not found; write it with {COMMAND} --grid")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or list(reader.fieldnames) != list(HEADER):
        raise ModelError(f"grid {path}: the header is not {','.join(HEADER)}")
    rows = []
    for number, raw in enumerate(reader, 2):
        cell = raw["cell"]
        if cell not in COLUMNS:
            raise ModelError(f"grid {path}:{number}: cell {cell!r} is not known")
        values = {"cell": cell}
        for key in ("w", "s", "d", "nr_r") + COLUMNS[cell]:
            text = raw.get(key)
            if text is None or (text == "" and not key.endswith("cuts")):
                raise ModelError(f"grid {path}:{number}: {key} is missing")
            if key.endswith("cuts"):
                # a winding without crossings has no via array
                try:
                    values[key] = tuple(int(item) for item in text.split())
                except ValueError:
                    raise ModelError(f"grid {path}:{number}: {key}={text!r} is not a list of counts") from None
                continue
            try:
                values[key] = float(text)
            except ValueError:
                raise ModelError(f"grid {path}:{number}: {key}={text!r} is not a number") from None
            if not math.isfinite(values[key]):
                raise ModelError(f"grid {path}:{number}: {key}={text!r} is not finite")
        values["nr_r"] = int(values["nr_r"])
        rows.append(values)
    if not rows:
        raise ModelError(f"grid {path} holds no row")
    return rows


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def targets(values, technology=None):
    """Each fitted quantity of one grid row, as the fit takes it."""
    cell = values["cell"]
    parameters = {key: values[key] * 1e-6 for key in ("w", "s", "d")}
    parameters["nr_r"] = values["nr_r"]
    sheet = models.reference_values(cell, technology, **parameters)
    if cell == "inductor2":
        return {"l": values["lsum"] / sheet["lsheet"],
                "main": values["mainsq"] / (sheet["length"] / sheet["wdrawn"]),
                "lower": values["lowersq"]}
    return {"lp": values["plsum"] / sheet["plsheet"],
            "ls": values["slsum"] / sheet["slsheet"],
            "m": values["msum"] / sheet["mutual"],
            "pmain": values["pmainsq"] / (sheet["plength"] / sheet["wdrawn"]),
            "plower": values["plowersq"],
            "smain": values["smainsq"] / (sheet["slength"] / sheet["wsecond"]),
            "slower": values["slowersq"],
            "chot": values["chot"] / sheet["cstack"],
            "cpcold": values["cpcold"] / sheet["cstack"],
            "cscold": values["cscold"] / sheet["cstack"]}


def fit(rows, technology=None):
    """Least-squares coefficients of every quantity for each cell and turn count, with the largest error."""
    technology = technology or tech.load()
    result = {"scales": list(SCALES), "limit": FIT_LIMIT, "cells": {}}
    for cell, counts in TURNS.items():
        entry = {"turns": {}, "range": {}}
        for turns in counts:
            chosen = [values for values in rows if values["cell"] == cell and values["nr_r"] == turns]
            if len(chosen) < 2 * len(features(cell, 10.0, 2.0, 100.0)):
                raise ModelError(f"grid holds {len(chosen)} rows of {cell} with {turns} turns, too few to fit")
            basis = numpy.array([features(cell, values["w"], values["s"], values["d"]) for values in chosen])
            wanted = [targets(values, technology) for values in chosen]
            fitted = {}
            for quantity in QUANTITIES[cell]:
                column = numpy.array([item[quantity] for item in wanted])
                coefficients = numpy.linalg.lstsq(basis, column, rcond=None)[0]
                fitted[quantity] = [float(value) for value in coefficients]
            entry["turns"][str(turns)] = fitted
            widths = [values["w"] for values in chosen]
            entry["range"][str(turns)] = [min(widths), max(widths)]
        result["cells"][cell] = entry
    errors = worst_errors(result, rows, technology)
    result["errors"] = {f"{cell}.{quantity}": error for (cell, quantity), error in errors.items()}
    return result


def path_resistance(values, technology=None):
    """DC resistance (ohm) at 27 C of each winding of a grid row, from its squares and via arrays."""
    technology = technology or tech.load()
    found = {}
    for prefix, (main, lower, via) in PATHS[values["cell"]].items():
        total = (values[f"{prefix}mainsq"] * technology.conductor(main).sheet_ohm
                 + values[f"{prefix}lowersq"] * technology.conductor(lower).sheet_ohm)
        total += sum(technology.stack.vias[via].ohm_each / cuts for cuts in values[f"{prefix}cuts"])
        found[prefix] = total
    return found


def errors(result, values, technology=None):
    """Relative error of the fit at one grid row by quantity.

    Ratios are held to their own value, the split of the capacitance between the windings
    to its plate value, and the squares of a winding to its whole path resistance, so that
    each figure reads as the error it makes in the model.
    """
    technology = technology or tech.load()
    found = {}
    cell = values["cell"]
    wanted = targets(values, technology)
    coefficients = result["cells"][cell]["turns"][str(values["nr_r"])]
    resistance = path_resistance(values, technology)
    for quantity, target in wanted.items():
        estimate = evaluate(cell, coefficients[quantity], values["w"], values["s"], values["d"])
        if quantity in SPLIT:
            found[quantity] = estimate - target
        elif quantity in SQUARES:
            prefix, layer = SQUARES[quantity]
            found[quantity] = (estimate - target) * technology.conductor(layer).sheet_ohm / resistance[prefix]
        else:
            found[quantity] = (estimate - target) / target
    return found


def worst_errors(result, rows, technology=None):
    """Largest relative error of each (cell, quantity) over the rows."""
    worst = {}
    for values in rows:
        for quantity, error in errors(result, values, technology).items():
            key = (values["cell"], quantity)
            if key not in worst or abs(error) > abs(worst[key]):
                worst[key] = error
    return worst


def write_fit(result, path=FIT_FILE):
    path = Path(path)
    payload = {"generated": f"{COMMAND} --fit from tests/cases/spiral_grid.csv; do not edit"}
    payload.update(result)
    path.write_text(json.dumps(payload, indent=1) + "\n")
    return path


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Grid of drawn windings and the spiral model's fit to it.")
    parser.add_argument("--grid", action="store_true", help=f"compute the grid into {GRID_FILE.name}")
    parser.add_argument("--fit", action="store_true", help=f"fit the grid into {FIT_FILE.name}")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes for the grid")
    parser.add_argument("--list", action="store_true", help="print the grid's geometries")
    arguments = parser.parse_args(argv)
    if not (arguments.grid or arguments.fit or arguments.list):
        parser.error("give --grid, --fit or --list")
    try:
        if arguments.list:
            for geometry in geometries():
                print(*geometry)
        if arguments.grid:
            path, count = write_grid(GRID_FILE, arguments.jobs)
            print(f"wrote {count} rows to {path}")
        if arguments.fit:
            result = fit(read_grid(GRID_FILE))
            write_fit(result)
            for key, error in sorted(result["errors"].items()):
                print(f"{key:<22} largest error {error:+.4%}")
            failed = [key for key, error in result["errors"].items() if abs(error) > FIT_LIMIT]
            if failed:
                print(f"fit: {', '.join(failed)} miss the grid by more than {FIT_LIMIT:.0%}", file=sys.stderr)
                return 1
    except (ModelError, LayoutError, tech.KitError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
