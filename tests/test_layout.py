# ======================================================================
# test_layout.py  Primitive generators against their parameters
# ======================================================================

import re

import klayout.db as db
import pytest

from geometry import build, cell_parameters, region
from russet import layout as library
from russet.layout import build as buildmodule
from russet.layout import mos
from russet.layout.canvas import Canvas, LayoutError, new_layout
from russet.layout.ring import draw_guard_ring, least_clearance, least_strip_clearance, least_width



def gates(cell, technology):
    """Channel boxes in um, from GatPoly over Activ."""
    channels = region(cell, technology, "GatPoly") & region(cell, technology, "Activ")
    dbu = cell.layout().dbu
    return sorted([tuple(value * dbu for value in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
                   for p in channels.merged().each()], key=lambda box: (box[1], box[0]))


def split_rows(boxes):
    bottom = min(box[1] for box in boxes)
    lower = [box for box in boxes if box[1] == pytest.approx(bottom)]
    upper = [box for box in boxes if box[1] > bottom + 0.5]
    assert len(lower) + len(upper) == len(boxes)
    return lower, upper


# cascode pair

@pytest.mark.parametrize("m1, m2", [((50, 4.0), (40, 4.0)), ((40, 4.0), (50, 4.0)),
                                    ((20, 3.0), (12, 5.0)), ((12, 5.0), (20, 3.0))])
def test_cascode_rows_match_their_parameters(technology, m1, m2):
    layout, cell = build("cascode_pair", {"m1_fingers": m1[0], "m1_finger_width": m1[1],
                                                "m2_fingers": m2[0], "m2_finger_width": m2[1],
                                                "length": 0.13})
    lower, upper = split_rows(gates(cell, technology))
    for row, (fingers, width) in ((lower, m1), (upper, m2)):
        assert len(row) == fingers
        for box in row:
            assert box[2] - box[0] == pytest.approx(0.13)
            assert box[3] - box[1] == pytest.approx(width)


def test_every_diffusion_of_the_cascode_is_contacted(technology):
    layout, cell = build("cascode_pair", {"m1_fingers": 6, "m2_fingers": 4})
    diffusion = region(cell, technology, "Activ") - region(cell, technology, "GatPoly")
    diffusion -= region(cell, technology, "pSD")
    contacts = region(cell, technology, "Cont")
    pieces = list(diffusion.merged().each())
    assert len(pieces) == (6 + 1) + (4 + 1)
    for piece in pieces:
        assert not (contacts & db.Region(piece)).is_empty()


def test_node_x_is_one_metal2_piece_over_both_rows(technology):
    layout, cell = build("cascode_pair", {"m1_fingers": 6, "m2_fingers": 4})
    lower, upper = split_rows(gates(cell, technology))
    metal2 = region(cell, technology, "Metal2").merged()
    dbu = layout.dbu
    spanning = [p for p in metal2.each()
                if p.bbox().bottom * dbu < lower[0][3] and p.bbox().top * dbu > upper[0][1]]
    assert len(spanning) == 1


# guard ring

def test_guard_ring_is_closed_around_its_device(technology):
    layout, cell = build("guard_ring", {"strip": False})
    ring = region(cell, technology, "pSD").merged()
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    assert (region(cell, technology, "GatPoly") - hole).is_empty()


def test_guard_ring_strip_joins_the_ring(technology):
    layout, cell = build("guard_ring", {"strip": True})
    assert region(cell, technology, "pSD").merged().count() == 1
    assert next(region(cell, technology, "pSD").merged().each()).holes() == 2


def test_least_strip_clearance_follows_psd_b(technology):
    layout = new_layout()
    canvas = Canvas(layout.create_cell("probe"), technology)
    least = least_strip_clearance(canvas)
    assert least == pytest.approx(technology.rule("pSD.b") + 2 * technology.rule("pSD.c1"))
    assert least > least_clearance(canvas)


class Rules:
    """A canvas stand-in with the kit's rules, some of them changed."""

    def __init__(self, technology, **changes):
        self.values = {name.replace("_", "."): value for name, value in changes.items()}
        self.technology = technology

    def rule(self, name):
        return self.values.get(name, self.technology.rule(name))


@pytest.mark.parametrize("changes, expected", [
    ({}, 0.37),                            # pSD.b with pSD.c1 each side
    ({"pSD_b": 0.1}, 0.33),                # the ring's own least, pSD.j with pSD.c1
    ({"pSD_b": 0.5, "pSD_c1": 0.05}, 0.6),
])
def test_least_strip_clearance_takes_the_larger_rule(technology, changes, expected):
    assert least_strip_clearance(Rules(technology, **changes)) == pytest.approx(expected)


def test_strip_just_below_its_least_clearance_is_refused(technology):
    layout = new_layout()
    canvas = Canvas(layout.create_cell("probe"), technology)
    least = least_strip_clearance(canvas)
    drawn = library.guard_ring(clearance=least, ring_width=least_width(canvas), strip=True)
    ring = drawn.record["ring"]
    (strip,) = ring.strips
    assert ring.inner[3] - strip[3] == pytest.approx(least)
    assert strip[1] - drawn.record["rows"][0].extent[3] == pytest.approx(least)
    for clearance in (round(least - 0.005, 3), least_clearance(canvas)):
        with pytest.raises(LayoutError, match=r"pSD\.b"):
            library.guard_ring(clearance=clearance, strip=True)


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_strip_near_either_edge_of_any_ring_is_refused(technology, side):
    # the ring function itself holds the notch, whichever cell places the strip
    layout = new_layout()
    canvas = Canvas(layout.create_cell("probe"), technology)
    notch = least_strip_clearance(canvas)
    width = least_width(canvas)
    box, clearance = (0.0, 0.0, 10.0, 10.0), 1.0
    edge = -clearance if side == "bottom" else 10.0 + clearance
    sense = 1 if side == "bottom" else -1

    def centre(gap):
        return round(edge + sense * (gap + width / 2), 3)

    ring = draw_guard_ring(canvas, box, clearance, width, (centre(notch),))
    assert len(ring.strips) == 1
    with pytest.raises(LayoutError, match=r"pSD\.b"):
        draw_guard_ring(Canvas(layout.create_cell("short"), technology), box, clearance, width,
                        (centre(round(notch - 0.005, 3)),))


def test_ring_without_strip_keeps_its_own_least_clearance(technology):
    layout = new_layout()
    canvas = Canvas(layout.create_cell("probe"), technology)
    library.guard_ring(clearance=least_clearance(canvas), strip=False)
    with pytest.raises(LayoutError, match="clearance"):
        library.guard_ring(clearance=round(least_clearance(canvas) - 0.005, 3), strip=False)


# limits of the generators

def test_length_just_below_the_rule_is_refused():
    with pytest.raises(LayoutError, match="Gat.a1"):
        build("cascode_pair", {"length": 0.125})


def test_finger_width_just_below_the_least_is_refused(technology):
    layout = new_layout()
    canvas = Canvas(layout.create_cell("probe"), technology)
    least = mos.least_bussed_width(canvas)
    build("guard_ring", {"finger_width": least})
    with pytest.raises(LayoutError, match="finger width"):
        build("guard_ring", {"finger_width": round(least - 0.005, 3)})


def test_zero_fingers_are_refused():
    with pytest.raises(LayoutError, match="m2_fingers=0 must be at least 1"):
        build("cascode_pair", {"m2_fingers": 0})


def test_ring_clearance_and_width_just_below_the_least_are_refused(technology):
    layout = new_layout()
    canvas = Canvas(layout.create_cell("probe"), technology)
    box = (0.0, 0.0, 2.0, 2.0)
    draw_guard_ring(canvas, box, clearance=least_clearance(canvas), width=least_width(canvas))
    with pytest.raises(LayoutError, match="clearance"):
        draw_guard_ring(canvas, box, clearance=round(least_clearance(canvas) - 0.005, 3))
    with pytest.raises(LayoutError, match="ring width"):
        draw_guard_ring(canvas, box, width=round(least_width(canvas) - 0.005, 3))


def test_off_grid_size_is_refused():
    with pytest.raises(LayoutError, match="m1_finger_width=4.002 um is off the 5 nm grid"):
        build("cascode_pair", {"m1_finger_width": 4.002})


# design file

def test_missing_design_file_fails(tmp_path, capsys):
    assert buildmodule.main(["cascode_pair", "--parameters", str(tmp_path / "none.toml"), "--output", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_design_file_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text("[cascode_pair]\nprimitive = \"cascode_pair\"\nm1_fingers = = 4\n")
    assert buildmodule.main(["cascode_pair", "--parameters", str(design), "--output", str(tmp_path)]) == 1
    assert "design.toml" in capsys.readouterr().err


def test_unknown_design_parameter_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text("[cascode_pair]\nprimitive = \"cascode_pair\"\nfinger_count = 4\n")
    assert buildmodule.main(["cascode_pair", "--parameters", str(design), "--output", str(tmp_path)]) == 1


# schematic against the design file

def netlist_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if re.match(r"^X", line):
            words = line.split()
            values = dict(word.split("=", 1) for word in words if "=" in word)
            devices[words[0]] = (words[1:5], words[5], values)
    return devices


def micro(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def test_schematics_carry_the_drawn_sizes(root):
    design = cell_parameters(root / "designs/primitives.toml", "cascode_pair")
    devices = netlist_devices(root / "build/xschem/cascode_pair.spice")
    assert set(devices) == {"XM1", "XM2"}
    for name, prefix in (("XM1", "m1"), ("XM2", "m2")):
        nodes, model, values = devices[name]
        assert model == mos.MODEL
        assert int(values["ng"]) == design[f"{prefix}_fingers"]
        assert micro(values["w"]) == pytest.approx(design[f"{prefix}_fingers"] * design[f"{prefix}_finger_width"])
        assert micro(values["l"]) == pytest.approx(design["length"])
    assert devices["XM1"][0][0] == devices["XM2"][0][2] == "X"

    design = cell_parameters(root / "designs/primitives.toml", "guard_ring")
    nodes, model, values = netlist_devices(root / "build/xschem/guard_ring.spice")["XM1"]
    assert int(values["ng"]) == design["fingers"]
    assert micro(values["w"]) == pytest.approx(design["fingers"] * design["finger_width"])
