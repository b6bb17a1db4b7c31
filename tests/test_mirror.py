# ======================================================================
# test_mirror.py  Bias mirror generator against its parameters
# ======================================================================

import klayout.db as db
import pytest

from geometry import cell_parameters, region
from russet import layout as library
from russet.layout import build as buildmodule
from russet.layout import mos
from russet.layout.canvas import Canvas, LayoutError, new_layout
from russet.layout.mirror import DUMMY, OUTPUT, REFERENCE, bias_mirror, greatest_finger_width
from russet.layout.ring import least_clearance

GRID_UM = 0.005


def sizes(**changes):
    values = {"reference_fingers": 2, "output_fingers": 60, "finger_width": 4.0, "length": 0.13,
              "dummies": 2, "clearance": 1.0, "ring_width": 0.5}
    values.update(changes)
    return values


def draw(**changes):
    layout = new_layout()
    cell, record = bias_mirror(layout, **sizes(**changes))
    return layout, cell, record


def probe_canvas(technology):
    layout = new_layout()
    return layout, Canvas(layout.create_cell("probe"), technology)


def centre(box):
    return db.DPoint((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def region_texts(cell, technology, name):
    layer, datatype = technology.layer(name)
    shapes = cell.shapes(cell.layout().find_layer(layer, datatype))
    return [shape.dtext for shape in shapes.each() if shape.is_text()]


class Nets:
    """Connectivity of the drawn conductors, probed at points."""

    def __init__(self, cell, technology):
        layout = cell.layout()
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {}
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
            layer, datatype = technology.layer(name)
            layers[name] = self.extractor.make_layer(layout.layer(layer, datatype), name)
        layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
        self.extractor.register(layers["diffusion"], "diffusion")
        for name in ("diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
            self.extractor.connect(layers[name])
        for lower, upper in (("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
                             ("Metal1", "Via1"), ("Via1", "Metal2")):
            self.extractor.connect(layers[lower], layers[upper])
        self.extractor.extract_netlist()
        self.layers = layers

    def at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        assert net is not None, f"nothing on {layer} at {point}"
        return net.cluster_id


# ----------------------------------------------------------------------
# Fingers and their order
# ----------------------------------------------------------------------

def test_test_cell_fingers_and_assignment(root, technology):
    design = cell_parameters(root / "designs/primitives.toml", "bias_mirror")
    drawn = library.draw("bias_mirror", **design)
    cell, record = drawn.cell, drawn.record
    dummies, reference = design["dummies"], design["reference_fingers"]
    total = 2 * dummies + reference + design["output_fingers"]

    channels = (region(cell, technology, "GatPoly") & region(cell, technology, "Activ")).merged()
    assert channels.count() == total == len(record.owners)
    assert record.owners[:dummies] == record.owners[-dummies:] == [DUMMY] * dummies
    middle = (total - reference) // 2
    assert record.owners[middle:middle + reference] == [REFERENCE] * reference
    assert record.owners.count(OUTPUT) == design["output_fingers"]
    for box in record.gates:
        assert box[2] - box[0] == pytest.approx(design["length"])


@pytest.mark.parametrize("reference, output, length", [
    (2, 60, 0.13),   # 30 a side
    (2, 6, 0.13),    # 3 a side, odd split
    (1, 2, 0.13),    # odd reference, 1 a side
    (1, 4, 0.13),    # odd reference, 2 a side
    (3, 6, 0.13),    # odd reference, 3 a side
    (4, 8, 0.5),     # long gate, no poly overhang at the bars
])
def test_reference_and_output_share_a_centroid(technology, reference, output, length):
    layout, cell, record = draw(reference_fingers=reference, output_fingers=output, length=length)
    drawn = (region(cell, technology, "GatPoly") & region(cell, technology, "Activ")).merged()
    dbu = cell.layout().dbu
    assert sorted(round(p.bbox().center().x * dbu, 4) for p in drawn.each()) == \
        sorted(round(centre(box).x, 4) for box in record.gates)

    def centroid(owner):
        xs = [centre(record.gates[index]).x for index in record.fingers_of(owner)]
        return sum(xs) / len(xs)

    assert len(record.fingers_of(REFERENCE)) == reference
    assert len(record.fingers_of(OUTPUT)) == output
    assert abs(centroid(REFERENCE) - centroid(OUTPUT)) <= GRID_UM


@pytest.mark.parametrize("reference, output", [(2, 6), (2, 10), (4, 12), (1, 2), (3, 6)])
def test_odd_and_even_ratios_draw_a_mirror_symmetric_row(technology, reference, output):
    drawn = library.bias_mirror(reference, output, 1.0, dummies=1)
    record = drawn.record
    assert drawn.parameters["output_fingers"] == output
    assert record.owners == record.owners[::-1]
    middle = (record.activ[0][0] + record.activ[-1][2]) / 2
    lefts = sorted(round(middle - centre(box).x, 4) for box in record.gates)
    rights = sorted(round(centre(box).x - middle, 4) for box in record.gates)
    assert lefts == rights
    # an odd reference has its drain on one side only, so only the owners mirror then
    nets = [net for net, _ in record.diffusions]
    assert (nets == nets[::-1]) == (reference % 2 == 0)


@pytest.mark.parametrize("reference, output", [(1, 3), (3, 9), (1, 5)])
def test_odd_output_count_is_refused_through_the_library(reference, output):
    with pytest.raises(LayoutError, match=f"output_fingers = {output} is odd.*common centroid"):
        library.bias_mirror(reference, output, 1.0)


# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

@pytest.mark.parametrize("reference, output, dummies", [(2, 60, 2), (2, 6, 1), (1, 2, 3), (3, 6, 2)])
def test_wiring_of_devices_and_dummies(technology, reference, output, dummies):
    layout, cell, record = draw(reference_fingers=reference, output_fingers=output, dummies=dummies)
    nets = Nets(cell, technology)
    vss = nets.at("Metal1", centre(record.terminals["VSS"]))
    ref = nets.at("Metal1", centre(record.terminals["REF"]))
    out = nets.at("Metal2", centre(record.terminals["OUT"]))
    assert len({vss, ref, out}) == 3

    middle_y = (record.gates[0][1] + record.gates[0][3]) / 2
    expected = {DUMMY: (vss, vss), REFERENCE: (ref, ref), OUTPUT: (ref, out)}
    for owner, gate in zip(record.owners, record.gates):
        gate_net, drain_net = expected[owner]
        assert nets.at("GatPoly", centre(gate)) == gate_net
        sides = [nets.at("diffusion", db.DPoint(x, middle_y)) for x in (gate[0] - 0.1, gate[2] + 0.1)]
        assert sorted(sides) == sorted([vss, drain_net])

    # diffusions between dummies reach the ring on Metal1 alone
    dbu = layout.dbu
    ring = region(cell, technology, "Metal1").merged().interacting(
        db.Region(db.DBox(*record.terminals["VSS"]).to_itype(dbu)))
    strips = iter(record.strips)
    for island in record.islands:
        for index in range(len(island.owners) + 1):
            strip = next(strips)
            if set(island.owners[max(index - 1, 0):index + 1]) == {DUMMY}:
                assert (db.Region(db.DBox(*strip).to_itype(dbu)) - ring).is_empty()


def test_every_diffusion_is_contacted(technology):
    layout, cell, record = draw(reference_fingers=2, output_fingers=6, dummies=2)
    diffusion = region(cell, technology, "Activ") - region(cell, technology, "GatPoly")
    diffusion -= region(cell, technology, "pSD")
    contacts = region(cell, technology, "Cont")
    pieces = list(diffusion.merged().each())
    assert len(pieces) == len(record.diffusions)
    for piece in pieces:
        assert not (contacts & db.Region(piece)).is_empty()


def test_ports_are_labelled_on_their_pins(technology):
    layout, cell, record = draw()
    for name, metal in (("REF", "Metal1"), ("OUT", "Metal2"), ("VSS", "Metal1")):
        texts = [text for text in region_texts(cell, technology, f"{metal}.text") if text.string == name]
        assert len(texts) == 1
        pins = region(cell, technology, f"{metal}.pin")
        assert pins.interacting(db.Region(db.DBox(*record.terminals[name]).to_itype(cell.layout().dbu))).count()


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def test_ratio_must_be_whole():
    draw(reference_fingers=3, output_fingers=6)
    with pytest.raises(LayoutError, match="whole multiple"):
        draw(reference_fingers=3, output_fingers=8)


def test_odd_output_count_has_no_common_centroid():
    draw(reference_fingers=1, output_fingers=2)
    with pytest.raises(LayoutError, match="common centroid"):
        draw(reference_fingers=1, output_fingers=3)
    with pytest.raises(LayoutError, match="common centroid"):
        draw(reference_fingers=3, output_fingers=9)


@pytest.mark.parametrize("name", ["reference_fingers", "output_fingers", "dummies"])
def test_counts_below_one_are_refused(name):
    with pytest.raises(LayoutError, match=f"{name} = 0 is below the least of 1"):
        draw(**{name: 0})


def test_finger_width_just_past_each_limit(technology):
    layout, canvas = probe_canvas(technology)
    least = mos.least_bussed_width(canvas)
    greatest = greatest_finger_width(canvas)
    draw(finger_width=least, output_fingers=4)
    draw(finger_width=greatest, output_fingers=4)
    with pytest.raises(LayoutError, match="finger width"):
        draw(finger_width=round(least - 0.005, 3))
    with pytest.raises(LayoutError, match="M2.f"):
        draw(finger_width=round(greatest + 0.005, 3), output_fingers=4)


def test_length_and_ring_just_below_their_rules(technology):
    layout, canvas = probe_canvas(technology)
    draw(length=0.13, clearance=least_clearance(canvas))
    with pytest.raises(LayoutError, match="Gat.a1"):
        draw(length=0.125)
    with pytest.raises(LayoutError, match="clearance"):
        draw(clearance=round(least_clearance(canvas) - 0.005, 3))


@pytest.mark.parametrize("name, value", [("reference_fingers", "two"), ("output_fingers", 60.0),
                                         ("dummies", True), ("finger_width", "4u"), ("length", None)])
def test_garbled_or_missing_parameter_is_refused(name, value):
    with pytest.raises(LayoutError, match=name):
        draw(**{name: value})


def test_unknown_design_parameter_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text("[bias_mirror]\nprimitive = \"bias_mirror\"\n" + "".join(f"{key} = {value}\n" for key, value in sizes().items())
                      + "ratio = 30\n")
    assert buildmodule.main(["bias_mirror", "--parameters", str(design), "--output", str(tmp_path)]) == 1
    assert "ratio" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Schematic against the design file
# ----------------------------------------------------------------------

def micro(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def test_schematic_carries_the_drawn_sizes(root):
    design = cell_parameters(root / "designs/primitives.toml", "bias_mirror")
    devices = {}
    for line in (root / "build/xschem/bias_mirror.spice").read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            devices[words[0]] = (words[1:5], words[5], dict(word.split("=", 1) for word in words if "=" in word))
    assert set(devices) == {"XMREF", "XMOUT"}
    for name, prefix, nodes in (("XMREF", "reference", ["REF", "REF", "VSS", "VSS"]),
                                ("XMOUT", "output", ["OUT", "REF", "VSS", "VSS"])):
        drawn_nodes, model, values = devices[name]
        assert drawn_nodes == nodes and model == mos.MODEL
        assert int(values["ng"]) == design[f"{prefix}_fingers"]
        assert micro(values["w"]) == pytest.approx(design[f"{prefix}_fingers"] * design["finger_width"])
        assert micro(values["l"]) == pytest.approx(design["length"])
