# ======================================================================
# transformer.py  Loss of T1's possible arrangements
# ======================================================================

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass

from russet import tech
from russet.analysis import AnalysisError
from russet.layout import inductor as generator
from russet.layout.canvas import LayoutError
from russet.models import ModelError, drawn
from russet.models import spiral as library

COMMAND = "python3 -m russet.analysis.transformer"

FREQUENCY_HZ = 5.2e9
TEMP_C       = 125.0

# T1 of the design point as drawn before the redraw (w, s, d, primary turns)
T1 = (14.9, 2.1, 241.78, 2)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Arrangement:
    """Loss of both windings of one arrangement at FREQUENCY_HZ and TEMP_C, and its coupling."""
    name:       str
    drawn:      bool
    primary:    float          # ohm
    secondary:  float          # ohm
    lp:         float          # H
    ls:         float          # H
    coupling:   float
    capacitance: float         # F between the windings, plate value

    @property
    def primary_loss(self):
        return self.primary / self.lp * 1e-9

    @property
    def secondary_loss(self):
        return self.secondary / self.ls * 1e-9

    @property
    def referred(self):
        """Loss of both windings referred to the secondary, ohm per nH of it."""
        return (self.secondary + self.ls / self.lp * self.primary) / self.ls * 1e-9


# ----------------------------------------------------------------------
# Path resistance of each arrangement
# ----------------------------------------------------------------------

def _sheet(layer, technology):
    return technology.conductor(layer).sheet_at(TEMP_C) * drawn.skin_factor(layer, FREQUENCY_HZ, technology)


def _cuts(length_um, width_um, stack):
    """Cuts of a via array in a pad, by the model library's count of what Canvas.cuts places."""
    count = int(library.cuts(length_um, width_um, stack).evaluate({}))
    if count < 1:
        raise AnalysisError(f"no cut fits in a pad of {length_um:g} x {width_um:g} um")
    return count


def _drawn(geometry, technology):
    try:
        return drawn.figures("transformer", *geometry, technology)
    except (ModelError, LayoutError) as error:
        raise AnalysisError(f"T1 can't be drawn at {geometry}: {error}") from None


def _single_metal5(figures, technology):
    """Secondary of the drawn path with Metal5 alone under it and pads of half a turn.

    Every Metal5 leg loses its tie and runs between pad centres that lie a quarter of
    a turn width closer at each end, and the ring on TopMetal1 takes up that length.
    """
    path = figures.paths["secondary"]
    width = min(leg.width for leg in path.legs if leg.layer == "TopMetal1")
    stack = generator.Stack.of(technology, "TopMetal1")
    short = dataclasses.replace(stack, ratio=generator.PAD_RATIO).pad(round(width * 1000)) / 1000
    long = stack.pad(round(width * 1000)) / 1000
    total = 0.0
    moved = 0.0
    for leg in path.legs:
        if leg.layer == "Metal5":
            length = leg.length - (long - short)
            moved += long - short
            total += _sheet("Metal5", technology) * length / leg.width
        else:
            total += _sheet(leg.layer, technology) * leg.length / leg.width
    total += _sheet("TopMetal1", technology) * moved / width
    via = technology.stack.vias[stack.via].ohm_each
    total += sum(via / _cuts(short, width, stack) for array in path.vias if array.via == stack.via)
    total += sum(technology.stack.vias[array.via].ohm_each / array.cuts for array in path.vias
                 if array.via != stack.via)
    return total


def _exchanged(figures, technology):
    """Both windings with their layers exchanged, from the drawn path of this arrangement.

    The four-turn winding runs on TopMetal2 where the secondary's rings and dives run now,
    and crosses on TopMetal1 where its crossings run now, with TopVia2 pads of half a
    turn. The two-turn winding runs on TopMetal1 and crosses on Metal5 with Metal4 tied
    under it. It dives under each crossing of the four-turn winding, whose bridge spans
    less than one ring pitch of the two-turn winding and so passes over at most two of
    its rings, each dive as long as the bridge's diagonal with a clearance and a pad each end.
    """
    secondary, primary = figures.paths["secondary"], figures.paths["primary"]
    spacing, turns = figures.geometry[1], figures.geometry[3]
    width = min(leg.width for leg in secondary.legs if leg.layer == "TopMetal1")
    turn = max(leg.width for leg in primary.legs if leg.layer == "TopMetal2")
    upper, lower = generator.Stack.of(technology, "TopMetal2"), generator.Stack.of(technology, "TopMetal1")
    if width + spacing + width > turn + spacing:
        raise AnalysisError("a crossing of the four-turn winding spans more than one ring pitch of the other")

    # the secondary's own crossings bend, its dives run straight under the primary's bridges
    crossings = [leg for leg in secondary.legs if leg.layer == "Metal5" and len(leg.points) > 2]
    rings = [leg for leg in secondary.legs if leg not in crossings]
    second = sum(_sheet("TopMetal2", technology) * leg.length / leg.width for leg in rings)
    second += sum(_sheet("TopMetal1", technology) * leg.length / leg.width for leg in crossings)
    pad = upper.pad(round(width * 1000)) / 1000
    second += 2 * len(crossings) * technology.stack.vias[upper.via].ohm_each / _cuts(pad, width, upper)

    first = sum(_sheet("TopMetal1", technology) * leg.length / leg.width for leg in primary.legs
                if leg.layer == "TopMetal2")
    first += sum(_sheet("Metal5", technology) * leg.length / leg.width / 2 for leg in primary.legs
                 if leg.layer == "TopMetal1" and not leg.shared)
    dive_pad = lower.pad(round(turn * 1000)) / 1000
    dives = 2 * len(crossings)
    dive = width * math.sqrt(2) + 2 * technology.rule("TM1.b") + dive_pad
    first += dives * _sheet("Metal5", technology) * dive / turn / 2
    via = technology.stack.vias[lower.via].ohm_each
    first += (2 * dives + 2 * (turns - 1)) * via / _cuts(dive_pad, turn, lower)
    first += sum(technology.stack.vias[array.via].ohm_each / array.cuts for array in primary.vias if array.shared)
    return first, second


def arrangements(geometry=T1, technology=None):
    """Loss and coupling of T1's arrangements at one geometry, the drawn one first."""
    technology = technology or tech.load()
    figures = _drawn(geometry, technology)
    lp, ls = figures.inductance["primary"], figures.inductance["secondary"]
    resistance = {name: drawn.resistance(path, technology, FREQUENCY_HZ, TEMP_C).total
                  for name, path in figures.paths.items()}
    coupling, plate = figures.coupling, figures.split.total

    found = [Arrangement("Metal4 tied under the Metal5 dives and crossings, pads of one turn (drawn)", True,
                         resistance["primary"], resistance["secondary"], lp, ls, coupling, plate),
             Arrangement("Metal5 alone, pads of half a turn (as drawn before)", False,
                         resistance["primary"], _single_metal5(figures, technology), lp, ls, coupling, plate)]
    first, second = _exchanged(figures, technology)
    found.append(Arrangement("Layers exchanged, four-turn winding on TopMetal2", False, first, second, lp, ls,
                             coupling, plate))
    width = min(leg.width for leg in figures.paths["secondary"].legs if leg.layer == "TopMetal1")
    wider = secondary_at_least_spacing(geometry, technology)
    found.append(Arrangement(f"Secondary at TM1.b, turns {wider:.3f} um wide", False, resistance["primary"],
                             resistance["secondary"] * width / wider, lp, ls, coupling, plate))
    return found


def secondary_at_least_spacing(geometry, technology):
    """Turn width of the secondary when its own spacing is TM1.b instead of the primary's."""
    width, spacing, inner, turns = geometry
    band = turns * width + (turns - 1) * spacing
    return (band - (2 * turns - 1) * technology.rule("TM1.b")) / (2 * turns)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def table(found):
    lines = ["| Arrangement | Rp (ohm) | Rp per nH | Rs (ohm) | Rs per nH | Referred per nH | k | Plate C between windings (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.name} | {item.primary:.2f} | {item.primary_loss:.2f} | {item.secondary:.2f} | "
                     f"{item.secondary_loss:.2f} | {item.referred:.2f} | {item.coupling:.3f} | "
                     f"{item.capacitance * 1e15:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loss per nH of T1's arrangements at 5.2 GHz and 125 C.")
    parser.add_argument("--geometry", nargs=4, type=float, metavar=("W", "S", "D", "TURNS"), default=T1)
    arguments = parser.parse_args(argv)
    width, spacing, inner, turns = arguments.geometry
    if turns != int(turns):
        print("transformer: TURNS must be whole", file=sys.stderr)
        return 1
    try:
        print(table(arrangements((width, spacing, inner, int(turns)))))
    except (AnalysisError, ModelError, tech.KitError) as error:
        print(f"transformer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
