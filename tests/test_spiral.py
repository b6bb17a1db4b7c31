# ======================================================================
# test_spiral.py  Spiral and transformer generators against the deck's view
# ======================================================================

import klayout.db as db
import pytest

from geometry import deck_reading, region
from russet import layout as library
from russet.analysis import design_point
from russet.layout import build as buildmodule
from russet.layout import inductor as spiral
from russet.layout import winding as windings
from russet.layout.canvas import LayoutError, new_layout
from russet.models import winding as sheet

NM = 1000


def draw(kind="spiral", **parameters):
    layout = new_layout()
    cell, record = getattr(spiral, kind)(layout, **parameters)
    return layout, cell, record


def geometry(width, spacing, turns, inner=None, kind="spiral"):
    least = spiral.least_inner_diameter if kind == "spiral" else spiral.transformer_least_inner_diameter
    inner = least(width, spacing, turns)[0] if inner is None else inner
    return {"width": width, "spacing": spacing, "inner_diameter": inner, "turns": turns}


def polygons(source):
    return [db.Region(polygon) for polygon in source.merged().each()]


def chain(pieces, links, vias, first, last):
    """Order in which a path from piece first to piece last passes the pieces, joined by links through vias."""
    neighbours = {index: [] for index in range(len(pieces))}
    for link in links:
        touched = [index for index, piece in enumerate(pieces) if not (piece & link & vias).is_empty()]
        assert len(touched) == 2, f"a crossing touches {len(touched)} pieces"
        neighbours[touched[0]].append(touched[1])
        neighbours[touched[1]].append(touched[0])
    order, previous = [first], None
    while order[-1] != last:
        ahead = [index for index in neighbours[order[-1]] if index != previous]
        assert len(ahead) == 1, f"the path forks or stops at piece {order[-1]}"
        previous = order[-1]
        order.append(ahead[0])
        assert len(order) <= len(pieces)
    assert all(len(found) <= 2 for found in neighbours.values())
    return order


def piece_at(pieces, box):
    probe = db.Region(db.DBox(*box).to_itype(0.001))
    found = [index for index, piece in enumerate(pieces) if not (piece & probe).is_empty()]
    assert len(found) == 1
    return found[0]


# ----------------------------------------------------------------------
# Measured parameters and the model
# ----------------------------------------------------------------------

CASES = [(1, 11.4, 2.1), (2, 11.4, 2.1), (3, 12.0, 2.1), (4, 6.0, 2.5), (5, 4.0, 2.0), (1, 29.995, 2.15)]


@pytest.mark.parametrize("turns, width, spacing", CASES)
def test_deck_reads_the_drawn_winding(technology, turns, width, spacing):
    least, _ = spiral.least_inner_diameter(width, spacing, turns)
    for inner in (least, least + 20.0):
        layout, cell, record = draw(**geometry(width, spacing, turns, inner))
        reading, ports, cores = deck_reading(cell, technology)
        assert (ports, cores) == (2, 1)
        assert reading == pytest.approx(record.measured, abs=1e-9)
        assert record.measured == spiral.measured(record.winding)
        assert spiral.drawn(**record.measured) == record.winding


@pytest.mark.parametrize("turns, width, spacing", [(1, 11.4, 2.1), (2, 26.7, 2.1), (3, 8.0, 2.1)])
def test_deck_reads_the_primary_of_a_transformer(technology, turns, width, spacing):
    layout, cell, record = draw("transformer", **geometry(width, spacing, turns, kind="transformer"))
    reading, ports, cores = deck_reading(cell, technology)
    assert (ports, cores) == (3, 1)
    assert reading == pytest.approx(record.measured, abs=1e-9)
    assert record.measured == spiral.measured(record.primary)


@pytest.mark.parametrize("turns, width, spacing", CASES)
def test_netlisted_parameters_give_the_drawn_inductance(turns, width, spacing):
    inner = spiral.least_inner_diameter(width, spacing, turns)[0]
    item = windings.spiral("TopMetal2", width, spacing, inner, turns)
    rebuilt = spiral.drawn(**spiral.measured(item))
    assert sheet.inductance(rebuilt) == pytest.approx(sheet.inductance(item), rel=1e-12)
    assert rebuilt == item


# ----------------------------------------------------------------------
# Turns and crossings
# ----------------------------------------------------------------------

def spiral_path(cell, technology, record):
    """Pieces of TopMetal2 in the order that the path from LA to LB passes them."""
    pieces = polygons(region(cell, technology, "TopMetal2") & region(cell, technology, "IND"))
    assert len(pieces) == record.winding.turns, "turns touch or are split"
    order = chain(pieces, polygons(region(cell, technology, "TopMetal1")), region(cell, technology, "TopVia2"),
                  piece_at(pieces, record.terminals["LA"]), piece_at(pieces, record.terminals["LB"]))
    assert sorted(order) == list(range(len(pieces))), "the path leaves out a turn"
    return order


def transformer_paths(cell, technology, record):
    """The primary's path from LC and the secondary's from LA, both to the joint at LB."""
    upper_vias, lower_vias = region(cell, technology, "TopVia2"), region(cell, technology, "TopVia1")
    metal1, metal2 = region(cell, technology, "TopMetal1").merged(), region(cell, technology, "TopMetal2")
    bridges = metal1.interacting(upper_vias).not_interacting(lower_vias)
    secondary = metal1 - bridges

    # primary through its bridges, to the piece joined to the secondary
    pieces = polygons(metal2 & region(cell, technology, "IND"))
    assert len(pieces) == record.primary.turns, "turns touch or are split"
    joined = [index for index, piece in enumerate(pieces) if not (piece & secondary & upper_vias).is_empty()]
    assert len(joined) == 1, f"{len(joined)} primary pieces are joined to the secondary"
    primary = chain(pieces, polygons(bridges), upper_vias, piece_at(pieces, record.terminals["LC"]), joined[0])
    assert sorted(primary) == list(range(len(pieces)))

    # secondary through Metal5, joined to the primary at LB alone
    lower_pieces = polygons(secondary)
    last = piece_at(lower_pieces, record.terminals["LB"])
    lower = chain(lower_pieces, polygons(region(cell, technology, "Metal5")), lower_vias,
                  piece_at(lower_pieces, record.terminals["LA"]), last)
    assert sorted(lower) == list(range(len(lower_pieces)))
    assert [index for index, piece in enumerate(lower_pieces)
            if not (piece & upper_vias & metal2).is_empty()] == [last]
    return primary, lower


def erase(cell, technology, name, where):
    layer, datatype = technology.layer(name)
    shapes = cell.shapes(cell.layout().find_layer(layer, datatype))
    doomed = [shape for shape in shapes.each() if not (db.Region(shape.polygon) & where).is_empty()]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)


def add(cell, technology, name, box):
    layer, datatype = technology.layer(name)
    cell.shapes(cell.layout().find_layer(layer, datatype)).insert(db.DBox(*box))


@pytest.mark.parametrize("turns, width, spacing", CASES)
def test_path_from_la_to_lb_passes_every_turn_once(technology, turns, width, spacing):
    layout, cell, record = draw(**geometry(width, spacing, turns))
    assert len(polygons(region(cell, technology, "TopMetal1"))) == turns - 1
    spiral_path(cell, technology, record)


@pytest.mark.parametrize("turns, width, spacing", [(1, 11.4, 2.1), (2, 26.7, 2.1), (3, 8.0, 2.1)])
def test_both_windings_of_a_transformer_are_one_path_each(technology, turns, width, spacing):
    layout, cell, record = draw("transformer", **geometry(width, spacing, turns, kind="transformer"))
    transformer_paths(cell, technology, record)


def right_flat(item, ring):
    """A box across the gap outside ring (counted from 0 inside) on the right flat, in um."""
    x = item.inner_um / 2 + ring * (item.width_um + item.spacing_um) + item.width_um
    return (x - 0.5, -1.0, x + item.spacing_um + 0.5, 1.0)


def left_half(source):
    box = source.bbox()
    return db.Region(db.Box(box.left, box.bottom, box.center().x, box.top))


def test_trace_finds_an_open_crossing_and_a_shorted_turn(technology):
    layout, cell, record = draw(winding="la")
    bridge = polygons(region(cell, technology, "TopMetal1"))[0]
    erase(cell, technology, "TopVia2", region(cell, technology, "TopVia2") & left_half(bridge))
    with pytest.raises(AssertionError, match="touches 1 pieces"):
        spiral_path(cell, technology, record)

    layout, cell, record = draw(winding="la")
    add(cell, technology, "TopMetal2", right_flat(record.winding, 0))
    with pytest.raises(AssertionError, match="turns touch"):
        spiral_path(cell, technology, record)


@pytest.mark.parametrize("fault, match", [
    ("no_joint", "0 primary pieces are joined"),
    ("open_secondary", "touches 1 pieces"),
    ("bridge_on_secondary", "2 primary pieces are joined"),
])
def test_trace_finds_a_broken_transformer(technology, fault, match):
    layout, cell, record = draw("transformer", primary="lp")
    upper_vias, lower_vias = region(cell, technology, "TopVia2"), region(cell, technology, "TopVia1")
    bridges = region(cell, technology, "TopMetal1").merged().interacting(upper_vias).not_interacting(lower_vias)
    if fault == "no_joint":
        erase(cell, technology, "TopVia2", upper_vias - upper_vias.interacting(bridges))
    elif fault == "open_secondary":
        link = polygons(region(cell, technology, "Metal5"))[0]
        erase(cell, technology, "TopVia1", lower_vias & left_half(link))
    else:
        # the bridge's pad run into the end of the secondary's turn beside it
        pad = polygons(bridges)[0].bbox().to_dtype(0.001)
        add(cell, technology, "TopMetal1", (pad.left - 5.0, pad.bottom, pad.left + 1.0, pad.bottom + 1.0))
    with pytest.raises(AssertionError, match=match):
        transformer_paths(cell, technology, record)


def test_secondary_is_the_stacked_winding_of_the_primary(technology):
    layout, cell, record = draw("transformer", primary="lp")
    assert record.secondary == windings.stacked_secondary(record.primary)
    assert record.primary == design_point.spirals(design_point.read_design())["lp"]

    # least width and space, inner diameter from the extent, and rings along the diagonal
    metal1 = region(cell, technology, "TopMetal1").merged()
    upper_vias, lower_vias = region(cell, technology, "TopVia2"), region(cell, technology, "TopVia1")
    lower = (metal1 - metal1.interacting(upper_vias).not_interacting(lower_vias)) & region(cell, technology, "IND")
    item = record.secondary
    longest = 10 ** 7
    widths = [pair.distance() for pair in lower.width_check(longest, False, db.Metrics.Projection, None, 10).each()]
    spaces = [pair.distance() for pair in lower.space_check(longest, False, db.Metrics.Projection).each()]
    assert min(widths) / NM == pytest.approx(item.width_um)
    assert min(spaces) / NM == pytest.approx(item.spacing_um)
    extent = lower.bbox().width() / NM
    assert extent == pytest.approx(item.outer_um)
    assert extent - 2 * item.turns * item.width_um - 2 * (item.turns - 1) * item.spacing_um == \
        pytest.approx(record.primary.inner_um)
    reach = round(item.outer_um * NM)
    diagonal = db.Region(db.Polygon([db.Point(0, 0), db.Point(reach, reach - 10), db.Point(reach, reach)]))
    assert (lower & diagonal).merged().count() == item.turns


def test_transformer_pins_lie_in_the_order_of_the_kit_symbol(technology):
    layout, cell, record = draw("transformer", primary="lp")
    terminals = record.terminals
    assert terminals["LA"][0] < terminals["LC"][0] < terminals["LB"][0]
    pins = list(region(cell, technology, "IND.pin").merged().each())
    assert len(pins) == 3
    layer, datatype = technology.layer("IND.text")
    texts = {shape.dtext.string: shape.dtext.x for shape in
             cell.shapes(layout.find_layer(layer, datatype)).each() if shape.is_text()}
    assert sorted(texts, key=texts.get) == ["LA", "LC", "LB"]

    # LA and LB on TopMetal1 alone, LC on TopMetal2 alone
    for name, metal, other in (("LA", "TopMetal1", "TopMetal2"), ("LC", "TopMetal2", "TopMetal1"),
                               ("LB", "TopMetal1", "TopMetal2")):
        pin = db.Region(db.DBox(*terminals[name]).to_itype(0.001))
        assert not (pin & region(cell, technology, metal)).is_empty()
        assert (pin & region(cell, technology, other)).is_empty()


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, match", [
    ({"width": 1.995}, "TM2.a"),
    ({"spacing": 1.995}, "TM2.b"),
    ({"width": 30.0}, "Slt.c.TM2"),      # 30.0017 um across the 45 degree parts
    ({"turns": 0}, "at least 1"),
    ({"inner_diameter": 300.01}, "largest"),
])
def test_sizes_just_past_a_rule_are_refused(changes, match):
    parameters = geometry(12.0, 2.1, 2, 250.0)
    parameters.update(changes)
    with pytest.raises(LayoutError, match=match):
        draw(**parameters)


@pytest.mark.parametrize("width, spacing, turns, inner", [(2.0, 2.1, 2, 250.0), (12.0, 2.0, 2, 250.0),
                                                          (29.995, 2.1, 1, 270.0), (12.0, 2.1, 2, 300.0)])
def test_sizes_at_a_rule_are_drawn(width, spacing, turns, inner):
    draw(**geometry(width, spacing, turns, inner))


def test_marker_just_past_gfil_i_is_refused():
    # 295.78 + 4 x 20.005 + 2 x 2.1 = 380 um across, 400 um with the leads
    layout, cell, record = draw(**geometry(20.005, 2.1, 2, 295.78))
    assert 2 * record.marker == pytest.approx(400.0)
    with pytest.raises(LayoutError, match="GFil.i"):
        draw(**geometry(20.005, 2.1, 2, 295.79))
    with pytest.raises(LayoutError, match="GFil.i"):
        draw("transformer", **geometry(20.005, 2.1, 2, 295.79))


@pytest.mark.parametrize("turns, width, spacing", CASES)
def test_inner_diameter_just_below_the_least_is_refused(turns, width, spacing):
    least, _ = spiral.least_inner_diameter(width, spacing, turns)
    draw(**geometry(width, spacing, turns, least))
    with pytest.raises(LayoutError, match="below the least"):
        draw(**geometry(width, spacing, turns, round(least - 0.01, 2)))


@pytest.mark.parametrize("turns, width, reason", [
    (1, 11.4, "crossings and leads"),    # the secondary's hot end beside the primary's
    (3, 12.0, "inductor_minD"),
])
def test_transformer_least_takes_the_larger_of_kit_and_leads(turns, width, reason):
    least, found = spiral.transformer_least_inner_diameter(width, 2.1, turns)
    assert reason in found
    spiral_least, _ = spiral.least_inner_diameter(width, 2.1, turns)
    assert least >= spiral_least
    draw("transformer", **geometry(width, 2.1, turns, least))
    with pytest.raises(LayoutError, match="below the least"):
        draw("transformer", **geometry(width, 2.1, turns, round(least - 0.01, 2)))


def test_secondary_just_below_tm1_a_is_refused():
    with pytest.raises(LayoutError, match="TM1.a"):
        draw("transformer", **geometry(5.35, 2.1, 1, 200.0))
    draw("transformer", **geometry(5.4, 2.1, 1, 200.0))


@pytest.mark.parametrize("upper, width, pad", [
    ("TopMetal2", 2.0, 1.9),      # one TopVia2 with its enclosure
    ("TopMetal2", 12.0, 6.0),     # half the width
    ("TopMetal1", 1.2, 1.26),     # one TopVia1 with its enclosure
    ("TopMetal1", 1.3, 1.3),      # the whole width, just past one via
    ("TopMetal1", 12.3, 12.3),
])
def test_crossing_pad_is_the_larger_of_its_share_of_the_width_and_one_via(technology, upper, width, pad):
    assert spiral.Stack.of(technology, upper).pad(round(width * NM)) == round(pad * NM)


# ----------------------------------------------------------------------
# Garbled and missing parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, match", [
    ({"width": None}, "width is missing"),
    ({"turns": None}, "turns is missing"),
    ({"width": "12"}, "not a number"),
    ({"spacing": float("nan")}, "not a number"),
    ({"inner_diameter": True}, "not a number"),
    ({"turns": 2.5}, "not a whole number"),
    ({"width": 12.002}, "5 nm grid"),
    ({"inner_diameter": 250.005}, "10 nm grid"),
])
def test_garbled_parameters_are_refused(changes, match):
    parameters = geometry(12.0, 2.1, 2, 250.0)
    parameters.update(changes)
    with pytest.raises(LayoutError, match=match):
        draw(**parameters)


@pytest.mark.parametrize("kind, parameters, match", [
    ("spiral", {"winding": "lx"}, "not in the design point"),
    ("spiral", {"winding": 3}, "not a winding name"),
    ("spiral", {"winding": "ls", "width": 12.0}, "can't be given together"),
    ("transformer", {"primary": "lq"}, "not in the design point"),
])
def test_bad_winding_names_are_refused(kind, parameters, match):
    with pytest.raises(LayoutError, match=match):
        draw(kind, **parameters)


def test_unknown_or_missing_cell_parameter_fails_the_build(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text("[spiral_ls]\nprimitive = \"spiral\"\nturn_count = 2\n")
    assert buildmodule.main(["spiral_ls", "--parameters", str(design), "--output", str(tmp_path)]) == 1
    design.write_text("[spiral_ls]\nprimitive = \"spiral\"\nspacing = 2.1\n")
    assert buildmodule.main(["spiral_ls", "--parameters", str(design), "--output", str(tmp_path)]) == 1
    assert "width is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Test cells and schematics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", list(spiral.TEST_CELLS))
def test_test_cell_draws_the_design_point(root, name):
    primitive, parameters = buildmodule.read_cell(root / "designs/primitives.toml", name)
    drawn = library.draw(primitive, name=name, **parameters)
    cell, record = drawn.cell, drawn.record
    kind, key, values = spiral.cell_parameters(name)
    drawn = record.winding if kind == "spiral" else record.primary
    assert drawn == design_point.spirals(design_point.read_design())[key]
    assert record.measured == values


@pytest.mark.parametrize("name", list(spiral.TEST_CELLS))
def test_schematic_carries_the_generator_parameters(root, name):
    path = root / "xschem" / f"{name}.sch"
    text = path.read_text()
    kind, key, values = spiral.cell_parameters(name)
    found = spiral.schematic_parameters(text)
    assert found.pop("device") == ("inductor2" if kind == "spiral" else "inductor3")
    assert found == values, f"{path.name} is out of date: run {spiral.COMMAND}"
    assert text == spiral.schematic(name), f"{path.name} is out of date: run {spiral.COMMAND}"
    assert spiral.COMMAND in text


def test_instance_format_writes_no_multiplier(root):
    for name in spiral.TEST_CELLS:
        lines = [line for line in (root / "xschem" / f"{name}.sch").read_text().splitlines()
                 if line.startswith("format=")]
        assert len(lines) == 1 and "m=" not in lines[0]


def test_generator_writes_the_committed_schematics(root, tmp_path):
    assert spiral.main(["--schematics", str(tmp_path)]) == 0
    for name in spiral.TEST_CELLS:
        assert (tmp_path / f"{name}.sch").read_text() == (root / "xschem" / f"{name}.sch").read_text()
