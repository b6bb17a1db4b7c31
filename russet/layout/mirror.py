# ======================================================================
# mirror.py  1:N sg13_lv_nmos mirror with dummies
# ======================================================================

from dataclasses import dataclass

from russet.layout import mos
from russet.layout.canvas import Canvas, LayoutError, layout_for, snap
from russet.layout.ring import GuardRing, draw_guard_ring

DUMMY     = "dummy"
REFERENCE = "reference"
OUTPUT    = "output"

DRAINS = {DUMMY: "VSS", REFERENCE: "REF", OUTPUT: "OUT"}

# M2.f asks 0.6 um next to Metal2 wider than 10 um. The kit's rule table
# holds only the space, so the width is written here.
WIDE_METAL2_UM = 10.0


@dataclass
class Island:
    owners: list
    nets:   list


@dataclass
class Mirror:
    owners:     list
    gates:      list
    diffusions: list
    islands:    list
    activ:      list
    strips:     list
    terminals:  dict
    ring:       GuardRing
    extent:     tuple
    gate_bars:  tuple = ()

    def fingers_of(self, owner):
        return [index for index, name in enumerate(self.owners) if name == owner]


def _centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def _count(name, value, least):
    if value is None:
        raise LayoutError(f"bias_mirror: {name} is missing")
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"bias_mirror: {name} = {value!r} is not a whole number")
    if value < least:
        raise LayoutError(f"bias_mirror: {name} = {value} is below the least of {least}")
    return value


def _size(name, value):
    if value is None:
        raise LayoutError(f"bias_mirror: {name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"bias_mirror: {name} = {value!r} is not a size in um")
    return float(value)


def greatest_finger_width(canvas):
    size = mos.dimensions(canvas)
    return round(2 * WIDE_METAL2_UM + size["metal2_space"] + 2 * size["activ_enclose"], 6)


def check_ratio(reference_fingers, output_fingers):
    if output_fingers % reference_fingers:
        raise LayoutError(f"bias_mirror: output_fingers = {output_fingers} is not a whole multiple of "
                          f"reference_fingers = {reference_fingers} "
                          f"(N = {output_fingers / reference_fingers:.3f})")
    if output_fingers % 2:
        raise LayoutError(f"bias_mirror: output_fingers = {output_fingers} is odd and can't be split "
                          f"evenly about the reference for a common centroid")


# ----------------------------------------------------------------------
# Finger plan
# ----------------------------------------------------------------------

def _device_nets(fingers, owner, drain_first):
    drain = DRAINS[owner]
    return [drain if (index % 2 == 1) != drain_first else "VSS" for index in range(fingers + 1)]


def plan_row(reference_fingers, output_fingers, dummies):
    """Owners and diffusion nets of the row, split into Activ islands, left to right."""
    check_ratio(reference_fingers, output_fingers)
    half = output_fingers // 2

    # An odd half of the outputs turns its drain end outwards when the reference
    # is even, which keeps the reference in the middle of one long diffusion.
    left_drain_first = half % 2 == 1 and reference_fingers % 2 == 0
    left = _device_nets(half, OUTPUT, left_drain_first)
    blocks = [
        (DUMMY,     dummies,           ["VSS"] * (dummies + 1)),
        (OUTPUT,    half,              left),
        (REFERENCE, reference_fingers, _device_nets(reference_fingers, REFERENCE, False)),
        (OUTPUT,    half,              left[::-1]),
        (DUMMY,     dummies,           ["VSS"] * (dummies + 1)),
    ]

    # Blocks share a diffusion only where both ends are VSS. Each break is
    # repeated at the mirrored boundary, or the centroids would part by half a gap.
    breaks = [not (blocks[index][2][-1] == "VSS" == blocks[index + 1][2][0]) for index in range(4)]
    breaks = [breaks[index] or breaks[3 - index] for index in range(4)]

    islands = []
    for index, (owner, fingers, nets) in enumerate(blocks):
        if index == 0 or breaks[index - 1]:
            islands.append(Island([owner] * fingers, list(nets)))
        else:
            islands[-1].owners += [owner] * fingers
            islands[-1].nets += nets[1:]
    return islands


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def bias_mirror(layout=None, name="bias_mirror", reference_fingers=None, output_fingers=None,
                finger_width=None, length=None, dummies=None, clearance=None, ring_width=None, tech=None):
    """Draw a 1:N sg13_lv_nmos current mirror on one row of gate fingers inside a ptap ring.

    reference_fingers  fingers of the diode-connected reference, drain and gates at REF
    output_fingers     fingers of the output device, drain at OUT, N times reference_fingers
    finger_width       width in um of every finger, dummies included
    length             gate length in um
    dummies            dummy fingers at each end, gate, source and drain at VSS
    clearance          space in um from the row to the inner edge of the ring
    ring_width         width in um of the ring

    Every size is required. The reference fingers sit at the centre of
    the row with half of the output fingers on either side, so the row is
    mirror symmetric and both devices have one centroid. Interleaving was not
    chosen because the reference is only a few fingers at the ratios in use.
    Spreading it would gain little against a linear gradient, and each
    reference finger between output drains would need a diffusion break.

    Neighbouring devices share a diffusion only where it is a source (VSS).
    Where a drain would meet another device the Activ is broken, and the break
    is repeated at the mirrored place to keep the centroid. With an even
    reference both devices stay on one diffusion, and the dummies stand apart
    when half the output count is odd. An odd reference stands on a diffusion
    of its own. An odd output count has no common-centroid split and is
    refused, as is an output count that is no whole multiple of the reference.

    Ports are REF (upper gate bar, Metal1), OUT (upper band, Metal2) and VSS
    (ring, Metal1). Returns the cell and a Mirror record.
    """
    reference_fingers = _count("reference_fingers", reference_fingers, 1)
    output_fingers = _count("output_fingers", output_fingers, 1)
    dummies = _count("dummies", dummies, 1)
    finger_width = _size("finger_width", finger_width)
    length = _size("length", length)
    clearance = _size("clearance", clearance)
    ring_width = _size("ring_width", ring_width)

    layout = layout_for(layout, "bias_mirror")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, tech)
    mos.check_size(canvas, reference_fingers, finger_width, length)
    greatest = greatest_finger_width(canvas)
    if finger_width > greatest + 1e-9:
        raise LayoutError(f"bias_mirror: finger_width {finger_width} um is above {greatest} um, where the "
                          f"Metal2 bands grow past {WIDE_METAL2_UM} um and need the wide space of M2.f")
    islands = plan_row(reference_fingers, output_fingers, dummies)

    # dimensions
    size = mos.dimensions(canvas)
    contact = size["contact"]
    enclose = size["activ_enclose"]
    poly_enclose = size["poly_enclose"]
    metal_end = size["metal1_end"]
    inner = snap(contact + 2 * size["gate_contact"])
    outer = snap(enclose + contact + size["gate_contact"])
    pitch = snap(length + inner)
    gap = canvas.rule("Act.b")
    bar = snap(contact + 2 * poly_enclose)
    lower_bar = (-size["endcap"] - bar, -size["endcap"])
    upper_bar = (finger_width + size["endcap"], finger_width + size["endcap"] + bar)
    metal_low = (lower_bar[0] + poly_enclose - metal_end, lower_bar[1] - poly_enclose + metal_end)
    metal_high = (upper_bar[0] + poly_enclose - metal_end, upper_bar[1] - poly_enclose + metal_end)

    # islands, gates and diffusion centres
    owners, gates, activ, diffusions = [], [], [], []
    x = 0.0
    for island in islands:
        left = x
        first = len(owners)
        for index, owner in enumerate(island.owners):
            gate_left = snap(left + outer + index * pitch)
            gates.append(canvas.box("GatPoly", gate_left, lower_bar[0], gate_left + length, upper_bar[1]))
            owners.append(owner)
        right = snap(gates[-1][2] + outer)
        activ.append(canvas.box("Activ", left, 0.0, right, finger_width))
        for index, net in enumerate(island.nets):
            if index == 0:
                centre = left + enclose + contact / 2
            elif index == len(island.owners):
                centre = right - enclose - contact / 2
            else:
                centre = gates[first + index - 1][2] + inner / 2
            neighbours = {owners[first + finger] for finger in (index - 1, index)
                          if 0 <= finger < len(island.owners)}
            diffusions.append((net, snap(centre), neighbours == {DUMMY}))
        x = snap(right + gap)

    # gate bars: left dummies, both devices, right dummies
    groups = []
    for index, owner in enumerate(owners):
        active = owner != DUMMY
        if groups and groups[-1][0] == active:
            groups[-1][1].append(index)
        else:
            groups.append((active, [index]))
    overhang = max(0.0, contact / 2 + poly_enclose - length / 2)
    metal_bars = []
    for active, members in groups:
        first, last = gates[members[0]], gates[members[-1]]
        for bottom, top in (lower_bar, upper_bar):
            canvas.box("GatPoly", first[0] - overhang, bottom, last[2] + overhang, top)
            for member in members:
                centre = (gates[member][0] + gates[member][2]) / 2
                canvas.box("Cont", centre - contact / 2, bottom + poly_enclose,
                           centre + contact / 2, top - poly_enclose)
        metal_bars.append((active, snap((first[0] + first[2]) / 2 - contact / 2),
                           snap((last[0] + last[2]) / 2 + contact / 2)))

    # Diffusion strips. REF strips and strips between dummies run up to both
    # gate bars, which makes the diode and ties the dummy gates without Metal2.
    strip = snap(size["via1"] + 2 * size["via1_enclose"])
    band = snap((finger_width - 2 * enclose - size["metal2_space"]) / 2)
    band_low = (enclose, enclose + band)
    band_high = (finger_width - enclose - band, finger_width - enclose)
    strips = []
    for net, centre, tied in diffusions:
        canvas.cuts("Cont", centre - contact / 2, enclose, centre + contact / 2, finger_width - enclose,
                    contact, size["contact_space"])
        if net == "REF" or tied:
            bottom, top = metal_low[0], metal_high[1]
        else:
            bottom, top = enclose - metal_end, finger_width - enclose + metal_end
        strips.append(canvas.box("Metal1", centre - strip / 2, bottom, centre + strip / 2, top))
        if net != "REF":
            low, high = band_low if net == "VSS" else band_high
            canvas.cuts("Via1", centre - size["via1"] / 2, low + size["metal2_end"],
                        centre + size["via1"] / 2, high - size["metal2_end"], size["via1"], size["via1_space"])

    # Metal2 bands, VSS below and OUT above
    buses = {}
    for net, (low, high) in (("VSS", band_low), ("OUT", band_high)):
        columns = [box for box, diffusion in zip(strips, diffusions) if diffusion[0] == net]
        buses[net] = canvas.box("Metal2", columns[0][0] - size["metal2_end"], low,
                                columns[-1][2] + size["metal2_end"], high)

    # guard ring
    extent = (min(activ[0][0], buses["VSS"][0]), metal_low[0],
              max(activ[-1][2], buses["VSS"][2]), metal_high[1])
    ring = draw_guard_ring(canvas, extent, clearance, ring_width)

    # Metal1 gate bars, the dummy ones run out to the ring
    tied = [box for box, diffusion in zip(strips, diffusions) if diffusion[2]]
    middle = (extent[0] + extent[2]) / 2
    terminals = {}
    for active, left, right in metal_bars:
        if not active and left < middle:
            left = ring.outer[0]
            right = max([right] + [box[2] for box in tied if box[2] < middle])
        elif not active:
            left = min([left] + [box[0] for box in tied if box[0] > middle])
            right = ring.outer[2]
        lower = canvas.box("Metal1", left, metal_low[0], right, metal_low[1])
        upper = canvas.box("Metal1", left, metal_high[0], right, metal_high[1])
        if active:
            terminals["REF"] = upper
            gate_bars = (lower, upper)
    terminals["OUT"] = buses["OUT"]
    terminals["VSS"] = (ring.outer[0], ring.outer[1], ring.outer[2], snap(ring.outer[1] + ring_width))

    # ports
    canvas.label("Metal1", "REF", *_centre(terminals["REF"]), pin_box=terminals["REF"])
    canvas.label("Metal2", "OUT", *_centre(terminals["OUT"]), pin_box=terminals["OUT"])
    canvas.label("Metal1", "VSS", *_centre(terminals["VSS"]), pin_box=terminals["VSS"])

    record = Mirror(owners, gates, [(net, centre) for net, centre, _ in diffusions], islands, activ,
                    strips, terminals, ring, extent, gate_bars)
    return cell, record
