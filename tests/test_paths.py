# ======================================================================
# test_paths.py  Current paths against the drawn windings
# ======================================================================

import math

import klayout.db as db
import pytest

from geometry import region
from russet.analysis import design_point
from russet.layout import inductor as spiral
from russet.layout import paths
from russet.layout.canvas import LayoutError, new_layout

NM = 1000

# (w, s, d, turns) in um, one to five turns
SPIRALS = [(2.0, 2.1, 15.48, 1), (10.0, 2.1, 150.0, 2), (12.0, 2.1, 177.26, 3),
           (6.0, 2.1, 97.82, 4), (8.0, 3.0, 200.0, 5)]
TRANSFORMERS = [(15.0, 2.1, 110.0, 1), (14.9, 2.1, 229.78, 2), (10.0, 2.5, 180.0, 3)]

# a centre-line point is probed with a box this wide (nm)
PROBE_NM = 2


def _draw(kind, geometry):
    width, spacing, inner, turns = geometry
    # the cell lives only as long as its layout, so the layout rides along on the record
    layout = new_layout()
    cell, record = getattr(spiral, kind)(layout, width=width, spacing=spacing, inner_diameter=inner, turns=turns)
    record.layout = layout
    return cell, record


def _traced(kind, geometry, technology):
    cell, record = _draw(kind, geometry)
    if kind == "spiral":
        return cell, record, {"winding": paths.spiral_path(cell, record, technology)}
    return cell, record, paths.transformer_paths(cell, record, technology)


def _samples(leg, step=0.5):
    for first, second in zip(leg.points, leg.points[1:]):
        count = max(2, int(math.dist(first, second) / step))
        for index in range(count + 1):
            yield (first[0] + (second[0] - first[0]) * index / count,
                   first[1] + (second[1] - first[1]) * index / count)


def _probe(point):
    x, y = round(point[0] * NM), round(point[1] * NM)
    return db.Region(db.Box(x - PROBE_NM, y - PROBE_NM, x + PROBE_NM, y + PROBE_NM))


def _cases():
    return [("spiral", item) for item in SPIRALS] + [("transformer", item) for item in TRANSFORMERS]


# ----------------------------------------------------------------------
# Path on the drawn metal
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, geometry", _cases())
def test_every_leg_lies_on_drawn_metal(technology, kind, geometry):
    cell, _, found = _traced(kind, geometry, technology)
    for path in found.values():
        for leg in path.legs:
            metal = region(cell, technology, leg.layer).merged()
            off = [point for point in _samples(leg) if (_probe(point) & metal).is_empty()]
            assert not off, f"{path.name}: {len(off)} points of a {leg.layer} leg lie off the metal, first {off[0]}"


@pytest.mark.parametrize("kind, geometry", _cases())
def test_every_drawn_piece_carries_the_path(technology, kind, geometry):
    cell, _, found = _traced(kind, geometry, technology)
    marker = region(cell, technology, "IND").merged()
    layers = {leg.layer for path in found.values() for leg in path.legs}
    for layer in layers:
        pieces = (region(cell, technology, layer) & marker).merged()
        for piece in pieces.each():
            piece_region = db.Region(piece)
            touched = any(not (_probe(point) & piece_region).is_empty()
                          for path in found.values() for leg in path.legs if leg.layer == layer
                          for point in _samples(leg, 2.0))
            assert touched, f"a {layer} piece at {piece.bbox()} carries no leg"


@pytest.mark.parametrize("kind, geometry", _cases())
def test_every_cut_belongs_to_one_via_array(technology, kind, geometry):
    cell, _, found = _traced(kind, geometry, technology)
    arrays = {}
    for path in found.values():
        for array in path.vias:
            arrays[(array.via, array.box)] = array.cuts
    for via in ("TopVia2", "TopVia1"):
        drawn = region(cell, technology, via).merged().count()
        assert sum(cuts for (name, _), cuts in arrays.items() if name == via) == drawn


@pytest.mark.parametrize("kind, geometry", _cases())
def test_paths_run_from_pin_to_pin(technology, kind, geometry):
    _, record, found = _traced(kind, geometry, technology)
    ends = {"winding": ("LA", "LB"), "primary": ("LC", "LB"), "secondary": ("LA", "LB")}
    for name, path in found.items():
        for pin, point in zip(ends[name], (path.legs[0].points[0], path.legs[-1].points[-1])):
            x1, y1, x2, y2 = record.terminals[pin]
            assert x1 < point[0] < x2 and y1 <= point[1] <= y2, f"{name} does not end on {pin}"


@pytest.mark.parametrize("kind, geometry", _cases())
def test_paths_turn_clockwise_once_a_turn(technology, kind, geometry):
    _, record, found = _traced(kind, geometry, technology)
    turns = {"winding": geometry[3], "primary": geometry[3], "secondary": 2 * geometry[3]}
    for name, path in found.items():
        points = [point for leg in path.legs for point in leg.points]
        angle = 0.0
        for first, second in zip(points, points[1:]):
            step = math.atan2(second[1], second[0]) - math.atan2(first[1], first[0])
            angle += (step + math.pi) % (2 * math.pi) - math.pi
        assert angle / (2 * math.pi) == pytest.approx(-turns[name], abs=0.25), name


@pytest.mark.parametrize("geometry", TRANSFORMERS)
def test_metal4_is_tied_under_every_metal5_piece(technology, geometry):
    cell, _, found = _traced("transformer", geometry, technology)
    metal5, metal4 = region(cell, technology, "Metal5").merged(), region(cell, technology, "Metal4").merged()
    assert not metal5.is_empty()
    assert (metal5 ^ metal4).is_empty()
    ties = region(cell, technology, "Via4").merged()
    assert ties.count() > 0
    enclosure = round(max(technology.rule("V4.c1"), technology.rule("M5.c1")) * NM)
    assert (ties - metal5.sized(-enclosure)).is_empty()
    # every piece of Metal5 is tied along its length, not only at its ends
    for piece in metal5.each():
        inside = ties & db.Region(piece)
        assert inside.bbox().width() > piece.bbox().width() - 2 * NM or \
            inside.bbox().height() > piece.bbox().height() - 2 * NM, f"Metal5 at {piece.bbox()} is tied at its ends only"
    legs = [leg for leg in found["secondary"].legs if leg.layer == "Metal5"]
    assert legs and all(leg.under == "Metal4" for leg in legs)
    assert all(leg.under is None for path in found.values() for leg in path.legs if leg.layer != "Metal5")


def test_lna_windings_are_traced(technology):
    design = design_point.read_design()
    for name, item in design_point.spirals(design, technology).items():
        if name == "lsec":
            continue
        kind = "transformer" if name == "lp" else "spiral"
        found, _ = paths.paths(kind, item.width_um, item.spacing_um, item.inner_um, item.turns, technology)
        assert all(path.legs for path in found.values())


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_unknown_kind_is_refused(technology):
    with pytest.raises(LayoutError, match="not known"):
        paths.paths("balun", 10.0, 2.1, 150.0, 2, technology)


def test_record_without_its_plan_is_refused(technology):
    cell, record = _draw("spiral", SPIRALS[1])
    record.plan = None
    with pytest.raises((LayoutError, AttributeError)):
        paths.spiral_path(cell, record, technology)


def test_missing_via_array_is_refused(technology):
    cell, record = _draw("spiral", SPIRALS[1])
    cell.shapes(cell.layout().layer(*technology.layer("TopVia2"))).clear()
    with pytest.raises(LayoutError, match="holds no TopVia2 cut"):
        paths.spiral_path(cell, record, technology)
