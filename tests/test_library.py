# ======================================================================
# test_library.py  Entry point, netlists and command line of russet.layout
# ======================================================================

import gc
import math

import klayout.db as db
import pytest

from geometry import deck_reading, region
from russet import layout as library
from russet.layout import build as buildmodule
from russet.layout import mim
from russet.layout.canvas import LayoutError, new_layout
from russet.layout.primitive import Device
from russet.models import spiral as model_library

CELLS = ["cascode_pair", "guard_ring", "bias_mirror", "mim_array", "rppd_resistor", "spiral_ls", "transformer_t1",
         "cascode_pair_mixer", "guard_ring_switch", "bias_mirror_mixer", "mim_array_switch", "rppd_resistor_switch",
         "spiral_3n", "transformer_balun"]
SECONDS = CELLS[7:]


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

@pytest.mark.parametrize("name", ["cascode_pair", "cascode_pair_mixer"])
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


@pytest.mark.parametrize("name", ["guard_ring", "guard_ring_switch"])
def test_guard_ring_netlist_matches_the_gates(cells, name, technology):
    drawn = cells[name]
    (nodes, model, values), = netlist_devices(drawn.netlist()).values()
    gates = gate_rows(drawn.cell, technology)
    assert values["ng"] == len(gates) == drawn.parameters["fingers"]
    assert values["w"] == pytest.approx(sum(gate[3] for gate in gates))
    assert {gate[2] for gate in gates} == {values["l"]}


@pytest.mark.parametrize("name", ["bias_mirror", "bias_mirror_mixer"])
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


@pytest.mark.parametrize("name", ["mim_array", "mim_array_switch"])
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


@pytest.mark.parametrize("name", ["rppd_resistor", "rppd_resistor_switch"])
def test_rppd_netlist_matches_the_bodies(cells, name, technology):
    drawn = cells[name]
    devices = netlist_devices(drawn.netlist())
    blocks = sorted((polygon.bbox() for polygon in region(drawn.cell, technology, "EXTBlock").merged().each()),
                    key=lambda box: box.left)
    bodies = [polygon.bbox() for polygon in region(drawn.cell, technology, "PolyRes").merged().each()]
    assert len(blocks) == len(devices)
    for block, (instance, (nodes, model, values)) in zip(blocks, devices.items()):
        inside = [body for body in bodies if block.contains(body.center())]
        assert model == "rppd" and values["b"] == 0 and values["m"] == 1
        assert {body.width() / 1000 for body in inside} == {values["w"]}
        assert sum(body.height() for body in inside) / 1000 == pytest.approx(values["l"])
        assert nodes == (f"{instance[1:]}_A", f"{instance[1:]}_B", "VSS")


@pytest.mark.parametrize("name", ["spiral_ls", "spiral_3n", "transformer_t1", "transformer_balun"])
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


def test_command_lists_the_primitives(capsys):
    assert buildmodule.main(["--list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == list(library.PRIMITIVES)
    assert "inductance" in lines[-2] and "inductance" in lines[-1]


@pytest.mark.parametrize("name", SECONDS)
def test_second_sizes_are_off_the_design_point(cells, name):
    first = cells[name.rsplit("_", 1)[0] if not name.startswith(("spiral", "transformer")) else
                  {"spiral_3n": "spiral_ls", "transformer_balun": "transformer_t1"}[name]]
    assert cells[name].kind == first.kind
    assert cells[name].netlist().split("\n", 2)[2] != first.netlist().split("\n", 2)[2]
