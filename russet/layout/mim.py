# ======================================================================
# mim.py  cap_cmim array in rows and columns
# ======================================================================

import functools
import math
import re
from dataclasses import dataclass, field
from numbers import Integral, Real

import klayout.db as db

from russet import tech as techmodule
from russet.layout.canvas import DBU_UM, GRID_UM, Canvas, LayoutError, layout_for, snap
from russet.tech import KitError

MODEL = "cap_cmim"

# The kit's cap_cmim PCell (cmim_code.py, cont_dist) and Magic's MIMCC output
# (squares-grid 360 420 840) both space the Vmim cuts 0.84 um apart. The rule
# TV1.b allows 0.42 um, and the generator keeps 0.84 um so that the units
# extract as the kit's own cap_cmim do.
VMIM_SPACE_UM = 0.84

# At most 16 units in a row or a column, 256 in all, the count for which
# signoff's notes give 2 to 3 minutes of Magic extraction (a 16 x 16 array of
# this generator's took seconds in drc, lvs and pex)
MAX_SIDE = 16

# Metal5 and TopMetal1 strips along the array that carry the two ports
TERMINAL_WIDTH_UM = 2.0

MODEL_FILE  = "libs.tech/ngspice/models/capacitors_mod.lib"
CORNER_FILE = "libs.tech/ngspice/models/cornerCAP.lib"


# ----------------------------------------------------------------------
# The kit's model of cap_cmim
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class CmimModel:
    """Area and perimeter terms of cap_cmim at one corner of cornerCAP.lib.

    ngspice's capacitor model gives C = CJ w l + 2 CJSW (w + l); the subcircuit
    hands the core w/sf and l/sf with sf = 1e-6, so w and l count in um, CJ is in
    F per um2 and CJSW in F per um of edge.
    """
    corner:         str
    area_f_per_um2: float
    edge_f_per_um:  float

    def unit(self, width_um, length_um):
        return self.area_f_per_um2 * width_um * length_um + 2 * self.edge_f_per_um * (width_um + length_um)


def _evaluate(text, parameters, source):
    """A number, a named parameter, or a product of them, as the kit's decks write them."""
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if factor in parameters:
            value *= parameters[factor]
            continue
        try:
            value *= float(factor)
        except ValueError:
            raise KitError(f"{source}: cannot read {text!r} as a number") from None
    return value


def parse_cmim_model(model_text, corner_text, corner="cap_typ"):
    """cap_cmim's area and perimeter terms from capacitors_mod.lib and cornerCAP.lib."""
    section = re.search(rf"^\.LIB\s+{re.escape(corner)}\s*$(.*?)^\.ENDL\s+{re.escape(corner)}\s*$",
                        corner_text, re.M | re.S | re.I)
    if not section:
        raise KitError(f"{CORNER_FILE}: no section {corner}")
    parameters = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", section.group(1), re.M | re.I):
        parameters[name] = _evaluate(value, parameters, CORNER_FILE)

    core = re.search(r"^\.model\s+(\w+)\s+C\s*\(([^)]*)\)", model_text, re.M | re.I)
    subckt = re.search(rf"^\.subckt\s+{MODEL}\s+PLUS\s+MINUS\s*$(.*?)^\.ends", model_text, re.M | re.S | re.I)
    if not core or not subckt:
        raise KitError(f"{MODEL_FILE}: no capacitor model or no subcircuit {MODEL} PLUS MINUS")
    body = subckt.group(1)
    scale = re.search(r"^\.param\s+sf\s*=\s*(\S+)", body, re.M | re.I)
    if not re.search(rf"\b{core.group(1)}\s+l=l/sf\s+w=w/sf\b", body) or not scale:
        raise KitError(f"{MODEL_FILE}: {MODEL} does not hand its core l/sf and w/sf")
    if abs(float(scale.group(1)) - 1e-6) > 1e-12:
        raise KitError(f"{MODEL_FILE}: {MODEL} scales by sf = {scale.group(1)}, not 1e-6")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", core.group(2)))
    for key in ("CJ", "CJSW"):
        if key not in fields:
            raise KitError(f"{MODEL_FILE}: {core.group(1)} has no {key}")
    return CmimModel(corner, _evaluate(fields["CJ"], parameters, CORNER_FILE),
                     _evaluate(fields["CJSW"], parameters, CORNER_FILE))


@functools.lru_cache(maxsize=None)
def _model_at(root, corner):
    def read(relative):
        path = root / relative
        if not path.is_file():
            raise KitError(f"kit file {path} not found")
        return path.read_text(errors="replace")
    return parse_cmim_model(read(MODEL_FILE), read(CORNER_FILE), corner)


def cmim_model(tech=None, corner="cap_typ"):
    tech = tech or techmodule.load()
    return _model_at(tech.root, corner)


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

@dataclass
class MimArray:
    rows:             int
    columns:          int
    unit_width:       float
    unit_length:      float
    unit_capacitance: float
    capacitance:      float
    requested:        float
    plus:             tuple
    minus:            tuple
    extent:           tuple
    units:            list = field(default_factory=list)
    model:            CmimModel = None

    @property
    def count(self):
        return self.rows * self.columns

    @property
    def unit_area_um2(self):
        return self.unit_width * self.unit_length

    @property
    def area_um2(self):
        return self.count * self.unit_area_um2


def _whole(name, value):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise LayoutError(f"{name} {value!r} must be a whole number")
    if not 1 <= value <= MAX_SIDE:
        raise LayoutError(f"{name} {value} is past the generator's count: 1 to {MAX_SIDE} units a side")
    return int(value)


def _real(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} {value!r} must be a positive number in {unit}")
    return float(value)


def limits(tech):
    rule = tech.rule
    return {
        "width":    rule("MIM.a"),
        "area_min": rule("MIM.f"),
        "area_max": rule("MIM.g"),
        "total":    rule("MIM.gR"),
    }


def solve_unit(model, capacitance, count):
    """Side in um of the square unit, on the grid, whose count gives the capacitance closest."""
    each = capacitance / count
    a, b = model.area_f_per_um2, 4 * model.edge_f_per_um
    side = (-b + math.sqrt(b * b + 4 * a * each)) / (2 * a)
    below = math.floor(side / GRID_UM + 1e-9) * GRID_UM
    return min((round(below, 6), round(below + GRID_UM, 6)),
               key=lambda s: abs(count * model.unit(s, s) - capacitance))


def check_unit(tech, width, length, count):
    bound = limits(tech)
    for name, value in (("unit width", width), ("unit length", length)):
        if abs(snap(value) - value) > 1e-9:
            raise LayoutError(f"{name} {value} um must lie on the 5 nm grid")
        if value < bound["width"] - 1e-9:
            raise LayoutError(f"{name} {value} um is below the least MIM width {bound['width']} um (MIM.a)")
    area = width * length
    if area < bound["area_min"] - 1e-9:
        raise LayoutError(f"unit area {area:.4f} um2 is below the least MIM area {bound['area_min']} um2 (MIM.f)")
    if area > bound["area_max"] + 1e-9:
        raise LayoutError(f"unit area {area:.4f} um2 is above the greatest MIM area {bound['area_max']} um2 (MIM.g)")
    if count * area > bound["total"] + 1e-9:
        raise LayoutError(f"array area {count * area:.1f} um2 is above the recommended MIM area of a whole "
                          f"chip, {bound['total']} um2 (MIM.gR)")


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw_unit(canvas, width, length):
    """One cap_cmim unit: MIM on Metal5, Vmim cuts, TopMetal1 over the cuts.

    Returns the MIM box and the TopMetal1 box, with the MIM's lower left corner at (0, 0).
    """
    rule = canvas.rule
    if VMIM_SPACE_UM < rule("TV1.b") - 1e-9:
        raise LayoutError(f"Vmim space {VMIM_SPACE_UM} um is below TV1.b")
    mim = canvas.box("MIM", 0, 0, width, length)
    enclose = rule("MIM.c")
    canvas.box("Metal5", -enclose, -enclose, width + enclose, length + enclose)
    inset = rule("MIM.d")
    cuts = canvas.cuts("Vmim", inset, inset, width - inset, length - inset, rule("TV1.a"), VMIM_SPACE_UM)
    over = rule("TV1.d")
    top = canvas.box("TopMetal1", min(c[0] for c in cuts) - over, min(c[1] for c in cuts) - over,
                     max(c[2] for c in cuts) + over, max(c[3] for c in cuts) + over)
    return mim, top


def mim_array(layout=None, name="mim_array", rows=4, columns=4, unit_width=None, unit_length=None,
              capacitance=None, terminal_width=TERMINAL_WIDTH_UM, tech=None):
    """cap_cmim units in rows and columns, with shared top and bottom plates.

    Parameters:
      rows, columns     units up and across, each 1 to MAX_SIDE (16)
      unit_width        MIM width of one unit along x, um, on the 5 nm grid
      unit_length       MIM length of one unit along y, um; the width when left out
      capacitance       target of the whole array, F, instead of unit_width and
                        unit_length: the square unit on the grid whose count comes
                        closest, by the kit model's area and perimeter terms at cap_typ
      terminal_width    width of the PLUS and MINUS strips, um, at least TM1.a

    Each unit is one cap_cmim device: MIM over a Metal5 bottom plate enclosing it by
    MIM.c, Vmim cuts of TV1.a at 0.84 um spacing kept MIM.d inside the MIM, and
    TopMetal1 enclosing the cuts by TV1.d. Units sit 2 MIM.c apart, so that their
    Metal5 plates abut into one bottom plate; one TopMetal1 sheet covers every
    MIM whole, TV1.d - MIM.d beyond its edges and at least TM1.a wide. A unit's
    sides must be at least MIM.a, its area from MIM.f to MIM.g, and the array's
    MIM area at most MIM.gR.

    Ports: PLUS (top plate), a TopMetal1 strip along the top edge; MINUS (bottom
    plate), a Metal5 strip along the bottom edge. No substrate port: the cell has
    no device in the substrate.

    Returns the cell and a MimArray record: unit size, count, the capacitance the
    kit model gives for the drawn units, the terminal boxes and the MIM boxes.
    """
    tech = tech or techmodule.load()
    rule = tech.rule
    rows = _whole("rows", rows)
    columns = _whole("columns", columns)
    count = rows * columns
    model = cmim_model(tech)
    requested = None
    if capacitance is not None:
        if unit_width is not None or unit_length is not None:
            raise LayoutError("give either capacitance or unit_width and unit_length, not both")
        requested = _real("capacitance", capacitance, "F")
        unit_width = unit_length = solve_unit(model, requested, count)
    elif unit_width is None:
        raise LayoutError("give capacitance, or unit_width and unit_length")
    width = _real("unit width", unit_width, "um")
    length = width if unit_length is None else _real("unit length", unit_length, "um")
    terminal = _real("terminal width", terminal_width, "um")
    check_unit(tech, width, length, count)
    if terminal < rule("TM1.a") - 1e-9 or abs(snap(terminal) - terminal) > 1e-9:
        raise LayoutError(f"terminal width {terminal} um must be at least TM1.a ({rule('TM1.a')} um) "
                          f"and lie on the 5 nm grid")
    enclose = rule("MIM.c")
    if terminal + enclose >= min(rule("Slt.c.M5"), rule("Slt.c.TM1")):
        raise LayoutError(f"terminal width {terminal} um would need metal slits (Slt.c)")

    layout = layout_for(layout, "mim_array")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, tech)
    unit = layout.create_cell(f"{name}_unit")
    draw_unit(Canvas(unit, tech), width, length)

    # units 2 MIM.c apart (at least MIM.b): the Metal5 plates abut
    gap = snap(max(rule("MIM.b"), 2 * enclose))
    pitch_x, pitch_y = snap(width + gap), snap(length + gap)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(),
                                 db.Vector(round(pitch_x / DBU_UM), 0), db.Vector(0, round(pitch_y / DBU_UM)),
                                 columns, rows))
    units = [(snap(c * pitch_x), snap(r * pitch_y), snap(c * pitch_x + width), snap(r * pitch_y + length))
             for r in range(rows) for c in range(columns)]
    right = snap((columns - 1) * pitch_x + width)
    upper = snap((rows - 1) * pitch_y + length)

    # bottom plate: one Metal5 sheet, MINUS strip below
    minus = canvas.box("Metal5", -enclose, -enclose - terminal, right + enclose, -enclose)
    canvas.box("Metal5", -enclose, -enclose, right + enclose, upper + enclose)

    # top plate: one TopMetal1 sheet over every MIM whole, as far out as TV1.d
    # reaches around a cut at MIM.d and at least TM1.a wide; PLUS strip above
    out = snap(max(rule("TV1.d") - rule("MIM.d"), 0.0))
    side = max(out, snap(math.ceil(round((rule("TM1.a") - right) / 2 / GRID_UM, 6)) * GRID_UM))
    sheet = canvas.box("TopMetal1", -side, -out, right + side, upper + out)
    plus = canvas.box("TopMetal1", sheet[0], sheet[3], sheet[2], sheet[3] + terminal)

    for metal, port, box in (("TopMetal1", "PLUS", plus), ("Metal5", "MINUS", minus)):
        canvas.label(metal, port, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, pin_box=box)

    unit_capacitance = model.unit(width, length)
    extent = (min(minus[0], plus[0]), minus[1], max(minus[2], plus[2]), plus[3])
    return cell, MimArray(rows, columns, width, length, unit_capacitance, count * unit_capacitance,
                          requested, plus, minus, extent, units, model)
