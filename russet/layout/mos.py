# ======================================================================
# mos.py  Multi-finger sg13_lv_nmos row
# ======================================================================

from dataclasses import dataclass, field

from russet.layout.canvas import LayoutError, snap

MODEL = "sg13_lv_nmos"


@dataclass
class Row:
    fingers:        int
    finger_width:   float
    length:         float
    x0:             float
    y0:             float
    activ:          tuple = ()
    gates:          list = field(default_factory=list)
    strips:         list = field(default_factory=list)
    lower_bus:      tuple = ()
    upper_bus:      tuple = ()
    lower_gate_bar: tuple = ()
    upper_gate_bar: tuple = ()
    straps:         list = field(default_factory=list)
    extent:         tuple = ()

    @property
    def width(self):
        return self.fingers * self.finger_width


def dimensions(canvas):
    rule = canvas.rule
    return {
        "contact":       rule("Cnt.a"),
        "contact_space": rule("Cnt.b"),
        "activ_enclose": rule("Cnt.c"),
        "poly_enclose":  rule("Cnt.d"),
        "gate_contact":  rule("Cnt.f"),
        "endcap":        rule("Gat.c"),
        "metal1_end":    rule("M1.c1"),
        "metal1_space":  rule("M1.b"),
        "via1":          rule("V1.a"),
        "via1_space":    rule("V1.b"),
        "via1_enclose":  rule("V1.c"),
        "via1_end":      rule("V1.c1"),
        "metal2_end":    rule("M2.c1"),
        "metal2_space":  rule("M2.e"),
        "length_min":    rule("Gat.a1"),
    }


def least_finger_width(canvas):
    size = dimensions(canvas)
    return snap(size["contact"] + 2 * size["activ_enclose"])


def least_bussed_width(canvas):
    # two Metal2 bands over the fingers, each wide enough for one Via1
    size = dimensions(canvas)
    band = size["via1"] + 2 * size["metal2_end"]
    return snap(2 * band + size["metal2_space"] + 2 * size["activ_enclose"])


def check_size(canvas, fingers, finger_width, length):
    size = dimensions(canvas)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"finger count {fingers!r} must be a whole number of at least 1")
    if length < size["length_min"] - 1e-9:
        raise LayoutError(f"length {length} um is below the least gate length "
                          f"{size['length_min']} um (Gat.a1)")
    if abs(snap(length) - length) > 1e-9 or abs(snap(finger_width) - finger_width) > 1e-9:
        raise LayoutError(f"length {length} um and finger width {finger_width} um must lie on the 5 nm grid")
    least = least_bussed_width(canvas)
    if finger_width < least - 1e-9:
        raise LayoutError(f"finger width {finger_width} um is below {least} um, the least that holds "
                          f"contacts and two Metal2 bands with one Via1 each")


def span(canvas, fingers, length):
    size = dimensions(canvas)
    inner = snap(size["contact"] + 2 * size["gate_contact"])
    outer = snap(size["activ_enclose"] + size["contact"] + size["gate_contact"])
    return snap(2 * outer + fingers * length + (fingers - 1) * inner)


def draw_row(canvas, fingers, finger_width, length, x0=0.0, y0=0.0):
    """Draw a row of gate fingers on one Activ strip.

    Even diffusions (counted from the left, from 0) are bussed on the lower
    Metal2 band, odd ones on the upper band. Every diffusion is contacted.
    """
    check_size(canvas, fingers, finger_width, length)
    size = dimensions(canvas)
    contact = size["contact"]
    inner = snap(contact + 2 * size["gate_contact"])
    outer = snap(size["activ_enclose"] + contact + size["gate_contact"])
    pitch = snap(length + inner)
    row_span = span(canvas, fingers, length)
    row = Row(fingers, finger_width, length, x0, y0)

    # diffusion and gates
    row.activ = canvas.box("Activ", x0, y0, x0 + row_span, y0 + finger_width)
    endcap = size["endcap"]
    bar = snap(contact + 2 * size["poly_enclose"])
    lower_bar = (y0 - endcap - bar, y0 - endcap)
    upper_bar = (y0 + finger_width + endcap, y0 + finger_width + endcap + bar)
    for index in range(fingers):
        left = x0 + outer + index * pitch
        row.gates.append(canvas.box("GatPoly", left, lower_bar[0], left + length, upper_bar[1]))
    first_gate = row.gates[0][0]
    last_gate = row.gates[-1][2]
    bar_left = min(first_gate, first_gate + length / 2 - contact / 2 - size["poly_enclose"])
    bar_right = max(last_gate, last_gate - length / 2 + contact / 2 + size["poly_enclose"])

    # gate bars, contacted above every finger
    metal_end = size["metal1_end"]
    for bottom, top in (lower_bar, upper_bar):
        canvas.box("GatPoly", bar_left, bottom, bar_right, top)
        for gate in row.gates:
            centre = (gate[0] + gate[2]) / 2
            canvas.box("Cont", centre - contact / 2, bottom + size["poly_enclose"],
                       centre + contact / 2, top - size["poly_enclose"])
    metal_bars = []
    for bottom, top in (lower_bar, upper_bar):
        metal_bars.append(canvas.box("Metal1", bar_left - metal_end, bottom + size["poly_enclose"] - metal_end,
                                     bar_right + metal_end, top - size["poly_enclose"] + metal_end))
    row.lower_gate_bar, row.upper_gate_bar = metal_bars

    # diffusion strips: contacts, Metal1, Via1
    strip = snap(size["via1"] + 2 * size["via1_enclose"])
    band = snap((finger_width - 2 * size["activ_enclose"] - size["metal2_space"]) / 2)
    band_low = (y0 + size["activ_enclose"], y0 + size["activ_enclose"] + band)
    band_high = (y0 + finger_width - size["activ_enclose"] - band, y0 + finger_width - size["activ_enclose"])
    for index in range(fingers + 1):
        if index == 0:
            centre = x0 + size["activ_enclose"] + contact / 2
        elif index == fingers:
            centre = x0 + row_span - size["activ_enclose"] - contact / 2
        else:
            centre = row.gates[index - 1][2] + inner / 2
        canvas.cuts("Cont", centre - contact / 2, y0 + size["activ_enclose"],
                    centre + contact / 2, y0 + finger_width - size["activ_enclose"],
                    contact, size["contact_space"])
        metal = canvas.box("Metal1", centre - strip / 2, y0 + size["activ_enclose"] - metal_end,
                           centre + strip / 2, y0 + finger_width - size["activ_enclose"] + metal_end)
        low, high = band_low if index % 2 == 0 else band_high
        canvas.cuts("Via1", centre - size["via1"] / 2, low + size["metal2_end"],
                    centre + size["via1"] / 2, high - size["metal2_end"],
                    size["via1"], size["via1_space"])
        row.strips.append(metal)

    # Metal2 bands along the row
    left_end = row.strips[0][0] - size["metal2_end"]
    right_end = row.strips[-1][2] + size["metal2_end"]
    row.lower_bus = (snap(left_end), snap(band_low[0]), snap(right_end), snap(band_low[1]))
    row.upper_bus = (snap(left_end), snap(band_high[0]), snap(right_end), snap(band_high[1]))
    canvas.box("Metal2", *row.lower_bus)
    canvas.box("Metal2", *row.upper_bus)

    row.extent = (min(row.activ[0], metal_bars[0][0]), metal_bars[0][1],
                  max(row.activ[2], metal_bars[0][2]), metal_bars[1][3])
    return row


def join_gate_bars(canvas, row, width=0.3):
    """Strap the lower and upper gate bars together on Metal1 at both ends."""
    size = dimensions(canvas)
    gap = canvas.rule("M1.e")
    lower, upper = row.lower_gate_bar, row.upper_gate_bar
    left_inner = row.strips[0][0] - gap
    right_inner = row.strips[-1][2] + gap
    for inner, outer in ((left_inner, left_inner - width), (right_inner, right_inner + width)):
        row.straps.append(canvas.box("Metal1", outer, lower[1], inner, upper[3]))
        for bar in (lower, upper):
            canvas.box("Metal1", min(outer, bar[0]), bar[1], max(outer, bar[2]), bar[3])
    row.extent = (snap(left_inner - width), row.extent[1], snap(right_inner + width), row.extent[3])
    return row.extent
