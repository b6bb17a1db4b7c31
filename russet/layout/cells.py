# ======================================================================
# cells.py  Cascode pair and guard ring generators
# ======================================================================

from russet.layout import mos
from russet.layout.canvas import Canvas, layout_for, snap
from russet.layout.ring import draw_guard_ring

BAR_GAP = 0.4


def _centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _port(canvas, metal, name, box):
    x, y = _centre(box)
    canvas.label(metal, name, x, y, pin_box=box)


def _union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def cascode_pair(layout=None, name="cascode_pair", m1_fingers=50, m1_finger_width=4.0,
                 m2_fingers=40, m2_finger_width=4.0, length=0.13, clearance=1.0, ring_width=0.5, tech=None):
    """M1 (common source) below M2 (cascode), node X strapped on Metal2 between them.

    Ports: D (M2 drain), VC (M2 gate), G1 (M1 gate), S1 (M1 source), VSS (ring and body).
    """
    layout = layout_for(layout, "cascode_pair")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, tech)
    for fingers, width in ((m1_fingers, m1_finger_width), (m2_fingers, m2_finger_width)):
        mos.check_size(canvas, fingers, width, length)

    # rows centred on one axis
    size = mos.dimensions(canvas)
    span1 = mos.span(canvas, m1_fingers, length)
    span2 = mos.span(canvas, m2_fingers, length)
    axis = max(span1, span2) / 2
    bar = snap(size["contact"] + 2 * size["poly_enclose"])
    lower = mos.draw_row(canvas, m1_fingers, m1_finger_width, length, x0=snap(axis - span1 / 2), y0=0.0)
    y2 = snap(m1_finger_width + 2 * (size["endcap"] + bar) + BAR_GAP)
    upper = mos.draw_row(canvas, m2_fingers, m2_finger_width, length, x0=snap(axis - span2 / 2), y0=y2)
    mos.join_gate_bars(canvas, lower)
    mos.join_gate_bars(canvas, upper)

    # node X: upper band of M1 to lower band of M2
    strap = canvas.box("Metal2", min(lower.upper_bus[0], upper.lower_bus[0]), lower.upper_bus[1],
                       max(lower.upper_bus[2], upper.lower_bus[2]), upper.lower_bus[3])

    ring = draw_guard_ring(canvas, _union(lower.extent, upper.extent), clearance, ring_width)

    _port(canvas, "Metal2", "S1", lower.lower_bus)
    _port(canvas, "Metal2", "D", upper.upper_bus)
    _port(canvas, "Metal1", "G1", lower.lower_gate_bar)
    _port(canvas, "Metal1", "VC", upper.upper_gate_bar)
    _port(canvas, "Metal1", "VSS", (ring.outer[0], ring.outer[1], ring.outer[2], ring.outer[1] + ring_width))
    canvas.label("Metal2", "X", *_centre(strap))
    return cell, {"rows": (lower, upper), "ring": ring}


def guard_ring(layout=None, name="guard_ring", fingers=1, finger_width=1.0, length=0.13,
               clearance=1.0, ring_width=0.5, strip=True, tech=None):
    """A small sg13_lv_nmos inside a ptap ring with one tie strip above it.

    Ports: D, G, S, VSS.
    """
    layout = layout_for(layout, "guard_ring")
    cell = layout.create_cell(name)
    canvas = Canvas(cell, tech)
    device = mos.draw_row(canvas, fingers, finger_width, length)
    mos.join_gate_bars(canvas, device)
    box = device.extent
    strips = ()
    if strip:
        # tie strip one clearance above the device, ring closed one clearance above that
        centre = snap(box[3] + clearance + ring_width / 2)
        box = (box[0], box[1], box[2], snap(centre + ring_width / 2))
        strips = (centre,)
    ring = draw_guard_ring(canvas, box, clearance, ring_width, strips)

    _port(canvas, "Metal2", "S", device.lower_bus)
    _port(canvas, "Metal2", "D", device.upper_bus)
    _port(canvas, "Metal1", "G", device.lower_gate_bar)
    _port(canvas, "Metal1", "VSS", (ring.outer[0], ring.outer[1], ring.outer[2], ring.outer[1] + ring_width))
    return cell, {"rows": (device,), "ring": ring}
