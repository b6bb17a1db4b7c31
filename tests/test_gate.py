# ======================================================================
# test_gate.py  Gate resistance of the drawn transistors
# ======================================================================

import klayout.db as db
import numpy
import pytest

from russet import layout, tech
from russet.layout import LayoutError, gate
from russet.network import Network

# The formula sends the other bar's half of the current through the strap alone, while the
# fingers carry some of it too, so it reads high by 1 to 3 % on the cascode pair and by about
# 12 % on the mirror, whose one reference drain strap is narrower and carries more of it.
NETWORK_TOLERANCE = 0.05
MIRROR_TOLERANCE  = 0.15


# ----------------------------------------------------------------------
# Nodal network of the drawn gate
# ----------------------------------------------------------------------

def _boxes(drawn, layer_name):
    technology = tech.load()
    index = drawn.layout.find_layer(*technology.layer(layer_name))
    found = []
    for shape in drawn.cell.shapes(index).each():
        if shape.is_box():
            box = shape.dbox
            found.append((box.left, box.bottom, box.right, box.top))
    return found


def _within(box, bar):
    return bar[1] - 1e-6 <= box[1] and box[3] <= bar[3] + 1e-6


def drawn_network(drawn, bars, fingers, straps, feeds, finger_width, length, temp_c=27.0, segments=24):
    """Resistance of the drawn Metal1 bars, straps, gate contacts and poly fingers, from the pin to the channel.

    bars are the lower and upper Metal1 gate bars, fingers the GatPoly boxes of the device,
    straps the Metal1 boxes that join the bars, and feeds the x at which the pin (the first
    bar) is fed. The contacts are read from the layout. Each finger is a ladder of segments
    whose nodes draw the channel's charging current in equal shares, as the gate capacitance
    does far below the ladder's corner. The pin is the ground of the solve, so the resistance
    is the share-weighted voltage of the channel nodes for a unit current.
    """
    technology = tech.load()
    metal = technology.conductor("Metal1")
    poly = technology.conductor("GatPoly")
    contacts = _boxes(drawn, "Cont")
    network = Network()

    # contacts on each bar above each finger
    taps = []
    for bar in bars:
        row = []
        for finger in fingers:
            centre = (finger[0] + finger[2]) / 2
            over = [box for box in contacts if _within(box, bar) and abs((box[0] + box[2]) / 2 - centre) < 0.01]
            assert len(over) == 1, f"finger at {finger[0]} has {len(over)} contacts on the bar at {bar[1]}"
            row.append(over[0])
        taps.append(row)

    # bars as resistors between the x of every tap, strap and feed
    height = bars[0][3] - bars[0][1]
    strap_x = [(strap[0] + strap[2]) / 2 for strap in straps]
    for side, bar in enumerate(bars):
        points = sorted({round(x, 6) for x in strap_x + list(feeds)
                         + [(box[0] + box[2]) / 2 for box in taps[side]]})
        for left, right in zip(points, points[1:]):
            network.resistor(f"bar{side}_{left}", f"b{side}_{left}", f"b{side}_{right}",
                             metal.resistance(right - left, height, temp_c))
    span = abs((bars[1][1] + bars[1][3]) / 2 - (bars[0][1] + bars[0][3]) / 2)
    for x, strap in zip(strap_x, straps):
        network.resistor(f"strap_{x}", f"b0_{round(x, 6)}", f"b1_{round(x, 6)}",
                         metal.resistance(span, strap[2] - strap[0], temp_c))

    # fingers: contact and poly to the Activ edge at each end, the channel between
    end = (technology.contact_ohm() + poly.resistance(technology.rule("Gat.c"), length, temp_c)
           + poly.resistance(technology.rule("Cnt.d"), technology.rule("Cnt.a"), temp_c))
    channel = poly.resistance(finger_width, length, temp_c)
    shares = {}
    for number, (low, high) in enumerate(zip(*taps)):
        bottom = f"b0_{round((low[0] + low[2]) / 2, 6)}"
        top = f"b1_{round((high[0] + high[2]) / 2, 6)}"
        nodes = [f"f{number}_{index}" for index in range(segments + 1)]
        network.resistor(f"lower{number}", bottom, nodes[0], end)
        network.resistor(f"upper{number}", nodes[-1], top, end)
        for index in range(segments):
            network.resistor(f"poly{number}_{index}", nodes[index], nodes[index + 1], channel / segments)
        for index, node in enumerate(nodes):
            weight = 0.5 if index in (0, segments) else 1.0
            shares[node] = weight / segments / len(fingers)

    # pin as ground, each feed tied to it through a micro-ohm
    for x in feeds:
        network.resistor(f"feed_{x}", f"b0_{round(x, 6)}", "0", 1e-6)
    solution = network.solve(1e6, numpy.column_stack([network.excitation(currents=shares)]))
    assert sum(shares.values()) == pytest.approx(1.0)
    return sum(share * network.voltage(solution[:, 0], node).real for node, share in shares.items())


def cascode_network(drawn, device, feed, temp_c=27.0):
    row = drawn.record["rows"][0 if device == "M1" else 1]
    ends = {"one_end": [(row.straps[0][0] + row.straps[0][2]) / 2],
            "both_ends": [(strap[0] + strap[2]) / 2 for strap in row.straps]}[feed]
    # the pin is the lower bar of M1 and the upper bar of M2
    bars = [row.lower_gate_bar, row.upper_gate_bar] if device == "M1" else [row.upper_gate_bar, row.lower_gate_bar]
    straps = [strap for strap in _boxes(drawn, "Metal1")
              if strap[1] <= row.lower_gate_bar[1] + 1e-6 and strap[3] >= row.upper_gate_bar[3] - 1e-6
              and strap[2] - strap[0] < 1.0]
    assert len(straps) == 2
    return drawn_network(drawn, bars, row.gates, straps, ends, row.finger_width, row.length, temp_c)


@pytest.fixture(scope="module")
def lna_pair():
    return layout.cascode_pair(m1_fingers=60, m1_finger_width=4.0, m2_fingers=30, m2_finger_width=4.0)


# ----------------------------------------------------------------------
# Against a hand calculation
# ----------------------------------------------------------------------

def test_two_finger_gate_follows_the_hand_calculation():
    # M1 of two fingers of 1 um at 27 C, G1 fed at the left strap. Rules: Cnt.a 0.16, Cnt.c and
    # Cnt.d 0.07, Cnt.f 0.11, Gat.c 0.18, M1.c1 0.05, M1.e 0.22, V1.a 0.19, V1.c 0.01 um.
    # Gates at 0.34 and 0.85 um, contacts at their centres 0.405 and 0.915 um; the first
    # diffusion strip is 0.21 um wide about 0.15 um, so the strap lies 0.22 um left of 0.045 um,
    # 0.3 um wide, its centre at -0.325 um. Bars 0.26 um high at y = -0.33 and 1.33 um.
    drawn = layout.cascode_pair(m1_fingers=2, m1_finger_width=1.0, m2_fingers=2, m2_finger_width=1.0)
    metal_pair = 0.11 / (0.26 - 0.024) / 2                   # ohm/um, two bars, DWMET1 -24 nm
    bars = metal_pair * (0.73 * 1.0 ** 2 + 0.51 * 0.5 ** 2)   # strap to finger 1, finger 1 to 2
    strap = 0.11 * 1.66 / (0.3 - 0.024) * 0.5 ** 2           # carries half the current
    channel = 7.0 * 1.0 / (0.13 + 0.010)                     # DWRSIL +10 nm
    end = 15.0 + 7.0 * 0.18 / 0.14 + 7.0 * 0.07 / 0.17       # contact, endcap, enclosure
    finger = end / 2 + channel / 12
    expected = finger / 2 + bars + strap
    assert expected == pytest.approx(9.1692, abs=1e-4)
    assert drawn.parameters["gate_resistance"]["M1"]["one_end"] == pytest.approx(expected, rel=1e-3)


def test_two_finger_gate_at_125_c_follows_the_hand_calculation():
    drawn = layout.cascode_pair(m1_fingers=2, m1_finger_width=1.0, m2_fingers=2, m2_finger_width=1.0)
    metal = 1 + 3400e-6 * 98
    poly = 1 + 3100e-6 * 98 + 0.3e-6 * 98 ** 2
    bars = 0.11 / 0.236 / 2 * (0.73 + 0.51 * 0.25) * metal
    strap = 0.11 * 1.66 / 0.276 * 0.25 * metal
    end = 15.0 + (7.0 * 0.18 / 0.14 + 7.0 * 0.07 / 0.17) * poly    # no coefficient for the contact
    finger = end / 2 + 7.0 / 0.14 / 12 * poly
    assert drawn.gate_resistance(125.0)["M1"]["one_end"] == pytest.approx(finger / 2 + bars + strap, rel=1e-3)


def test_finger_counts_a_twelfth_at_two_ends_and_a_third_at_one():
    technology = tech.load()
    row = layout.guard_ring(fingers=1, finger_width=2.0).gates["M1"]
    poly = technology.conductor("GatPoly")
    channel = poly.resistance(2.0, 0.13)
    both = gate.finger(row, technology)
    one = gate.finger(gate.GateRow(**{**row.__dict__, "ends": 1}), technology)
    end = 2 * both - channel / 6
    assert one == pytest.approx(end + channel / 3)
    assert one - both == pytest.approx(end / 2 + channel / 4)
    with pytest.raises(LayoutError, match="one end or at two"):
        gate.finger(gate.GateRow(**{**row.__dict__, "ends": 3}), technology)


# ----------------------------------------------------------------------
# Against the nodal network of the drawing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("feed", ["one_end", "both_ends"])
@pytest.mark.parametrize("device", ["M1", "M2"])
def test_lna_pair_gate_follows_the_nodal_network(lna_pair, device, feed):
    solved = cascode_network(lna_pair, device, feed)
    reported = lna_pair.parameters["gate_resistance"][device][feed]
    assert reported == pytest.approx(solved, rel=NETWORK_TOLERANCE), (reported, solved)
    assert reported >= solved, "the formula must bound the network from above"


def test_lna_m1_at_125_c_follows_the_nodal_network(lna_pair):
    solved = cascode_network(lna_pair, "M1", "one_end", 125.0)
    assert lna_pair.gate_resistance(125.0)["M1"]["one_end"] == pytest.approx(solved, rel=NETWORK_TOLERANCE)


@pytest.mark.parametrize("device, owner", [("MOUT", "output"), ("MREF", "reference")])
def test_lna_mirror_gate_follows_the_nodal_network(device, owner):
    drawn = layout.bias_mirror(2, 60, 4.0)
    record = drawn.record
    drains = [strip for strip, (net, _) in zip(record.strips, record.diffusions) if net == "REF"]
    lower, upper = record.gate_bars
    fingers = [record.gates[index] for index in record.fingers_of(owner)]
    solved = drawn_network(drawn, [upper, lower], fingers, drains, [(strip[0] + strip[2]) / 2 for strip in drains],
                           4.0, 0.13)
    reported = drawn.parameters["gate_resistance"][device]["reference_drains"]
    assert reported == pytest.approx(solved, rel=MIRROR_TOLERANCE), (reported, solved)
    assert reported >= solved, "the formula must bound the network from above"


def test_network_of_one_finger_is_its_twelfth_and_its_ends():
    # a check of the network itself: one finger between two bars fed at both ends, with the
    # bars and straps made negligible by a wide bar
    drawn = layout.guard_ring(fingers=1, finger_width=4.0)
    row = drawn.record["rows"][0]
    technology = tech.load()
    straps = [(strap[0], strap[1], strap[0] + 1000.0, strap[3]) for strap in row.straps]
    bars = [(box[0], box[1] - 500.0, box[2], box[3]) if index == 0 else (box[0], box[1], box[2], box[3] + 500.0)
            for index, box in enumerate((row.lower_gate_bar, row.upper_gate_bar))]
    solved = drawn_network(drawn, bars, row.gates, straps, [(strap[0] + strap[2]) / 2 for strap in row.straps],
                           4.0, 0.13)
    assert solved == pytest.approx(gate.finger(drawn.gates["M1"], technology), rel=0.01)


def test_gate_resistance_grows_with_temperature_and_falls_with_a_second_feed(lna_pair):
    nominal = lna_pair.parameters["gate_resistance"]["M1"]
    cold, hot = lna_pair.gate_resistance(-40.0)["M1"], lna_pair.gate_resistance(125.0)["M1"]
    assert cold["one_end"] < nominal["one_end"] < hot["one_end"]
    assert nominal["both_ends"] < nominal["one_end"]


# ----------------------------------------------------------------------
# Line of equal loads
# ----------------------------------------------------------------------

def test_line_fed_at_one_end_is_the_sum_of_squared_shares():
    power, supplied = gate.line([1.0, 2.0, 3.0], [0.0], 1.0)
    assert power == pytest.approx(1.0 + (2 / 3) ** 2 + (1 / 3) ** 2)
    assert supplied == pytest.approx([1.0])


def test_line_fed_at_both_ends_splits_by_distance():
    # one load at a quarter of the line draws three quarters from the near end
    power, supplied = gate.line([1.0], [0.0, 4.0], 1.0)
    assert supplied == pytest.approx([0.75, 0.25])
    assert power == pytest.approx(1.0 * 0.75 ** 2 + 3.0 * 0.25 ** 2)
    mirrored = gate.line([3.0], [4.0, 0.0], 1.0)
    assert mirrored[1] == pytest.approx([0.25, 0.75])


def test_line_load_on_a_feed_draws_through_no_bar():
    power, supplied = gate.line([0.0, 2.0], [0.0], 1.0)
    assert power == pytest.approx(2.0 * 0.5 ** 2)
    assert supplied == pytest.approx([1.0])


def test_line_refuses_no_finger_or_no_feed():
    with pytest.raises(LayoutError, match="at least one finger"):
        gate.line([], [0.0], 1.0)
    with pytest.raises(LayoutError, match="at least one finger"):
        gate.line([1.0], [], 1.0)


def test_unknown_feed_and_a_cell_without_transistor_are_refused(lna_pair):
    with pytest.raises(LayoutError, match="no feed 'centre'"):
        gate.resistance(lna_pair.gates["M1"], "centre", tech.load())
    with pytest.raises(LayoutError, match="holds no transistor"):
        layout.mim_array(unit_width=10.0).gate_resistance()


# ----------------------------------------------------------------------
# Reported with the drawn parameters
# ----------------------------------------------------------------------

def test_every_transistor_primitive_reports_its_gate_resistance():
    cells = {"cascode_pair": layout.cascode_pair(), "guard_ring": layout.guard_ring(),
             "bias_mirror": layout.bias_mirror(2, 8, 1.0)}
    for kind, drawn in cells.items():
        figures = drawn.parameters["gate_resistance"]
        assert set(figures) == {device.name for device in drawn.devices}, kind
        assert all(value > 0 for feeds in figures.values() for value in feeds.values()), kind
        assert "gate resistance of" in drawn.netlist(), kind


def test_mirror_output_gate_is_fed_at_the_reference_drains():
    drawn = layout.bias_mirror(2, 60, 4.0)
    record = drawn.record
    row = drawn.gates["MOUT"]
    drains = [centre for net, centre in record.diffusions if net == "REF"]
    assert row.feeds == {"reference_drains": tuple(pytest.approx(x) for x in drains)}
    assert len(row.fingers) == 60 and len(drawn.gates["MREF"].fingers) == 2
    # the output's fingers lie further from the feed, the reference's two fingers beside it
    figures = drawn.parameters["gate_resistance"]
    assert figures["MOUT"]["reference_drains"] < figures["MREF"]["reference_drains"]
    reference = gate.finger(drawn.gates["MREF"], tech.load()) / 2
    assert figures["MREF"]["reference_drains"] > reference
