# ======================================================================
# gate.py  Gate resistance of drawn multi-finger devices
# ======================================================================

from dataclasses import dataclass

from russet.layout.canvas import LayoutError
from russet.tech import TC_REFERENCE_C

# feeds of the pin bar: at the strap of one end, at the straps of both ends, or at the
# mirror's reference drains
ONE_END   = "one_end"
BOTH_ENDS = "both_ends"
DRAINS    = "reference_drains"


@dataclass(frozen=True)
class GateRow:
    """The drawing of one device's gate, in um.

    fingers holds the x of each finger's gate contacts, this device's fingers only. Every
    finger is contacted on a lower and an upper gate bar (ends = 2) or on one (ends = 1).
    The two Metal1 gate bars run along the row, and the pin bar is fed at the x of each
    feed, where a Metal1 strap of strap_length by strap_width joins it to the other bar.
    """
    fingers:      tuple
    finger_width: float
    length:       float
    bar_height:   float
    strap_length: float
    strap_width:  float
    feeds:        dict
    endcap:       float
    enclosure:    float
    contact:      float
    ends:         int = 2


def from_row(row, technology):
    """GateRow of a row drawn by mos.draw_row with its bars joined by mos.join_gate_bars."""
    if not row.straps:
        raise LayoutError("gate bars of the row are not joined, so its gate has no strap to the pin")
    size = technology.rule
    centres = tuple(round((gate[0] + gate[2]) / 2, 6) for gate in row.gates)
    left, right = ((strap[0] + strap[2]) / 2 for strap in row.straps)
    lower, upper = row.lower_gate_bar, row.upper_gate_bar
    return GateRow(centres, row.finger_width, row.length, lower[3] - lower[1],
                   (upper[1] + upper[3]) / 2 - (lower[1] + lower[3]) / 2, row.straps[0][2] - row.straps[0][0],
                   {ONE_END: (left,), BOTH_ENDS: (left, right)},
                   size("Gat.c"), size("Cnt.d"), size("Cnt.a"))


def from_mirror(record, technology, names):
    """GateRow of each device of a mirror drawn by mirror.bias_mirror, by the device names given.

    The reference's drain strips join the two active gate bars, and the gate is fed there.
    """
    size = technology.rule
    lower, upper = record.gate_bars
    drains = [strip for strip, (net, _) in zip(record.strips, record.diffusions) if net == "REF"]
    if not drains:
        raise LayoutError("mirror has no reference drain to feed its gate")
    feeds = tuple(round((strip[0] + strip[2]) / 2, 6) for strip in drains)
    rows = {}
    for owner, name in names.items():
        centres = tuple(round((record.gates[index][0] + record.gates[index][2]) / 2, 6)
                        for index in record.fingers_of(owner))
        gate = record.gates[record.fingers_of(owner)[0]]
        rows[name] = GateRow(centres, record.activ[0][3] - record.activ[0][1], gate[2] - gate[0],
                             lower[3] - lower[1], (upper[1] + upper[3]) / 2 - (lower[1] + lower[3]) / 2,
                             drains[0][2] - drains[0][0], {DRAINS: feeds},
                             size("Gat.c"), size("Cnt.d"), size("Cnt.a"))
    return rows


# ----------------------------------------------------------------------
# Formula
# ----------------------------------------------------------------------

def finger(row, technology, temp_c=TC_REFERENCE_C):
    """Resistance of one finger from its gate contacts, ohm, as it adds in series with the finger's gate.

    The poly over the channel carries a current that falls along the finger, so it counts
    a twelfth of its squares when contacted at both ends and a third at one end. The contact
    and the poly from it to the Activ edge carry the whole current of their end.
    """
    poly = technology.conductor("GatPoly")
    channel = poly.resistance(row.finger_width, row.length, temp_c)
    end = (technology.contact_ohm() + poly.resistance(row.endcap, row.length, temp_c)
           + poly.resistance(row.enclosure, row.contact, temp_c))
    if row.ends == 2:
        return end / 2 + channel / 12
    if row.ends == 1:
        return end + channel / 3
    raise LayoutError(f"a finger is contacted at one end or at two, not {row.ends}")


def line(sinks, feeds, per_um):
    """Power-equivalent resistance of a line fed at equal potential at each feed, and the feed currents.

    sinks are the x of equal loads that together draw a unit current, per_um the line's
    resistance per um. Between two feeds the current splits so that both ends stay at one
    potential.
    """
    if not sinks or not feeds:
        raise LayoutError("a gate line needs at least one finger and one feed")
    feeds = sorted({round(feed, 6) for feed in feeds})
    share = 1.0 / len(sinks)
    power = 0.0
    supplied = [0.0] * len(feeds)

    # a finger on a feed draws from it through no bar
    for index, feed in enumerate(feeds):
        supplied[index] += share * sum(1 for x in sinks if abs(x - feed) < 1e-9)

    # outer tails, fed from the outermost feeds alone, walked outwards
    for side, index in ((-1, 0), (1, len(feeds) - 1)):
        edge = feeds[index]
        outside = sorted((x for x in sinks if (x - edge) * side > 1e-9), key=lambda x: side * x)
        current = share * len(outside)
        supplied[index] += current
        for x in outside:
            power += per_um * abs(x - edge) * current ** 2
            current -= share
            edge = x

    # between neighbouring feeds, the split that holds both at one potential
    for index in range(len(feeds) - 1):
        start, stop = feeds[index], feeds[index + 1]
        inside = sorted(x for x in sinks if start + 1e-9 < x < stop - 1e-9)
        points = [start, *inside, stop]
        lengths = [points[j + 1] - points[j] for j in range(len(points) - 1)]
        taken = [share * j for j in range(len(points) - 1)]
        from_start = sum(length * drawn for length, drawn in zip(lengths, taken)) / sum(lengths)
        supplied[index] += from_start
        supplied[index + 1] += share * len(inside) - from_start
        power += sum(per_um * length * (from_start - drawn) ** 2 for length, drawn in zip(lengths, taken))
    return power, supplied


def resistance(row, feed, technology, temp_c=TC_REFERENCE_C):
    """Gate resistance of one device at one feed, ohm: fingers, gate bars and the straps to the pin.

    The two bars are taken at one potential at every x, so that they act as one bar of half
    the resistance, and each strap carries half of its feed's current to the other bar.
    """
    if feed not in row.feeds:
        raise LayoutError(f"no feed {feed!r}; this gate is fed at {', '.join(row.feeds)}")
    metal = technology.conductor("Metal1")
    per_um = metal.resistance(1.0, row.bar_height, temp_c) / 2
    bars, supplied = line(row.fingers, row.feeds[feed], per_um)
    strap = metal.resistance(row.strap_length, row.strap_width, temp_c)
    straps = sum(strap * (current / 2) ** 2 for current in supplied)
    return finger(row, technology, temp_c) / len(row.fingers) + bars + straps


def table(gates, technology, temp_c=TC_REFERENCE_C):
    """Gate resistance of every device at every feed, ohm, by device name."""
    return {name: {feed: round(resistance(row, feed, technology, temp_c), 4) for feed in row.feeds}
            for name, row in gates.items()}

