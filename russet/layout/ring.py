# ======================================================================
# ring.py  Closed ptap ring and substrate tie strips
# ======================================================================

from dataclasses import dataclass, field

from russet.layout.canvas import LayoutError, snap


@dataclass
class GuardRing:
    inner:  tuple
    outer:  tuple
    width:  float
    strips: list = field(default_factory=list)


def least_clearance(canvas):
    # pSD of the ring against an NFET gate and unrelated N+ Activ
    return snap(max(canvas.rule("pSD.j"), canvas.rule("pSD.d"), canvas.rule("M1.e")) + canvas.rule("pSD.c1"))


def least_strip_clearance(canvas):
    # The strip's pSD and the ring's each reach pSD.c1 past their Activ, and the gap
    # between them is a pSD notch of the clearance less both, which pSD.b holds.
    return snap(max(least_clearance(canvas), canvas.rule("pSD.b") + 2 * canvas.rule("pSD.c1")))


def least_width(canvas):
    return snap(canvas.rule("Cnt.a") + 2 * canvas.rule("Cnt.c"))


def _contacts(canvas, x1, y1, x2, y2):
    canvas.cuts("Cont", x1, y1, x2, y2, canvas.rule("Cnt.a"), canvas.rule("Cnt.b"))


def draw_guard_ring(canvas, box, clearance=1.0, width=0.5, strips=()):
    """Draw a ptap ring around box (x1, y1, x2, y2), with tie strips across at the given y centres."""
    least = least_clearance(canvas)
    if clearance < least - 1e-9:
        raise LayoutError(f"ring clearance {clearance} um is below {least} um (pSD.j or pSD.d with pSD.c1)")
    thinnest = least_width(canvas)
    if width < thinnest - 1e-9:
        raise LayoutError(f"ring width {width} um is below {thinnest} um, the least that holds a contact")
    if abs(snap(width) - width) > 1e-9 or abs(snap(clearance) - clearance) > 1e-9:
        raise LayoutError("ring width and clearance must lie on the 5 nm grid")

    x1, y1, x2, y2 = box
    inner = (snap(x1 - clearance), snap(y1 - clearance), snap(x2 + clearance), snap(y2 + clearance))
    outer = (snap(inner[0] - width), snap(inner[1] - width), snap(inner[2] + width), snap(inner[3] + width))
    ring = GuardRing(inner, outer, width)
    implant = canvas.rule("pSD.c1")

    # ring: Activ, pSD, Metal1
    canvas.ring("Activ", outer, width)
    canvas.ring("Metal1", outer, width)
    canvas.ring("pSD", (outer[0] - implant, outer[1] - implant, outer[2] + implant, outer[3] + implant),
                width + 2 * implant)

    # contacts, side by side so that corners keep Cnt.b
    edge = canvas.rule("Cnt.c")
    space = canvas.rule("Cnt.b")
    left, bottom, right, top = outer
    _contacts(canvas, left + edge, bottom + edge, right - edge, bottom + width - edge)
    _contacts(canvas, left + edge, top - width + edge, right - edge, top - edge)
    for side in (left, right - width):
        _contacts(canvas, side + edge, bottom + width + space, side + width - edge, top - width - space)

    # tie strips across the inside, merged with the ring
    notch = snap(canvas.rule("pSD.b") + 2 * implant)
    for centre in strips:
        low = snap(centre - width / 2)
        high = snap(low + width)
        if not (inner[1] < low and high < inner[3]):
            raise LayoutError(f"tie strip at y = {centre} um lies outside the ring")
        gap = min(low - inner[1], inner[3] - high)
        if gap < notch - 1e-9:
            raise LayoutError(f"tie strip at y = {centre} um lies {gap:.3f} um from the ring, below {notch} um, "
                              f"where the pSD of the strip and of the ring, each pSD.c1 past its Activ, keep "
                              f"pSD.b ({canvas.rule('pSD.b')} um) apart")
        canvas.box("Activ", inner[0], low, inner[2], high)
        canvas.box("Metal1", inner[0], low, inner[2], high)
        canvas.box("pSD", inner[0] - implant, low - implant, inner[2] + implant, high + implant)
        _contacts(canvas, inner[0] + space, low + edge, inner[2] - space, high - edge)
        ring.strips.append((inner[0], low, inner[2], high))
    return ring
