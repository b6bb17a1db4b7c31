# ======================================================================
# test_rppd.py  rppd resistor generator against the kit model
# ======================================================================

import copy
import itertools
import re
import tomllib

import klayout.db as db
import pytest

from geometry import cell_parameters, region
from russet import kit
from russet import layout as library
from russet.analysis import devices
from russet.layout import build as buildmodule
from russet.layout import rppd as rppdmodule
from russet.layout.canvas import GRID_UM, LayoutError, new_layout
from russet.layout.rppd import MODEL, SEGMENTS_MAX, rppd_resistor

TEST_CELLS = ("rppd_resistor", "rppd_resistor_switch", "rppd_resistor_least")


def microns(box, dbu=0.001):
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def draw(technology=None, **parameters):
    layout = new_layout()
    cell, record = rppd_resistor(layout, tech=technology, **parameters)
    return layout, cell, record


@pytest.fixture(scope="module")
def kit_model(kit_folder):
    """Sheet resistance at res_typ and end resistance, read from the kit's model files."""
    models = kit_folder / "libs.tech/ngspice/models"
    corner = re.search(r"^\.LIB\s+res_typ\s*$(.*?)^\.ENDL", (models / "cornerRES.lib").read_text(), re.M | re.S | re.I)
    assert corner, "cornerRES.lib has no res_typ section"
    sheet = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", corner.group(1))
    subcircuit = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", (models / "resistors_mod.lib").read_text(), re.M | re.S)
    assert sheet and subcircuit, "rppd model not found in the kit"
    end = re.search(r"rzspec\s*=\s*([0-9.eE+-]+)", subcircuit.group(1))
    assert end, "rppd rzspec not found"
    return {"sheet": float(sheet.group(1)), "rzspec": float(end.group(1))}


# ----------------------------------------------------------------------
# Drawn squares and resistance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, resistance, segments", [
    (2.0, 100.0, 1), (2.0, 3e3, 1), (1.0, 10e3, 1), (1.0, 20e3, 4), (1.0, 10e3, 3), (0.5, 50e3, 5), (10.0, 50e3, 16),
])
def test_drawn_squares_give_the_requested_resistance(technology, kit_model, width, resistance, segments):
    layout, cell, record = draw(technology, width=width, resistance=resistance, segments=segments)
    rppd = record["resistors"][0]

    # bodies measured where the device layers overlap
    body = region(cell, technology, "PolyRes") & region(cell, technology, "SalBlock")
    body &= region(cell, technology, "pSD") & region(cell, technology, "EXTBlock")
    boxes = [microns(piece.bbox()) for piece in body.merged().each()]
    assert len(boxes) == segments
    for box in boxes:
        assert box[2] - box[0] == pytest.approx(width)
        assert box[3] - box[1] == pytest.approx(rppd.segment_length)
    squares = sum((box[3] - box[1]) / (box[2] - box[0]) for box in boxes)
    assert rppd.squares == pytest.approx(squares)
    assert rppd.length == pytest.approx(segments * rppd.segment_length)

    # half a grid step of length on every segment
    rounding = segments * kit_model["sheet"] * (GRID_UM / 2) / width
    assert abs(rppd.resistance - resistance) <= rounding + 1e-9

    # 260 ohm per square and two end terms per segment; the model widens w by about 12 nm
    ends = 2 * segments * kit_model["rzspec"] / (width * 1e-6)
    assert rppd.resistance == pytest.approx(kit_model["sheet"] * squares + ends, rel=0.015 / width)


def test_drawn_length_gives_its_resistance(technology):
    layout, cell, record = draw(technology, width=2.0, length=22.945)
    rppd = record["resistors"][0]
    typical = devices.Corner("typical", "mos_tt", "res_typ", "cap_typ", 27.0, 1.2)
    assert rppd.segment_length == rppd.length == 22.945
    assert rppd.resistance == pytest.approx(devices.rppd_resistance(2.0, 22.945, typical))


def test_test_cell_holds_the_bias_resistors_of_the_lna(root):
    with open(root / "designs/lna.toml", "rb") as handle:
        bias = tomllib.load(handle)["bias"]
    design = cell_parameters(root / "designs/primitives.toml", "rppd_resistor")
    tables = {table["name"]: table for table in design["resistors"]}
    assert tables["RM"]["resistance"] == bias["rm"] and tables["RM"]["width"] == devices.RPPD_WIDTH["rm"]
    assert tables["RM"]["segments"] > 1
    assert tables["REF"]["resistance"] == bias["rref"] and tables["REF"]["width"] == devices.RPPD_WIDTH["rref"]
    assert tables["REF"].get("segments", 1) == 1

    _, record = rppd_resistor(new_layout(), **design)
    drawn = {rppd.name: rppd for rppd in record["resistors"]}
    sizes = devices.resistor_sizes({"rref": bias["rref"], "rm": bias["rm"], "rb": bias["rb"]})
    assert drawn["REF"].length == sizes["rref"]["l_um"]


# ----------------------------------------------------------------------
# Folded path
# ----------------------------------------------------------------------

@pytest.mark.parametrize("segments", [2, 3, 4])
def test_folded_segments_are_joined_end_to_end(technology, segments):
    layout, cell, record = draw(technology, width=1.0, resistance=20e3, segments=segments)
    rppd = record["resistors"][0]
    contacts = region(cell, technology, "Cont")
    ring = region(cell, technology, "Activ")
    poly = (region(cell, technology, "GatPoly") + region(cell, technology, "PolyRes")).merged()
    strips = [db.Region(piece) for piece in poly.each()]
    metals = [db.Region(piece) for piece in region(cell, technology, "Metal1").merged().each()
              if (db.Region(piece) & ring).is_empty()]
    assert len(strips) == segments
    assert len(metals) == segments + 1

    def neighbours(metal):
        return [index for index, strip in enumerate(strips) if not (metal & strip & contacts).is_empty()]

    def holding(box):
        found = [index for index, metal in enumerate(metals)
                 if not (metal & db.Region(db.DBox(*box).to_itype(0.001))).is_empty()]
        assert len(found) == 1
        return found[0]

    # walk from A through every strip and each Metal1 piece once
    terminals = list(rppd.terminals.values())
    start, end = holding(terminals[0]), holding(terminals[1])
    assert len(neighbours(metals[start])) == len(neighbours(metals[end])) == 1
    order, metal, seen = [], start, {start}
    while True:
        ahead = [index for index in neighbours(metals[metal]) if index not in order]
        if not ahead:
            break
        assert len(ahead) == 1
        order.append(ahead[0])
        following = [index for index, other in enumerate(metals)
                     if index not in seen and not (other & strips[ahead[0]] & contacts).is_empty()]
        assert len(following) == 1
        metal = following[0]
        seen.add(metal)
    assert metal == end
    assert len(order) == segments and len(seen) == segments + 1

    # strips in path order stand left to right
    lefts = [strips[index].bbox().left for index in order]
    assert lefts == sorted(lefts)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("good, bad, match", [
    ({"width": 0.5, "length": 2.0}, {"width": 0.495, "length": 2.0}, "Rppd.a"),
    ({"width": 10.0, "length": 100.0}, {"width": 10.005, "length": 100.0}, "generator's 10 um"),
    ({"width": 1.0, "length": 0.5}, {"width": 1.0, "length": 0.495}, "Rppd.e"),
    ({"width": 2.0, "length": 200.0}, {"width": 2.0, "length": 200.005}, "generator's 200 um"),
    ({"width": 1.0, "length": 10.0}, {"width": 1.002, "length": 10.0}, "grid"),
    ({"width": 1.0, "length": 10.0}, {"width": 1.0, "length": 10.002}, "grid"),
    ({"width": 2.0, "resistance": 100.0}, {"width": 2.0, "resistance": 99.9}, "100 to 50000 ohm"),
    ({"width": 1.0, "resistance": 50e3}, {"width": 1.0, "resistance": 50000.1}, "100 to 50000 ohm"),
    ({"width": 2.0, "length": 0.505}, {"width": 2.0, "length": 0.5}, "drawn length"),
    ({"width": 1.0, "resistance": 20e3, "segments": SEGMENTS_MAX},
     {"width": 1.0, "resistance": 20e3, "segments": SEGMENTS_MAX + 1}, "segments"),
    ({"width": 1.0, "resistance": 20e3, "segments": 1}, {"width": 1.0, "resistance": 20e3, "segments": 0}, "segments"),
    ({"width": 1.0, "resistance": 1e3, "segments": 2}, {"width": 1.0, "resistance": 1e3, "segments": 8}, "Rppd.e"),
    ({"width": 1.0, "resistance": 20e3, "segments": 2, "spacing": 0.18},
     {"width": 1.0, "resistance": 20e3, "segments": 2, "spacing": 0.175}, "Gat.b"),
    ({"width": 1.0, "length": 10.0, "clearance": 0.34}, {"width": 1.0, "length": 10.0, "clearance": 0.335}, "EXT.c"),
])
def test_sizes_just_past_a_limit_are_refused(technology, good, bad, match):
    draw(technology, **good)
    with pytest.raises(LayoutError, match=match):
        draw(technology, **bad)


@pytest.mark.parametrize("parameters, match", [
    ({"width": "1u", "length": 10.0}, "not a finite number"),
    ({"width": 1.0, "resistance": "20k"}, "not a finite number"),
    ({"width": 1.0, "resistance": 20e3, "segments": 2.5}, "whole number"),
    ({"width": 1.0, "length": 10.0, "resistance": 3e3}, "exactly one"),
    ({"width": 1.0}, "exactly one"),
    ({"length": 10.0}, "width is missing"),
    ({"width": 1.0, "length": 10.0, "resistors": [{"name": "R", "width": 1.0, "length": 10.0}]}, "not both"),
    ({"resistors": [{"name": "R", "width": 1.0, "lenght": 10.0}]}, "unknown parameter lenght"),
    ({"resistors": [{"name": "R", "width": 1.0, "length": 10.0}] * 2}, "used twice"),
    ({"resistors": [{"name": "R_1", "width": 1.0, "length": 10.0}]}, "letters and digits"),
    ({"resistors": [{"name": "R", "length": 10.0}]}, "width is missing"),
    ({"resistors": "RM"}, "list of tables"),
])
def test_garbled_parameters_are_refused(technology, parameters, match):
    with pytest.raises(LayoutError, match=match):
        draw(technology, **parameters)


def test_unknown_parameter_fails_the_build(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text("[rppd_resistor]\nprimitive = \"rppd_resistor\"\nwidth = 1.0\nresistance = 3e3\nfolds = 2\n")
    assert buildmodule.main(["rppd_resistor", "--parameters", str(design), "--output", str(tmp_path)]) == 1


# ----------------------------------------------------------------------
# Rules that take the larger of two, in both orders
# ----------------------------------------------------------------------

def altered(technology, rules):
    stub = copy.copy(technology)
    stub.rules = dict(technology.rules, **rules)
    return stub


def gaps(cell, technology):
    bodies = sorted(microns(piece.bbox()) for piece in region(cell, technology, "PolyRes").merged().each())
    poly = microns((region(cell, technology, "GatPoly") + region(cell, technology, "PolyRes")).bbox())
    implant = region(cell, technology, "pSD").interacting(region(cell, technology, "PolyRes"))
    return {
        "spacing": round(bodies[1][0] - bodies[0][2], 6),
        "block":   round(poly[0] - microns(region(cell, technology, "EXTBlock").bbox())[0], 6),
        "implant": round(poly[0] - microns(implant.bbox())[0], 6),
    }


@pytest.mark.parametrize("what, first, second", [
    ("spacing", "Gat.b", "M1.b"), ("block", "Rppd.d", "Sal.c"), ("implant", "Rppd.b", "pSD.n"),
])
@pytest.mark.parametrize("larger", [0, 1])
def test_the_larger_rule_of_a_pair_is_drawn(technology, what, first, second, larger):
    values = {first: 0.25, second: 0.2} if larger == 0 else {first: 0.2, second: 0.25}
    layout, cell, _ = draw(altered(technology, values), width=1.0, resistance=10e3, segments=2)
    assert gaps(cell, technology)[what] == pytest.approx(0.25)


@pytest.mark.parametrize("widest", ["Sal.b", "EXT.b", "pSD.b"])
def test_resistors_side_by_side_keep_the_widest_space(technology, widest):
    stub = altered(technology, {widest: 0.6})
    layout, cell, record = draw(stub, resistors=[{"name": "RM", "width": 1.0, "resistance": 20e3, "segments": 4},
                                         {"name": "REF", "width": 2.0, "resistance": 3e3}])
    blocks = sorted(microns(piece.bbox()) for piece in region(cell, technology, "EXTBlock").merged().each())
    assert len(blocks) == 2
    assert blocks[1][0] - blocks[0][2] == pytest.approx(0.6)


@pytest.mark.parametrize("names", [("RM", "REF"), ("REF", "RM")])
def test_ring_clears_every_resistor_in_either_order(technology, names):
    tables = {"RM": {"name": "RM", "width": 1.0, "resistance": 20e3, "segments": 4},
              "REF": {"name": "REF", "width": 2.0, "resistance": 3e3}}
    layout, cell, record = draw(technology, resistors=[tables[name] for name in names], clearance=1.0)
    inner = record["ring"].inner
    for rppd in record["resistors"]:
        box = rppd.extent
        assert min(box[0] - inner[0], box[1] - inner[1], inner[2] - box[2], inner[3] - box[3]) >= 1.0 - 1e-9
    assert [rppd.name for rppd in record["resistors"]] == list(names)


# ----------------------------------------------------------------------
# Written netlist against the drawn cell
# ----------------------------------------------------------------------

def instance_lines(text):
    """X lines of a netlist as {name: (nodes, model, {key: text})}."""
    instances = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            instances[words[0]] = (words[1:4], words[4], dict(word.split("=", 1) for word in words[5:]))
    return instances


@pytest.mark.parametrize("cell", TEST_CELLS)
def test_netlist_holds_one_rppd_a_segment_in_series(root, cell):
    primitive, parameters = buildmodule.read_cell(root / "designs/primitives.toml", cell)
    drawn = library.draw(primitive, name=cell, **parameters)
    instances = instance_lines(drawn.netlist())
    assert len(instances) == sum(rppd.segments for rppd in drawn.record["resistors"])

    for rppd in drawn.record["resistors"]:
        base = rppd.name or "R1"
        names = [base] if rppd.segments == 1 else [f"{base}_{index}" for index in range(1, rppd.segments + 1)]
        first, last = sorted(rppd.terminals)

        # walk from A to B, one segment a device
        node, seen = first, set()
        for name in names:
            nodes, model, values = instances[f"X{name}"]
            assert nodes[0] == node and nodes[2] == "VSS"
            assert model == MODEL
            assert values == {"w": f"{rppd.width:g}u", "l": f"{rppd.segment_length:g}u", "m": "1", "b": "0"}
            seen.add(node)
            node = nodes[1]
        assert node == last
        inner = seen - {first}
        assert len(inner) == rppd.segments - 1 and not inner & set(drawn.ports)


def test_schematic_carries_one_rppd_a_drawn_segment(root):
    path = root / "build/xschem/rppd_resistor.spice"
    assert path.is_file(), f"{path} is missing (make build/xschem/rppd_resistor.spice)"
    instances = instance_lines(path.read_text())

    design = cell_parameters(root / "designs/primitives.toml", "rppd_resistor")
    _, record = rppd_resistor(new_layout(), **design)
    assert len(instances) == sum(rppd.segments for rppd in record["resistors"])
    for rppd in record["resistors"]:
        first, last = sorted(rppd.terminals)
        names = [rppd.name] if rppd.segments == 1 else [f"{rppd.name}_{index}" for index in
                                                        range(1, rppd.segments + 1)]

        # walk from A to B, one segment a device
        node = first
        for name in names:
            nodes, model, values = instances[f"X{name}"]
            assert nodes[0] == node and nodes[2] == "VSS"
            assert model == MODEL
            assert values["w"] == f"{rppd.width:g}u"
            assert values["l"] == f"{rppd.segment_length:g}u"
            assert values["b"] == "0" and values["m"] == "1"
            node = nodes[1]
        assert node == last


# ----------------------------------------------------------------------
# Reported resistance against ngspice on the written netlist
# ----------------------------------------------------------------------

WIDTHS   = (0.5, 1.0, 2.0, 5.0, 10.0)
LENGTHS  = (0.5, 0.505, 2.0, 20.0, 200.0)
SEGMENTS = (1, 2, SEGMENTS_MAX)

# each pair straddles one limit, accepted first and refused second
EDGES = ((2.0, 0.505, 1),              (2.0, 0.5, 1),
         (1.0, 194.34, 1),              (1.0, 194.345, 1),
         (0.5, 5.875, SEGMENTS_MAX),    (0.5, 5.88, SEGMENTS_MAX),
         (0.5, 0.5, SEGMENTS_MAX),      (0.5, 0.5, SEGMENTS_MAX + 1),
         (10.0, 2.0, SEGMENTS_MAX),     (10.005, 2.0, SEGMENTS_MAX),
         (0.5, 0.5, 1),                 (0.5, 0.495, 1),
         (2.0, 200.0, 1),               (2.0, 200.005, 1))

GRID = sorted(set(itertools.product(WIDTHS, LENGTHS, SEGMENTS)) | set(EDGES))

PROBE_VOLTS = 0.1
AGREEMENT   = 0.01


def refusal(technology, width, length, segments):
    """What the generator must refuse a geometry for, as a message pattern, or None."""
    if segments > SEGMENTS_MAX:
        return "segments"
    if width < technology.rules["Rppd.a"] - 1e-9:
        return "Rppd.a"
    if width > rppdmodule.WIDTH_MAX + 1e-9:
        return "generator's 10 um"
    if length < technology.rules["Rppd.e"] - 1e-9:
        return "Rppd.e"
    if length > rppdmodule.LENGTH_MAX + 1e-9:
        return "generator's 200 um"
    drawn = segments * kit.rppd_resistance(width, length)
    if not rppdmodule.RESISTANCE_MIN <= drawn <= rppdmodule.RESISTANCE_MAX:
        return "100 to 50000 ohm"
    return None


def simulate(primitives, folder):
    """ngspice resistance (ohm) of every resistor of the primitives' own netlists, by (cell, resistor)."""
    lines = ["* rppd_written.cir  written rppd netlists, 0.1 V across each resistor",
             ".lib cornerRES.lib res_typ", ".temp 27", ""]
    lines += [primitive.netlist() for primitive in primitives]

    # a source on A of each resistor, B and VSS grounded
    probes = {}
    for primitive in primitives:
        sources = {}
        for rppd in primitive.record["resistors"]:
            number = len(probes)
            probes[f"i(v{number})"] = (primitive.name, rppd.name)
            sources[sorted(rppd.terminals)[0]] = f"p{number}"
            lines.append(f"v{number} p{number} 0 {PROBE_VOLTS:g}")
        nodes = [sources.get(port, "0") for port in primitive.ports]
        lines.append(f"x{primitive.name} {' '.join(nodes)} {primitive.name}")

    lines += [".control", "set num_threads=1", "op", *(f"print {name}" for name in probes), ".endc", ".end"]
    deck = folder / "rppd_written.cir"
    deck.write_text("\n".join(lines) + "\n")
    printed = devices.parse_printed(devices.run_deck(deck, folder), list(probes))
    return {key: -PROBE_VOLTS / printed[name] for name, key in probes.items()}


def test_reported_resistance_agrees_with_ngspice_on_the_written_netlist(root, technology, tmp_path):
    drawn, refused, misses = [], {}, []
    for number, (width, length, segments) in enumerate(GRID):
        try:
            drawn.append(library.rppd_resistor(width=width, length=length, segments=segments,
                                               name=f"grid{number}", tech=technology))
        except LayoutError as error:
            refused[f"grid{number}"] = str(error)
    for cell in TEST_CELLS:
        primitive, parameters = buildmodule.read_cell(root / "designs/primitives.toml", cell)
        drawn.append(library.draw(primitive, name=cell, tech=technology, **parameters))

    # a refused geometry agrees only where the generator must refuse it
    for accepted, past in zip(EDGES[0::2], EDGES[1::2]):
        assert refusal(technology, *accepted) is None and refusal(technology, *past), (accepted, past)
    for number, point in enumerate(GRID):
        reason = refusal(technology, *point)
        if reason is None:
            assert f"grid{number}" not in refused, f"{point} refused: {refused.get(f'grid{number}')}"
        else:
            assert re.search(re.escape(reason), refused.get(f"grid{number}", "")), f"{point} not refused for {reason}"
    assert len(drawn) - len(TEST_CELLS) >= 50

    simulated = simulate(drawn, tmp_path)
    for primitive in drawn:
        for rppd in primitive.record["resistors"]:
            spice = simulated[(primitive.name, rppd.name)]
            if abs(rppd.resistance / spice - 1) > AGREEMENT:
                misses.append(f"{primitive.name} w={rppd.width:g} l={rppd.segment_length:g} x {rppd.segments}: "
                              f"reported {rppd.resistance:.1f} ohm, ngspice {spice:.1f} ohm")
    assert not misses, "\n".join(misses)

    # the case that started it, 16 segments of 0.5 by 0.5 um
    index = GRID.index((0.5, 0.5, SEGMENTS_MAX))
    case = next(primitive for primitive in drawn if primitive.name == f"grid{index}")
    assert simulated[(case.name, "")] == pytest.approx(case.record["resistors"][0].resistance, rel=AGREEMENT)
    assert simulated[(case.name, "")] == pytest.approx(6302.5, rel=AGREEMENT)


@pytest.mark.parametrize("parameters, match", [
    ({"width": 0.5, "length": 0.5, "segments": "16"}, "segments"),
    ({"width": 0.5, "length": 0.5, "segments": 16.0}, "segments"),
    ({"width": 0.5, "length": 0.5, "segments": True}, "segments"),
    ({"width": 0.5, "length": float("nan"), "segments": 16}, "length"),
    ({"resistors": [{"name": "RM", "width": 0.5, "length": 0.5, "segments": "16"}]}, "RM: segments"),
])
def test_garbled_sizes_write_no_netlist(technology, parameters, match):
    with pytest.raises(LayoutError, match=match):
        library.rppd_resistor(tech=technology, **parameters)


def test_schematic_simulates_the_drawn_resistance(root, tmp_path):
    path = root / "build/xschem/rppd_resistor.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing (make build/xschem/rppd_resistor.spice)")
    instances = instance_lines(path.read_text())
    # the ports only, so the joins between segments float
    nodes = sorted({node.lower() for item in instances.values() for node in item[0]
                    if node.endswith(("_A", "_B")) or node == "VSS"})
    lines = ["* rppd_schematic.cir  schematic of rppd_resistor, 0.1 V across each resistor",
             ".lib cornerRES.lib res_typ", ".temp 27", ""]
    lines += [line for line in path.read_text().splitlines() if line.startswith("X")]

    # a source on every node, A at 0.1 V
    lines += [f"v_{node} {node} 0 {PROBE_VOLTS if node.endswith('_a') else 0:g}" for node in nodes]
    names = [f"i(v_{node})" for node in nodes if node.endswith("_a")]
    lines += [".control", "set num_threads=1", "op", *(f"print {name}" for name in names), ".endc", ".end"]
    deck = tmp_path / "rppd_schematic.cir"
    deck.write_text("\n".join(lines) + "\n")
    printed = devices.parse_printed(devices.run_deck(deck, tmp_path), names)

    design = cell_parameters(root / "designs/primitives.toml", "rppd_resistor")
    _, record = rppd_resistor(new_layout(), **design)
    assert {f"i(v_{rppd.name.lower()}_a)" for rppd in record["resistors"]} == set(names)
    misses = []
    for rppd in record["resistors"]:
        spice = -PROBE_VOLTS / printed[f"i(v_{rppd.name.lower()}_a)"]
        if abs(spice / rppd.resistance - 1) > AGREEMENT:
            misses.append(f"{rppd.name}: schematic {spice:.1f} ohm, drawn {rppd.resistance:.1f} ohm")
    assert not misses, "\n".join(misses)
