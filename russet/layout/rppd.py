# ======================================================================
# rppd.py  rppd resistor, straight or folded
# ======================================================================

import functools
import math
import numbers
import re
from dataclasses import dataclass, field

from russet import kit
from russet.layout.canvas import GRID_UM, Canvas, LayoutError, layout_for, snap
from russet.layout.ring import draw_guard_ring, least_clearance

MODEL = "rppd"

# limits of the generator, not of the kit
RESISTANCE_MIN = 100.0
RESISTANCE_MAX = 50e3
WIDTH_MAX      = 10.0
LENGTH_MAX     = 200.0
SEGMENTS_MAX   = 16

# Rppd.d is in the layout rules and the DRC deck, not in the rule tables that tech reads
DRC_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"

# the rppd functions read only the res section and the temperature
TYPICAL = kit.TYPICAL

RESISTOR_KEYS = ("name", "width", "length", "resistance", "segments", "spacing")


@dataclass
class Rppd:
    name:           str
    width:          float
    segment_length: float
    segments:       int
    spacing:        float
    length:         float = 0.0
    squares:        float = 0.0
    resistance:     float = 0.0
    terminals:      dict = field(default_factory=dict)
    bodies:         list = field(default_factory=list)
    joins:          list = field(default_factory=list)
    extent:         tuple = ()


# ----------------------------------------------------------------------
# Rules and checks
# ----------------------------------------------------------------------

def _rule(canvas, name):
    if name in canvas.tech.rules:
        return canvas.rule(name)
    return _deck_rule(canvas.tech.root, name)


@functools.lru_cache(maxsize=None)
def _deck_rule(root, name):
    path = root / DRC_DECK
    if not path.is_file():
        raise LayoutError(f"kit file {path} not found")
    match = re.search(rf'output\("{re.escape(name)}",\s*"[^"]*=\s*([0-9.]+)"\)', path.read_text(errors="replace"))
    if not match:
        raise LayoutError(f"{DRC_DECK}: rule {name} not found")
    return float(match.group(1))


def dimensions(canvas):
    rule = canvas.rule
    return {
        "width_min":      rule("Rppd.a"),
        "length_min":     rule("Rppd.e"),
        "implant":        max(rule("Rppd.b"), rule("pSD.n")),
        "block":          max(_rule(canvas, "Rppd.d"), rule("Sal.c")),
        "salicide":       rule("Sal.c"),
        "contact_gap":    rule("Rppd.c"),
        "contact":        rule("Cnt.a"),
        "contact_space":  rule("Cnt.b"),
        "poly_enclose":   rule("Cnt.d"),
        "metal1_end":     rule("M1.c1"),
        "metal1_width":   rule("M1.a"),
        "spacing_min":    snap(max(rule("Gat.b"), rule("M1.b"))),
        # two resistors side by side: SalBlock, EXTBlock and pSD keep apart
        "group_space":    snap(max(rule("Sal.b"), rule("EXT.b"), rule("pSD.b"))),
        # ring pSD against the resistor's EXTBlock
        "ring_clearance": snap(rule("EXT.c") + rule("pSD.c1")),
    }


def head_length(size):
    return snap(size["contact_gap"] + size["contact"] + size["poly_enclose"])


def _real(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LayoutError(f"{what}={value!r} is not a finite number")
    return float(value)


def _on_grid(what, value):
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise LayoutError(f"{what}={value:g} um is off the {GRID_UM * 1e3:g} nm grid")
    return snap(value)


def _whole(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise LayoutError(f"{what}={value!r} is not a whole number")
    return int(value)


@functools.lru_cache(maxsize=None)
def _model():
    try:
        return kit.rppd_model(TYPICAL.res)
    except kit.KitError as error:
        raise LayoutError(f"kit rppd model: {error}") from None


def size_resistor(canvas, width, length=None, resistance=None, segments=1, spacing=None, name=""):
    """Check the parameters of one resistor and return its record, sizes filled in, nothing drawn."""
    size = dimensions(canvas)
    width = _on_grid("width", _real("width", width))
    if width < size["width_min"] - 1e-9:
        raise LayoutError(f"width {width:g} um is below {size['width_min']:g} um (Rppd.a)")
    if width > WIDTH_MAX + 1e-9:
        raise LayoutError(f"width {width:g} um is above the generator's {WIDTH_MAX:g} um")
    segments = _whole("segments", segments)
    if not 1 <= segments <= SEGMENTS_MAX:
        raise LayoutError(f"segments={segments} must lie from 1 to {SEGMENTS_MAX}")
    spacing = size["spacing_min"] if spacing is None else _on_grid("spacing", _real("spacing", spacing))
    if spacing < size["spacing_min"] - 1e-9:
        raise LayoutError(f"segment spacing {spacing:g} um is below {size['spacing_min']:g} um (Gat.b, M1.b)")

    if (length is None) == (resistance is None):
        raise LayoutError("give exactly one of length and resistance")
    model = _model()
    if resistance is not None:
        resistance = _real("resistance", resistance)
        if not RESISTANCE_MIN <= resistance <= RESISTANCE_MAX:
            raise LayoutError(f"resistance {resistance:g} ohm lies outside the generator's "
                              f"{RESISTANCE_MIN:g} to {RESISTANCE_MAX:g} ohm")
        # each segment carries its own two end contacts
        try:
            length = kit.rppd_size(resistance / segments, width, model)
        except kit.KitError as error:
            raise LayoutError(f"{error} (segments={segments})") from None
    else:
        length = _on_grid("length", _real("length", length))
    if length < size["length_min"] - 1e-9:
        raise LayoutError(f"segment length {length:g} um is below {size['length_min']:g} um (Rppd.e)")
    if length > LENGTH_MAX + 1e-9:
        raise LayoutError(f"segment length {length:g} um is above the generator's {LENGTH_MAX:g} um")

    drawn = segments * kit.rppd_resistance(width, length, TYPICAL, model)
    if resistance is None and not RESISTANCE_MIN <= drawn <= RESISTANCE_MAX:
        raise LayoutError(f"resistance {drawn:.1f} ohm of the drawn length lies outside the generator's "
                          f"{RESISTANCE_MIN:g} to {RESISTANCE_MAX:g} ohm")
    return Rppd(name, width, length, segments, spacing, length=round(segments * length, 6),
                squares=segments * length / width, resistance=drawn)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw_rppd(canvas, x0, y0, record):
    """Draw a sized resistor with its first body's lower left corner at (x0, y0).

    Segments stand side by side and are joined end to end on Metal1, alternately at the top and
    the bottom, so the first segment's lower end is terminal A and the last one's free end is B.
    """
    size = dimensions(canvas)
    width, length, pitch = record.width, record.segment_length, snap(record.width + record.spacing)
    head = head_length(size)
    x0, y0 = snap(x0), snap(y0)
    top = snap(y0 + length)
    right = snap(x0 + (record.segments - 1) * pitch + width)

    # bodies and heads
    pads = []
    for index in range(record.segments):
        left = snap(x0 + index * pitch)
        record.bodies.append(canvas.box("PolyRes", left, y0, left + width, top))
        canvas.box("GatPoly", left, y0 - head, left + width, y0)
        canvas.box("GatPoly", left, top, left + width, top + head)
        ends = {}
        for side, low in (("bottom", y0 - size["contact_gap"] - size["contact"]), ("top", top + size["contact_gap"])):
            high = low + size["contact"]
            canvas.cuts("Cont", left + size["poly_enclose"], low, left + width - size["poly_enclose"], high,
                        size["contact"], size["contact_space"])
            ends[side] = canvas.box("Metal1", left, low - size["metal1_end"], left + width, high + size["metal1_end"])
        pads.append(ends)

    # salicide block, implant and halo block over the whole resistor
    canvas.box("SalBlock", x0 - size["salicide"], y0, right + size["salicide"], top)
    canvas.box("pSD", x0 - size["implant"], y0 - head - size["implant"],
               right + size["implant"], top + head + size["implant"])
    record.extent = canvas.box("EXTBlock", x0 - size["block"], y0 - head - size["block"],
                               right + size["block"], top + head + size["block"])

    # joins alternate, first at the top
    for index in range(record.segments - 1):
        side = "top" if index % 2 == 0 else "bottom"
        first, second = pads[index][side], pads[index + 1][side]
        record.joins.append(canvas.box("Metal1", first[0], first[1], second[2], second[3]))
    last = "bottom" if record.segments % 2 == 0 else "top"
    prefix = f"{record.name}_" if record.name else ""
    record.terminals = {prefix + "A": pads[0]["bottom"], prefix + "B": pads[-1][last]}
    return record


# ----------------------------------------------------------------------
# Test cell
# ----------------------------------------------------------------------

def _resistor_tables(resistors):
    if not isinstance(resistors, (list, tuple)) or not resistors:
        raise LayoutError("resistors must be a non-empty list of tables")
    names = set()
    for number, table in enumerate(resistors, 1):
        if not isinstance(table, dict):
            raise LayoutError(f"resistor {number} is not a table")
        unknown = sorted(set(table) - set(RESISTOR_KEYS))
        if unknown:
            raise LayoutError(f"resistor {number}: unknown parameter {', '.join(unknown)}")
        name = table.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", name):
            raise LayoutError(f"resistor {number}: name {name!r} must be letters and digits")
        if name in names:
            raise LayoutError(f"resistor name {name} is used twice")
        names.add(name)
        if "width" not in table:
            raise LayoutError(f"resistor {name}: width is missing")
    return resistors


def rppd_resistor(layout=None, name="rppd_resistor", width=None, length=None, resistance=None, segments=1,
                  spacing=None, resistors=None, clearance=1.0, ring_width=0.5, tech=None):
    """rppd resistors side by side inside a ptap ring tied to VSS.

    One resistor takes width (um) and either length (um, of each segment) or resistance (ohm at
    res_typ and 27 C, both end contacts of every segment included), and segments for a folded
    resistor. Its ports are A, B and VSS. Several resistors are given instead as resistors, a list
    of tables with the same keys and a name each, and their ports are NAME_A and NAME_B.
    spacing is the poly space between segments (least by default), and clearance and ring_width
    size the ring around the EXTBlock.

    The generator takes 100 ohm to 50 kOhm, widths up to 10 um, segments of up to 200 um and up
    to 16 segments, on the 5 nm grid.

    Returns the cell and {"resistors": [Rppd, ...], "ring": GuardRing}. Each Rppd gives the width,
    the segment length, the total length, the squares, the drawn resistance from the kit's model
    and the Metal1 terminal boxes. Every segment is a separate PolyRes body with its own two
    contacted heads, so the kit's LVS deck extracts one rppd a segment and the drawn resistance
    is segments times that of one segment. A netlist must therefore carry one rppd a segment in
    series to simulate it. One rppd of the total length still passes LVS when the deck merges
    series resistors, but it simulates 2 (segments - 1) rzspec / w below the drawing.
    """
    layout = layout_for(layout, "rppd_resistor")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, tech)
    size = dimensions(canvas)

    single = (width, length, resistance, segments, spacing) != (None, None, None, 1, None)
    if resistors is not None and single:
        raise LayoutError("give either resistors or the sizes of one resistor, not both")
    if resistors is None:
        if width is None:
            raise LayoutError("width is missing")
        records = [size_resistor(canvas, width, length, resistance, segments, spacing)]
    else:
        records = []
        for table in _resistor_tables(resistors):
            values = {key: value for key, value in table.items() if key != "name"}
            try:
                records.append(size_resistor(canvas, name=table["name"], **values))
            except LayoutError as error:
                raise LayoutError(f"resistor {table['name']}: {error}") from None

    clearance = _real("clearance", clearance)
    least = max(size["ring_clearance"], least_clearance(canvas))
    if clearance < least - 1e-9:
        raise LayoutError(f"ring clearance {clearance:g} um is below {least:g} um (EXT.c with pSD.c1)")

    # resistors left to right, bodies on one base line
    x = 0.0
    for record in records:
        draw_rppd(canvas, x + size["block"], 0.0, record)
        x = record.extent[2] + size["group_space"]

    extents = [record.extent for record in records]
    box = (min(e[0] for e in extents), min(e[1] for e in extents), max(e[2] for e in extents), max(e[3] for e in extents))
    ring = draw_guard_ring(canvas, box, clearance, ring_width)

    for record in records:
        for port, pad in record.terminals.items():
            canvas.label("Metal1", port, (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2, pin_box=pad)
    vss = (ring.outer[0], ring.outer[1], ring.outer[2], ring.outer[1] + ring.width)
    canvas.label("Metal1", "VSS", (vss[0] + vss[2]) / 2, (vss[1] + vss[3]) / 2, pin_box=vss)
    return cell, {"resistors": records, "ring": ring}
