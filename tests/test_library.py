# ======================================================================
# test_library.py  Entry point, netlists and command line of russet.layout
# ======================================================================

import gc
import inspect
import math
import re
import tomllib

import klayout.db as db
import numpy
import pytest

from geometry import deck_reading, region
from russet import layout as library
from russet.layout import build as buildmodule
from russet.layout import inductor, mim, mos, parameters, ring, rppd
from russet.layout.canvas import Canvas, LayoutError, new_layout
from russet.layout.primitive import Device
from russet.models import spiral as model_library

SECONDS = ["cascode_pair_mixer", "guard_ring_switch", "bias_mirror_mixer", "mim_array_switch", "rppd_resistor_switch",
           "spiral_3n", "transformer_balun"]
LEASTS  = ["cascode_pair_least", "guard_ring_least", "bias_mirror_least", "mim_array_least", "rppd_resistor_least",
           "spiral_least", "transformer_least"]
CELLS   = ["cascode_pair", "guard_ring", "bias_mirror", "mim_array", "rppd_resistor", "spiral_ls", "transformer_t1",
           *SECONDS, *LEASTS]


@pytest.fixture(scope="module")
def cells(root):
    found = {}
    for name in CELLS:
        primitive, parameters = buildmodule.read_cell(root / "designs/primitives.toml", name)
        found[name] = library.draw(primitive, name=name, **parameters)
    gc.collect()
    return found


def netlist_devices(text):
    """Instances of a subcircuit as {name: (nodes, model, {key: value in um or plain})}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key] = float(value[:-1]) if value.endswith("u") else int(value)
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (tuple(nodes[:-1]), nodes[-1], values)
    return found


def gate_rows(cell, technology):
    """Gate channels as (x, y, length, width) in um, sorted by y then x."""
    channels = (region(cell, technology, "GatPoly") & region(cell, technology, "Activ")).merged()
    boxes = [polygon.bbox() for polygon in channels.each()]
    return sorted(((box.left / 1000, box.bottom / 1000, box.width() / 1000, box.height() / 1000) for box in boxes),
                  key=lambda item: (item[1], item[0]))


# ----------------------------------------------------------------------
# Live cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_cell_lives_after_the_call(cells, name):
    drawn = cells[name]
    assert drawn.cell.name == name
    assert drawn.layout.top_cell().name == name
    assert not drawn.cell.bbox().empty()


def test_generator_without_a_layout_is_refused():
    with pytest.raises(LayoutError, match="pass the layout"):
        mim.mim_array(None, rows=2, columns=2, capacitance=2e-12)
    cell, _ = mim.mim_array(new_layout(), rows=2, columns=2, capacitance=2e-12)
    with pytest.raises(RuntimeError, match="destroyed"):
        gc.collect()
        cell.name


@pytest.mark.parametrize("name", CELLS)
def test_netlist_ports_are_labelled_in_the_cell(cells, name, technology):
    drawn = cells[name]
    text = drawn.netlist()
    assert f".subckt {name} {' '.join(drawn.ports)}" in text and text.rstrip().endswith(f".ends {name}")
    labels = set()
    for layer in drawn.layout.layer_indexes():
        for shape in drawn.cell.shapes(layer).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert set(drawn.ports) <= labels


# ----------------------------------------------------------------------
# Netlist against the drawn geometry
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cascode_pair", "cascode_pair_mixer", "cascode_pair_least"])
def test_cascode_netlist_matches_the_gates(cells, name, technology):
    drawn = cells[name]
    devices = netlist_devices(drawn.netlist())
    gates = gate_rows(drawn.cell, technology)
    lower = [gate for gate in gates if gate[1] == gates[0][1]]
    upper = [gate for gate in gates if gate[1] != gates[0][1]]
    for device, row in (("XM1", lower), ("XM2", upper)):
        nodes, model, values = devices[device]
        assert model == "sg13_lv_nmos"
        assert values["ng"] == len(row)
        assert values["w"] == pytest.approx(sum(gate[3] for gate in row))
        assert {gate[2] for gate in row} == {values["l"]}
    assert devices["XM1"][0] == ("X", "G1", "S1", "VSS") and devices["XM2"][0] == ("D", "VC", "X", "VSS")


@pytest.mark.parametrize("name", ["guard_ring", "guard_ring_switch", "guard_ring_least"])
def test_guard_ring_netlist_matches_the_gates(cells, name, technology):
    drawn = cells[name]
    (nodes, model, values), = netlist_devices(drawn.netlist()).values()
    gates = gate_rows(drawn.cell, technology)
    assert values["ng"] == len(gates) == drawn.parameters["fingers"]
    assert values["w"] == pytest.approx(sum(gate[3] for gate in gates))
    assert {gate[2] for gate in gates} == {values["l"]}


@pytest.mark.parametrize("name", ["bias_mirror", "bias_mirror_mixer", "bias_mirror_least"])
def test_mirror_netlist_matches_the_gates(cells, name, technology):
    drawn = cells[name]
    devices = netlist_devices(drawn.netlist())
    gates = gate_rows(drawn.cell, technology)
    dummies = drawn.parameters["dummies"]
    assert len(gates) == devices["XMREF"][2]["ng"] + devices["XMOUT"][2]["ng"] + 2 * dummies
    assert devices["XMOUT"][2]["ng"] == drawn.parameters["output_fingers"]
    for nodes, model, values in devices.values():
        assert values["w"] == pytest.approx(values["ng"] * gates[0][3])
        assert values["l"] == pytest.approx(gates[0][2])
    assert devices["XMREF"][0] == ("REF", "REF", "VSS", "VSS") and devices["XMOUT"][0] == ("OUT", "REF", "VSS", "VSS")


@pytest.mark.parametrize("name", ["mim_array", "mim_array_switch", "mim_array_least"])
def test_mim_netlist_matches_the_units(cells, name, technology):
    drawn = cells[name]
    (nodes, model, values), = netlist_devices(drawn.netlist()).values()
    units = [polygon.bbox() for polygon in region(drawn.cell, technology, "MIM").merged().each()]
    assert model == "cap_cmim" and nodes == ("PLUS", "MINUS")
    assert values["m"] == len(units) == drawn.parameters["rows"] * drawn.parameters["columns"]
    assert {(box.width() / 1000, box.height() / 1000) for box in units} == {(values["w"], values["l"])}


def test_mim_by_capacitance_comes_within_one_grid_step(cells):
    drawn = cells["mim_array_switch"]
    assert drawn.parameters["capacitance"] == pytest.approx(2e-12, rel=0.002)
    finer = mim.cmim_model().unit(drawn.parameters["unit_width"] + 0.005, drawn.parameters["unit_length"] + 0.005)
    assert abs(finer * 6 - 2e-12) >= abs(drawn.parameters["capacitance"] - 2e-12) - 1e-18


@pytest.mark.parametrize("name", ["rppd_resistor", "rppd_resistor_switch", "rppd_resistor_least"])
def test_rppd_netlist_matches_the_bodies(cells, name, technology):
    drawn = cells[name]
    devices = netlist_devices(drawn.netlist())
    blocks = sorted((polygon.bbox() for polygon in region(drawn.cell, technology, "EXTBlock").merged().each()),
                    key=lambda box: box.left)
    bodies = [polygon.bbox() for polygon in region(drawn.cell, technology, "PolyRes").merged().each()]
    names = [item["name"] for item in drawn.parameters["resistors"]]
    assert len(blocks) == len(names)
    used = set()
    for block, resistor in zip(blocks, names):
        inside = [body for body in bodies if block.contains(body.center())]
        prefix = f"{resistor}_" if resistor else ""

        # one rppd of the whole length, or one a segment in series, from A to B
        node, length = f"{prefix}A", 0.0
        while node != f"{prefix}B":
            (instance,) = [key for key, (nodes, _, _) in devices.items() if nodes[0] == node and key not in used]
            nodes, model, values = devices[instance]
            assert model == "rppd" and values["b"] == 0 and values["m"] == 1 and nodes[2] == "VSS"
            assert {body.width() / 1000 for body in inside} == {values["w"]}
            used.add(instance)
            node, length = nodes[1], length + values["l"]
        assert sum(body.height() for body in inside) / 1000 == pytest.approx(length)
    assert used == set(devices)


@pytest.mark.parametrize("name", ["spiral_ls", "spiral_3n", "spiral_least", "transformer_t1", "transformer_balun",
                                  "transformer_least"])
def test_winding_netlist_matches_the_deck_reading(cells, name, technology):
    drawn = cells[name]
    (nodes, model, values), = netlist_devices(drawn.netlist()).values()
    reading, _, _ = deck_reading(drawn.cell, technology)
    assert model == ("inductor2" if drawn.kind == "spiral" else "inductor3")
    assert values["nr_r"] == reading["nr_r"]
    # the deck reads a width 1 nm short on the 45 degree parts; signoff allows 1 %
    for key in ("w", "s", "d"):
        assert values[key] == pytest.approx(reading[key], rel=1e-3)


# ----------------------------------------------------------------------
# Windings by inductance
# ----------------------------------------------------------------------

def test_spiral_by_inductance_reaches_it_in_the_model_library(cells):
    drawn = cells["spiral_3n"]
    assert drawn.parameters["inductance"] == pytest.approx(3e-9, rel=2e-4)
    found = model_library.values("inductor2", w=8e-6, s=2.1e-6, d=drawn.parameters["inner_diameter"] * 1e-6, nr_r=3)
    assert found["lsum"] == drawn.parameters["inductance"]
    assert drawn.parameters["inner_diameter"] * 100 == pytest.approx(round(drawn.parameters["inner_diameter"] * 100))


def test_transformer_by_inductance_reaches_the_primary(cells):
    drawn = cells["transformer_balun"]
    assert drawn.parameters["primary_inductance"] == pytest.approx(0.75e-9, rel=2e-4)
    assert drawn.parameters["secondary_turns"] == 2
    assert 0 < drawn.parameters["coupling"] < 1


def test_design_point_transformer_by_inductance_gives_its_drawn_diameter(root):
    drawn = library.transformer(width=14.9, spacing=2.1, turns=2, inductance=2.066e-9)
    assert drawn.parameters["inner_diameter"] == pytest.approx(241.78)


@pytest.mark.parametrize("inductance, match", [(3.5e-9, "above"), (0.2e-9, "below")])
def test_inductance_out_of_reach_is_refused(inductance, match):
    # 8 um, 2 turns: reaches about 0.5 to 3.3 nH between the least inner diameter and 300 um
    with pytest.raises(LayoutError, match=match):
        library.spiral(width=8.0, spacing=2.1, turns=2, inductance=inductance)


def test_inductance_and_inner_diameter_together_are_refused():
    with pytest.raises(LayoutError, match="not both"):
        library.spiral(width=8.0, spacing=2.1, turns=2, inner_diameter=150.0, inductance=2e-9)


@pytest.mark.parametrize("value", [math.nan, "3n", True, -1e-9, None])
def test_garbled_inductance_is_refused(value):
    with pytest.raises(LayoutError):
        library.spiral(width=8.0, spacing=2.1, turns=2, inductance=value) if value is not None else \
            library.spiral(width=8.0, spacing=2.1, turns=2)


# ----------------------------------------------------------------------
# Names and parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["", "2cell", "my cell", "a-b", 5])
def test_bad_cell_name_is_refused(name):
    with pytest.raises(LayoutError, match="cell name"):
        library.guard_ring(name=name)


def test_unknown_primitive_lists_the_primitives():
    with pytest.raises(LayoutError, match="the primitives are cascode_pair, guard_ring, bias_mirror"):
        library.draw("inductor", width=8.0)


def test_unknown_parameter_is_refused():
    with pytest.raises(LayoutError, match="finger_count"):
        library.draw("guard_ring", finger_count=3)


def test_device_line_writes_lengths_in_um():
    device = Device("M1", "sg13_lv_nmos", ("D", "G", "S", "VSS"), {"w": 2.5, "l": 0.13, "ng": 2, "m": 1})
    assert device.line() == "XM1 D G S VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_writes_gds_and_netlist_side_by_side(tmp_path, technology):
    parameters = tmp_path / "mine.toml"
    parameters.write_text('[lo_coil]\nprimitive = "spiral"\nwidth = 6.0\nspacing = 2.1\nturns = 2\n'
                          'inner_diameter = 120.0\n')
    assert buildmodule.main(["lo_coil", "--parameters", str(parameters), "--output", str(tmp_path / "out"),
                             "--name", "coil_a"]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "out" / "coil_a.gds"))
    assert layout.top_cell().name == "coil_a"
    text = (tmp_path / "out" / "coil_a.spice").read_text()
    assert ".subckt coil_a LA LB VSS" in text
    assert "XL1 LA LB VSS inductor2 w=6u s=2.1u d=120u nr_r=2" in text
    reading, _, _ = deck_reading(layout.top_cell(), technology)
    assert reading["d"] == pytest.approx(120.0, abs=0.001)


def test_command_on_an_unknown_primitive_lists_the_valid_ones(tmp_path, capsys):
    parameters = tmp_path / "mine.toml"
    parameters.write_text('[cap_12p]\nprimitive = "capacitor"\nrows = 3\n')
    assert buildmodule.main(["cap_12p", "--parameters", str(parameters), "--output", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "no primitive 'capacitor'" in error
    for name in library.PRIMITIVES:
        assert name in error
    assert not list(tmp_path.glob("*.gds"))


def test_command_on_an_unknown_table_lists_the_tables(tmp_path, capsys):
    parameters = tmp_path / "mine.toml"
    parameters.write_text('[cap_12p]\nprimitive = "mim_array"\nrows = 3\ncolumns = 3\ncapacitance = 12e-12\n')
    assert buildmodule.main(["cap_13p", "--parameters", str(parameters), "--output", str(tmp_path)]) == 1
    assert "holds cap_12p" in capsys.readouterr().err


def test_command_on_a_table_without_primitive_fails(tmp_path, capsys):
    parameters = tmp_path / "mine.toml"
    parameters.write_text('[cap_12p]\nrows = 3\n')
    assert buildmodule.main(["cap_12p", "--parameters", str(parameters), "--output", str(tmp_path)]) == 1
    assert "names no primitive" in capsys.readouterr().err


def listed(capsys, reported=None):
    """The output of --list as {primitive: [(parameter, unit, default), ...]}; the reported
    figures go into reported as {primitive: {name: (unit, text)}} when it is given."""
    assert buildmodule.main(["--list"]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith(" "):
            found[line.strip()] = []
            continue
        words = line.split()
        if len(words) > 3 and words[2] == "reported:":
            if reported is not None:
                reported.setdefault(list(found)[-1], {})[words[0]] = (words[1], " ".join(words[3:]))
            continue
        assert len(words) == 3, line
        found[list(found)[-1]].append(tuple(words))
    return found


def test_command_lists_the_gate_resistance_of_every_transistor_cell(capsys):
    reported = {}
    listed(capsys, reported)
    assert set(reported) == {"cascode_pair", "guard_ring", "bias_mirror"}
    unit, text = reported["cascode_pair"]["gate_resistance"]
    figures = library.cascode_pair().parameters["gate_resistance"]
    assert unit == "ohm"
    for device in ("M1", "M2"):
        assert f"{device} {figures[device]['one_end']:.3g} at one end, {figures[device]['both_ends']:.3g} at both ends" \
            in text
    assert "from the sizes given" in reported["bias_mirror"]["gate_resistance"][1]


def test_command_lists_every_parameter_with_its_unit_and_default(capsys):
    found = listed(capsys)
    assert list(found) == list(library.PRIMITIVES)
    for primitive, rows in found.items():
        signature = inspect.signature(library.PRIMITIVES[primitive]).parameters
        assert [row[0] for row in rows] == library.parameter_names(primitive)
        for name, unit, default in rows:
            assert unit == (parameters.PARAMETERS[primitive][name][0] or "-")
            expected = signature[name].default
            if expected is inspect.Parameter.empty:
                assert default == "(required)"
            elif expected is None:
                assert default == "(none)"
            else:
                value = tomllib.loads(f"value = {default}")["value"]
                assert value == expected and type(value) is type(expected), (primitive, name)


def test_listing_gives_the_units_of_targets_counts_and_sizes(capsys):
    found = listed(capsys)
    assert ("turns", "-", "(none)") in found["spiral"]
    assert ("inductance", "H", "(none)") in found["transformer"]
    assert ("capacitance", "F", "(none)") in found["mim_array"]
    assert ("resistance", "ohm", "(none)") in found["rppd_resistor"]
    assert ("strip", "-", "true") in found["guard_ring"]
    assert ("finger_width", "um", "(required)") in found["bias_mirror"]


@pytest.mark.parametrize("primitive", list(library.PRIMITIVES))
def test_every_parameter_has_a_unit_entry(primitive):
    table = parameters.PARAMETERS[primitive]
    assert list(table) == library.parameter_names(primitive)
    for name, (unit, kind) in table.items():
        assert unit in ("", "um", "F", "ohm", "H"), name
        assert kind in (parameters.COUNT, parameters.FLAG, parameters.SIZE, parameters.TARGET, parameters.CHOICE,
                        parameters.TABLES), name


def test_a_parameter_without_a_unit_entry_fails_the_listing(monkeypatch):
    shortened = {key: value for key, value in parameters.PARAMETERS["guard_ring"].items() if key != "strip"}
    monkeypatch.setitem(parameters.PARAMETERS, "guard_ring", shortened)
    with pytest.raises(KeyError, match="strip"):
        buildmodule.listing()


@pytest.mark.parametrize("name", SECONDS)
def test_second_sizes_are_off_the_design_point(cells, name):
    first = cells[name.rsplit("_", 1)[0] if not name.startswith(("spiral", "transformer")) else
                  {"spiral_3n": "spiral_ls", "transformer_balun": "transformer_t1"}[name]]
    assert cells[name].kind == first.kind
    assert cells[name].netlist().split("\n", 2)[2] != first.netlist().split("\n", 2)[2]


# ----------------------------------------------------------------------
# Least sizes
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe(technology):
    layout = new_layout()
    return Canvas(layout.create_cell("probe"), technology)


def least_sizes(canvas):
    """Each least cell's sizes as the generators' own limits give them."""
    rule = canvas.rule
    finger = mos.least_bussed_width(canvas)
    clearance, width = ring.least_clearance(canvas), ring.least_width(canvas)
    mim_length = math.ceil(round(rule("MIM.f") / rule("MIM.a") / 0.005, 6)) * 0.005
    resistor = rppd.dimensions(canvas)
    primary = round(rule("TM2.b") + 2 * rule("TM1.a"), 6)
    return {
        "cascode_pair_least": {"m1_fingers": 1, "m1_finger_width": finger, "m2_fingers": 1, "m2_finger_width": finger,
                               "length": rule("Gat.a1"), "clearance": clearance, "ring_width": width},
        "guard_ring_least": {"fingers": 1, "finger_width": finger, "length": rule("Gat.a1"),
                             "clearance": ring.least_strip_clearance(canvas), "ring_width": width, "strip": True},
        "bias_mirror_least": {"reference_fingers": 1, "output_fingers": 2, "finger_width": finger,
                              "length": rule("Gat.a1"), "dummies": 1, "clearance": clearance, "ring_width": width},
        "mim_array_least": {"rows": 1, "columns": 1, "unit_width": rule("MIM.a"), "unit_length": round(mim_length, 6),
                            "terminal_width": rule("TM1.a")},
        "rppd_resistor_least": {"width": resistor["width_min"], "length": resistor["length_min"], "segments": 2,
                                "spacing": resistor["spacing_min"],
                                "clearance": max(resistor["ring_clearance"], clearance), "ring_width": width},
        "spiral_least": {"width": rule("TM2.a"), "spacing": rule("TM2.b"), "turns": 2,
                         "inner_diameter": inductor.least_inner_diameter(rule("TM2.a"), rule("TM2.b"), 2)[0]},
        "transformer_least": {"width": primary, "spacing": rule("TM2.b"), "turns": 2,
                              "inner_diameter": inductor.transformer_least_inner_diameter(primary, rule("TM2.b"), 2)[0]},
    }


@pytest.mark.parametrize("name", LEASTS)
def test_least_cells_sit_at_the_limits_the_library_states(root, probe, name):
    _, table = buildmodule.read_cell(root / "designs/primitives.toml", name)
    expected = least_sizes(probe)[name]
    assert set(table) == set(expected)
    for key, value in expected.items():
        assert table[key] == pytest.approx(value), key


def test_least_mim_unit_is_the_least_that_reaches_mim_f(technology):
    # 1.14 x 1.14 um is 1.2996 um2, just below MIM.f
    side = technology.rule("MIM.a")
    with pytest.raises(LayoutError, match=r"MIM\.f"):
        library.mim_array(rows=1, columns=1, unit_width=side, unit_length=side)
    for width, length in ((side, 1.145), (1.145, side)):
        library.mim_array(rows=1, columns=1, unit_width=width, unit_length=length)


def test_least_transformer_secondary_is_tm1_a_wide(cells, technology):
    drawn = cells["transformer_least"]
    assert drawn.parameters["secondary_width"] == pytest.approx(technology.rule("TM1.a"))
    with pytest.raises(LayoutError, match=r"TM1\.a"):
        library.transformer(width=round(drawn.parameters["width"] - 0.005, 3), spacing=2.0, turns=2,
                            inner_diameter=60.0)


def test_least_cells_are_built_and_signed_off_with_their_netlists(root):
    makefile = (root / "Makefile").read_text()
    listed = re.search(r"^LEASTS\s*:=\s*((?:.*\\\n)*.*)$", makefile, re.M)
    assert listed, "the Makefile has no LEASTS list"
    assert listed.group(1).replace("\\", " ").split() == LEASTS
    assert "$(LEASTS:%=build/gds/%.gds)" in makefile
    configuration = tomllib.loads((root / "signoff/lna.toml").read_text())
    assert set(LEASTS) <= set(configuration["library"]["cells"])
    entries = {entry["name"]: entry for entry in configuration["cell"]}
    for name in LEASTS:
        primitive, table = buildmodule.read_cell(root / "designs/primitives.toml", name)
        assert entries[name]["schematic"] == f"build/gds/{name}.spice"
        assert entries[name]["ports"].split() == list(library.draw(primitive, name=name, **table).ports)


# ----------------------------------------------------------------------
# Kinds of parameters
# ----------------------------------------------------------------------

# small cells of every primitive, with every whole-number parameter given
BASE = {
    "cascode_pair":  {"m1_fingers": 2, "m2_fingers": 3},
    "guard_ring":    {"fingers": 2, "strip": True},
    "bias_mirror":   {"reference_fingers": 1, "output_fingers": 2, "finger_width": 1.0, "dummies": 1},
    "mim_array":     {"rows": 1, "columns": 2, "unit_width": 5.0},
    "rppd_resistor": {"width": 1.0, "length": 5.0, "segments": 2},
    "spiral":        {"width": 8.0, "spacing": 2.1, "turns": 2, "inner_diameter": 150.0},
    "transformer":   {"width": 10.0, "spacing": 2.5, "turns": 1, "inner_diameter": 200.0},
}
COUNTS = [("cascode_pair", "m1_fingers"), ("cascode_pair", "m2_fingers"), ("guard_ring", "fingers"),
          ("bias_mirror", "reference_fingers"), ("bias_mirror", "output_fingers"), ("bias_mirror", "dummies"),
          ("mim_array", "rows"), ("mim_array", "columns"), ("rppd_resistor", "segments"), ("spiral", "turns"),
          ("transformer", "turns")]
FLAGS = [("guard_ring", "strip")]
SIZES = [(primitive, name) for primitive, table in parameters.PARAMETERS.items()
         for name, (_, kind) in table.items() if kind == parameters.SIZE]


def with_change(primitive, name, value):
    changed = dict(BASE[primitive])
    changed[name] = value
    return changed


def test_whole_number_and_bool_parameters_are_the_tables():
    kinds = {(primitive, name): kind for primitive, table in parameters.PARAMETERS.items()
             for name, (_, kind) in table.items()}
    assert sorted(key for key, kind in kinds.items() if kind == parameters.COUNT) == sorted(COUNTS)
    assert sorted(key for key, kind in kinds.items() if kind == parameters.FLAG) == sorted(FLAGS)
    for primitive, function in library.PRIMITIVES.items():
        for name, parameter in inspect.signature(function).parameters.items():
            if isinstance(parameter.default, bool):
                assert (primitive, name) in FLAGS
            elif isinstance(parameter.default, int):
                assert (primitive, name) in COUNTS
    for primitive, name in COUNTS:
        assert name in BASE[primitive]


@pytest.mark.parametrize("primitive", list(BASE))
def test_right_kinds_still_draw(primitive):
    drawn = library.draw(primitive, **BASE[primitive])
    found = drawn.parameters["resistors"][0] if primitive == "rppd_resistor" else drawn.parameters
    for key, value in BASE[primitive].items():
        if parameters.PARAMETERS[primitive][key][1] in (parameters.COUNT, parameters.FLAG):
            assert found[key] == value and type(found[key]) is type(value), key
    assert "True" not in drawn.netlist() and "False" not in drawn.netlist()


@pytest.mark.parametrize("primitive, name", COUNTS)
@pytest.mark.parametrize("value", [True, False])
def test_bool_for_a_whole_number_is_refused(primitive, name, value):
    with pytest.raises(LayoutError, match=f"^{name}={value} is not a whole number$"):
        library.draw(primitive, **with_change(primitive, name, value))


@pytest.mark.parametrize("primitive, name", COUNTS)
@pytest.mark.parametrize("value", ["2", 2.0, numpy.bool_(True)])
def test_other_kinds_for_a_whole_number_are_refused(primitive, name, value):
    with pytest.raises(LayoutError, match=f"^{name}=.* is not a whole number$"):
        library.draw(primitive, **with_change(primitive, name, value))


@pytest.mark.parametrize("primitive, name", FLAGS)
@pytest.mark.parametrize("value", ["false", "true", 0, 1, 1.0])
def test_other_kinds_for_a_bool_are_refused(primitive, name, value):
    with pytest.raises(LayoutError, match=f"^{name}=.* is not true or false$"):
        library.draw(primitive, **with_change(primitive, name, value))


def test_netlist_writes_the_finger_count_as_a_number():
    drawn = library.cascode_pair(m1_fingers=numpy.int64(3), m2_fingers=1)
    assert "ng=3 " in drawn.netlist() and "ng=1 " in drawn.netlist()
    assert drawn.parameters["m1_fingers"] == 3 and type(drawn.parameters["m1_fingers"]) is int


@pytest.mark.parametrize("strip, holes", [(True, 2), (False, 1), (numpy.bool_(False), 1)])
def test_strip_follows_a_bool(technology, strip, holes):
    drawn = library.guard_ring(strip=strip)
    implant = region(drawn.cell, technology, "pSD").merged()
    assert next(implant.each()).holes() == holes
    assert len(drawn.record["ring"].strips) == holes - 1


def test_segments_of_a_resistor_table_are_refused_as_a_bool():
    with pytest.raises(LayoutError, match="segments=True is not a whole number"):
        library.rppd_resistor(resistors=[{"name": "R", "width": 1.0, "length": 5.0, "segments": True}])


@pytest.mark.parametrize("table, message", [
    ('primitive = "cascode_pair"\nm1_fingers = true\n', "m1_fingers=True is not a whole number"),
    ('primitive = "cascode_pair"\nm2_fingers = 4.0\n', "m2_fingers=4.0 is not a whole number"),
    ('primitive = "guard_ring"\nstrip = "false"\n', "strip='false' is not true or false"),
    ('primitive = "guard_ring"\nstrip = 0\n', "strip=0 is not true or false"),
    ('primitive = "spiral"\nwidth = 8.0\nspacing = 2.1\nturns = true\ninner_diameter = 150.0\n',
     "turns=True is not a whole number"),
])
def test_command_refuses_a_wrong_kind_by_its_name(tmp_path, capsys, table, message):
    design = tmp_path / "mine.toml"
    design.write_text(f"[probe]\n{table}")
    assert buildmodule.main(["probe", "--parameters", str(design), "--output", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds"))


def test_command_draws_no_strip_for_false(tmp_path, technology):
    design = tmp_path / "mine.toml"
    design.write_text('[probe]\nprimitive = "guard_ring"\nfingers = 2\nstrip = false\n')
    assert buildmodule.main(["probe", "--parameters", str(design), "--output", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    implant = region(layout.top_cell(), technology, "pSD").merged()
    assert next(implant.each()).holes() == 1
    assert "ng=2 " in (tmp_path / "probe.spice").read_text()


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("primitive, name", SIZES)
def test_off_grid_size_is_refused_by_its_name(primitive, name):
    with pytest.raises(LayoutError, match=f"^{name}=1.002 um is off the 5 nm grid$"):
        library.draw(primitive, **with_change(primitive, name, 1.002))


@pytest.mark.parametrize("key", ["width", "length", "spacing"])
def test_off_grid_size_of_a_resistor_table_is_refused_by_its_name(key):
    table = {"name": "R", "width": 1.0, "length": 5.0, "segments": 2, "spacing": 0.2}
    table[key] = 1.002
    with pytest.raises(LayoutError, match=f"resistor R: {key}=1.002 um is off the 5 nm grid"):
        library.rppd_resistor(resistors=[table])


@pytest.mark.parametrize("primitive, name", [("cascode_pair", "clearance"), ("mim_array", "unit_width"),
                                             ("spiral", "width")])
def test_bool_for_a_size_is_refused_by_its_name(primitive, name):
    with pytest.raises(LayoutError, match=f"^{name}=True is not a number$"):
        library.draw(primitive, **with_change(primitive, name, True))


def on_grid(value, step=0.005):
    return abs(value / step - round(value / step)) < 1e-6


@pytest.mark.parametrize("rows, columns, capacitance", [(2, 3, 2e-12), (1, 1, 0.7e-12), (3, 2, 2.3e-12)])
def test_mim_sized_for_a_capacitance_returns_its_drawn_unit(technology, rows, columns, capacitance):
    drawn = library.mim_array(rows=rows, columns=columns, capacitance=capacitance)
    side = drawn.parameters["unit_width"]
    assert on_grid(side) and drawn.parameters["unit_length"] == side
    units = {(box.width() / 1000, box.height() / 1000)
             for box in (polygon.bbox() for polygon in region(drawn.cell, technology, "MIM").merged().each())}
    assert units == {(side, side)}


@pytest.mark.parametrize("width, resistance, segments", [(1.0, 3e3, 1), (0.5, 10e3, 2), (2.0, 1.5e3, 3)])
def test_rppd_sized_for_a_resistance_returns_its_drawn_length(technology, width, resistance, segments):
    drawn = library.rppd_resistor(width=width, resistance=resistance, segments=segments)
    (found,) = drawn.parameters["resistors"]
    assert on_grid(found["segment_length"])
    bodies = [polygon.bbox() for polygon in region(drawn.cell, technology, "PolyRes").merged().each()]
    assert len(bodies) == segments
    assert {body.height() / 1000 for body in bodies} == {found["segment_length"]}
    assert found["length"] == pytest.approx(segments * found["segment_length"])


@pytest.mark.parametrize("kind, sizes, inductance", [
    ("spiral", {"width": 8.0, "spacing": 2.1, "turns": 3}, 3e-9),
    ("spiral", {"width": 6.0, "spacing": 2.1, "turns": 2}, 1.2e-9),
    ("transformer", {"width": 10.0, "spacing": 2.5, "turns": 1}, 0.75e-9),
])
def test_winding_sized_for_an_inductance_returns_its_drawn_diameter(technology, kind, sizes, inductance):
    drawn = library.draw(kind, inductance=inductance, **sizes)
    inner = drawn.parameters["inner_diameter"]
    assert on_grid(inner, 0.01)
    reading, _, _ = deck_reading(drawn.cell, technology)
    assert reading["d"] == pytest.approx(inner, abs=0.002)
    if kind == "transformer":
        assert on_grid(drawn.parameters["secondary_width"])


def test_command_prints_the_gate_resistance_of_every_transistor_cell(capsys):
    assert buildmodule.main(["--gate-resistance"]) == 0
    lines = capsys.readouterr().out.splitlines()
    cells = {line.split()[0] for line in lines[1:]}
    table = tomllib.loads(buildmodule.DEFAULT_FILE.read_text())
    assert cells == {name for name, entry in table.items() if entry["primitive"] in parameters.REPORTED}
    row = next(line for line in lines if line.startswith("cascode_pair ") and " M1 " in line and "both ends" in line)
    figures = library.cascode_pair(**{key: value for key, value in table["cascode_pair"].items()
                                      if key != "primitive"})
    assert float(row.split()[-2]) == pytest.approx(figures.parameters["gate_resistance"]["M1"]["both_ends"], abs=1e-3)
    assert float(row.split()[-1]) == pytest.approx(figures.gate_resistance(125.0)["M1"]["both_ends"], abs=1e-3)


def test_gate_table_of_a_missing_or_garbled_file_fails(tmp_path, capsys):
    assert buildmodule.main(["--gate-resistance", "--parameters", str(tmp_path / "none.toml")]) == 1
    garbled = tmp_path / "mine.toml"
    garbled.write_text('[pair]\nprimitive = "cascode_pair"\nm1_fingers = 2.5\n')
    assert buildmodule.main(["--gate-resistance", "--parameters", str(garbled)]) == 1
    assert "m1_fingers" in capsys.readouterr().err
