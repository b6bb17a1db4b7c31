# ======================================================================
# test_mim.py  cap_cmim array against the kit model, its rules and its schematic
# ======================================================================

import math
import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from geometry import build as draw, cell_parameters, region
from russet.layout import build as buildmodule
from russet.layout import mim
from russet.layout.canvas import GRID_UM, LayoutError, new_layout

CORNER_FILE = "libs.tech/ngspice/models/cornerCAP.lib"
MODEL_FILE  = "libs.tech/ngspice/models/capacitors_mod.lib"


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_model(kit_folder):
    """Area and edge terms of cap_cmim at cap_typ, read here from the kit's files apart from russet."""
    corner = (kit_folder / CORNER_FILE).read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corner, re.M | re.S).group(1)
    area = float(re.search(r"^\.param cap_carea\s*=\s*(\S+)", typical, re.M).group(1))
    core = re.search(r"^\.model cmim_core C \(([^)]*)\)", (kit_folder / MODEL_FILE).read_text(), re.M).group(1)
    assert "CJ=cap_carea" in core.split()
    edge = float(re.search(r"\bCJSW=(\S+)", core).group(1))
    return area, edge


@pytest.fixture(scope="module")
def design(root):
    return cell_parameters(root / "designs/primitives.toml", "mim_array")


@pytest.fixture(scope="module")
def cdec(root):
    with open(root / "designs/lna.toml", "rb") as handle:
        return tomllib.load(handle)["supply"]["cdec"]


@pytest.fixture(scope="module")
def drawn(design):
    layout, cell = draw("mim_array", design)
    _, record = mim.mim_array(new_layout(), **design)
    return layout, cell, record



def texts(cell, technology, name):
    layer, datatype = technology.layer(name)
    index = cell.layout().find_layer(layer, datatype)
    found = {}
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found[text.string] = db.Point(text.x, text.y)
            shapes.next()
    return found


def um(value, layout):
    return round(value * layout.dbu, 6)


def units_of(cell, technology):
    return list(region(cell, technology, "MIM").merged().each())


def model_capacitance(area, edge, width, length, count):
    return count * (area * width * length + 2 * edge * (width + length))


def grid_step(area, edge, side, count):
    """Half the change of the array's capacitance for one grid step of a square unit's side."""
    return count * (model_capacitance(area, edge, side + GRID_UM, side + GRID_UM, 1)
                    - model_capacitance(area, edge, side, side, 1)) / 2


# ----------------------------------------------------------------------
# The kit model
# ----------------------------------------------------------------------

def test_generator_reads_the_kit_model(technology, kit_model):
    model = mim.cmim_model(technology)
    assert (model.area_f_per_um2, model.edge_f_per_um) == pytest.approx(kit_model, rel=1e-12)
    # the 1.5 fF/um2 of the kit's documentation, as the model file holds it
    assert kit_model[0] * 1e15 == pytest.approx(1.5)


def test_model_is_refused_when_the_kit_changes_its_scaling(kit_folder):
    corner = (kit_folder / CORNER_FILE).read_text()
    text = (kit_folder / MODEL_FILE).read_text()
    assert mim.parse_cmim_model(text, corner).area_f_per_um2 > 0
    with pytest.raises(mim.KitError, match="sf"):
        mim.parse_cmim_model(text.replace(".param sf=1E-6", ".param sf=1"), corner)
    with pytest.raises(mim.KitError, match="cap_fast"):
        mim.parse_cmim_model(text, corner, corner="cap_fast")


# ----------------------------------------------------------------------
# CDEC test cell
# ----------------------------------------------------------------------

def test_drawn_area_gives_cdec_within_the_grid(technology, kit_model, drawn, cdec, design):
    layout, cell, record = drawn
    pieces = units_of(cell, technology)
    assert len(pieces) == design["rows"] * design["columns"] == record.count
    area = sum(piece.area() for piece in pieces) * layout.dbu ** 2
    perimeter = sum(piece.perimeter() for piece in pieces) * layout.dbu
    capacitance = kit_model[0] * area + kit_model[1] * perimeter
    assert capacitance == pytest.approx(record.capacitance, rel=1e-9)
    assert area == pytest.approx(record.area_um2, rel=1e-9)
    assert abs(capacitance - cdec) <= grid_step(*kit_model, record.unit_width, record.count)
    # the design table holds the unit that the generator chooses for CDEC itself
    _, solved = mim.mim_array(new_layout(), rows=design["rows"], columns=design["columns"], capacitance=cdec)
    assert (solved.unit_width, solved.unit_length) == (design["unit_width"], design["unit_length"])


def test_every_unit_has_the_drawn_size(technology, drawn, design):
    layout, cell, record = drawn
    for piece in units_of(cell, technology):
        assert piece.is_box()
        box = piece.bbox()
        assert (um(box.width(), layout), um(box.height(), layout)) == (design["unit_width"], design["unit_length"])


def test_kit_model_in_ngspice_gives_the_recorded_capacitance(tmp_path, kit_folder, drawn):
    """The record against cap_cmim itself, at 1 MHz where its 55 mohm are nothing."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    _, _, record = drawn
    deck = tmp_path / "cmim.cir"
    deck.write_text(f"""* cap_cmim array
.lib {kit_folder / CORNER_FILE} cap_typ
V1 p 0 dc 0 ac 1
X1 p 0 cap_cmim w={record.unit_width}u l={record.unit_length}u m={record.count}
.control
ac lin 1 1meg 1meg
let c = imag(-i(V1))/(2*pi*1e6)
print c
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    found = re.search(r"^c\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    assert float(found.group(1)) == pytest.approx(record.capacitance, rel=1e-5)


# ----------------------------------------------------------------------
# Plates
# ----------------------------------------------------------------------

def check_plates(technology, cell, record):
    layout = cell.layout()
    dbu = layout.dbu
    rule = technology.rule

    # nothing but Vmim inside a MIM joins TopMetal1 to Metal5
    assert region(cell, technology, "TopVia1").is_empty()
    assert region(cell, technology, "Via4").is_empty()
    vmim = region(cell, technology, "Vmim")
    mims = region(cell, technology, "MIM")
    assert (vmim - mims).is_empty()

    labels = {**texts(cell, technology, "TopMetal1.text"), **texts(cell, technology, "Metal5.text")}
    assert set(labels) == {"PLUS", "MINUS"}
    top = region(cell, technology, "TopMetal1").merged()
    bottom = region(cell, technology, "Metal5").merged()
    plus = top.interacting(db.Region(db.Box(labels["PLUS"], labels["PLUS"]).enlarged(1, 1)))
    minus = bottom.interacting(db.Region(db.Box(labels["MINUS"], labels["MINUS"]).enlarged(1, 1)))
    assert plus.count() == 1 and minus.count() == 1
    # one piece of each metal: no stray plate
    assert top.count() == 1 and bottom.count() == 1

    # pins on their plates
    for box, plate, name in ((record.plus, plus, "TopMetal1.pin"), (record.minus, minus, "Metal5.pin")):
        pin = region(cell, technology, name)
        assert pin.count() == 1
        assert tuple(um(v, layout) for v in (pin.bbox().left, pin.bbox().bottom, pin.bbox().right, pin.bbox().top)) == box
        assert (pin - plate).is_empty()

    pieces = list(mims.merged().each())
    assert len(pieces) == record.count
    inset = round(rule("MIM.d") / dbu)
    for piece in pieces:
        unit = db.Region(piece)
        cuts = vmim.interacting(unit)
        # top plate: Vmim cuts kept MIM.d inside, all under the PLUS sheet
        assert not cuts.is_empty()
        assert (cuts - unit.sized(-inset)).is_empty()
        assert (cuts - plus).is_empty()
        # bottom plate: the MINUS sheet encloses the MIM by MIM.c
        assert (unit.sized(round(rule("MIM.c") / dbu)) - minus).is_empty()


def test_every_unit_reaches_both_ports(technology, drawn):
    _, cell, record = drawn
    check_plates(technology, cell, record)


@pytest.mark.parametrize("parameters", [
    {"rows": 2, "columns": 3, "unit_width": 10.0, "unit_length": 21.5, "terminal_width": 1.64},
    {"rows": 3, "columns": 1, "unit_width": 1.145, "unit_length": 1.14},
    {"rows": 1, "columns": 1, "capacitance": 0.786e-12},
])
def test_other_arrays_reach_both_ports(technology, parameters):
    layout = new_layout()
    cell, record = mim.mim_array(layout, **parameters)
    check_plates(technology, cell, record)


def test_a_lone_narrow_column_keeps_topmetal1_wide(technology):
    layout = new_layout()
    cell, _ = mim.mim_array(layout, rows=1, columns=1, unit_width=1.14, unit_length=1.145)
    sheet = region(cell, technology, "TopMetal1").merged()
    assert sheet.bbox().width() * cell.layout().dbu >= technology.rule("TM1.a") - 1e-9


# ----------------------------------------------------------------------
# Range of capacitance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("target, rows, columns", [
    (0.1e-12, 1, 1), (0.786e-12, 1, 1), (0.786e-12, 2, 2), (20e-12, 4, 4), (20e-12, 6, 6), (30e-12, 4, 4),
])
def test_requested_capacitance_within_the_grid(technology, kit_model, target, rows, columns):
    layout = new_layout()
    cell, record = mim.mim_array(layout, rows=rows, columns=columns, capacitance=target)
    pieces = units_of(cell, technology)
    assert len(pieces) == rows * columns
    dbu = layout.dbu
    area = sum(piece.area() for piece in pieces) * dbu ** 2
    perimeter = sum(piece.perimeter() for piece in pieces) * dbu
    capacitance = kit_model[0] * area + kit_model[1] * perimeter
    assert record.requested == target
    assert capacitance == pytest.approx(record.capacitance, rel=1e-9)
    assert abs(capacitance - target) <= grid_step(*kit_model, record.unit_width, record.count)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def build(**parameters):
    return mim.mim_array(new_layout(), **parameters)


def test_unit_side_just_below_mim_a_is_refused(technology):
    least = technology.rule("MIM.a")
    build(rows=1, columns=1, unit_width=least, unit_length=2.0)
    with pytest.raises(LayoutError, match=r"MIM\.a"):
        build(rows=1, columns=1, unit_width=round(least - GRID_UM, 3), unit_length=2.0)
    with pytest.raises(LayoutError, match=r"MIM\.a"):
        build(rows=1, columns=1, unit_width=2.0, unit_length=round(least - GRID_UM, 3))


def test_unit_area_just_below_mim_f_is_refused(technology):
    least = technology.rule("MIM.a")
    assert least * least < technology.rule("MIM.f") < least * (least + GRID_UM)
    build(rows=1, columns=1, unit_width=least, unit_length=round(least + GRID_UM, 3))
    with pytest.raises(LayoutError, match=r"MIM\.f"):
        build(rows=1, columns=1, unit_width=least, unit_length=least)


def test_unit_area_just_above_mim_g_is_refused(technology):
    side = math.sqrt(technology.rule("MIM.g"))
    assert side == pytest.approx(75.0)
    build(rows=1, columns=1, unit_width=side, unit_length=side)
    with pytest.raises(LayoutError, match=r"MIM\.g"):
        build(rows=1, columns=1, unit_width=side, unit_length=side + GRID_UM)


def test_array_area_just_above_mim_gr_is_refused(technology):
    # 6 x 6 units: the largest square on the grid that MIM.gR allows, and one step more
    side = math.floor(math.sqrt(technology.rule("MIM.gR") / 36) / GRID_UM) * GRID_UM
    build(rows=6, columns=6, unit_width=round(side, 3))
    with pytest.raises(LayoutError, match=r"MIM\.gR"):
        build(rows=6, columns=6, unit_width=round(side + GRID_UM, 3))


def test_off_grid_unit_is_refused():
    with pytest.raises(LayoutError, match="grid"):
        build(rows=2, columns=2, unit_width=10.002, unit_length=10.0)
    with pytest.raises(LayoutError, match="grid"):
        build(rows=2, columns=2, unit_width=10.0, unit_length=10.0025)


def test_counts_past_the_generator_are_refused():
    build(rows=mim.MAX_SIDE, columns=mim.MAX_SIDE, unit_width=2.0)
    for rows, columns in ((0, 4), (4, 0), (mim.MAX_SIDE + 1, 1), (1, mim.MAX_SIDE + 1), (-1, 4)):
        with pytest.raises(LayoutError, match="count"):
            build(rows=rows, columns=columns, unit_width=2.0)


def test_capacitance_past_the_unit_limits_is_refused():
    # 0.05 pF as 36 units is under MIM.a each; 30 pF in one unit is over MIM.g
    with pytest.raises(LayoutError, match=r"MIM\.a"):
        build(rows=6, columns=6, capacitance=0.05e-12)
    with pytest.raises(LayoutError, match=r"MIM\.g"):
        build(rows=1, columns=1, capacitance=30e-12)


def test_terminal_just_below_tm1_a_is_refused(technology):
    least = technology.rule("TM1.a")
    build(rows=1, columns=1, unit_width=5.0, terminal_width=least)
    with pytest.raises(LayoutError, match=r"TM1\.a"):
        build(rows=1, columns=1, unit_width=5.0, terminal_width=round(least - GRID_UM, 3))


# ----------------------------------------------------------------------
# Garbled parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("parameters", [
    {"rows": "four", "unit_width": 10.0},
    {"rows": 4.5, "unit_width": 10.0},
    {"rows": True, "unit_width": 10.0},
    {"columns": None, "unit_width": 10.0},
    {"unit_width": "28.8u"},
    {"unit_width": float("nan")},
    {"unit_width": -10.0},
    {"unit_width": 10.0, "unit_length": [10.0]},
    {"capacitance": "20p"},
    {"capacitance": 0.0},
    {"capacitance": 20e-12, "unit_width": 10.0},
    {},
    {"unit_width": 10.0, "terminal_width": "wide"},
])
def test_garbled_parameter_is_refused(parameters):
    with pytest.raises(LayoutError):
        build(**parameters)


def test_garbled_design_table_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    for table in ('[mim_array]\nrows = "four"\nunit_width = 10.0\n',
                  "[mim_array]\nprimitive = \"mim_array\"\nrows = 4\nunit_widht = 10.0\n",
                  "[mim_array]\nprimitive = \"mim_array\"\nrows = = 4\n"):
        design.write_text(table)
        assert buildmodule.main(["mim_array", "--parameters", str(design), "--output", str(tmp_path)]) == 1
        assert "mim_array" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds"))


# ----------------------------------------------------------------------
# Schematic against the drawn units
# ----------------------------------------------------------------------

def micro(text):
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def test_schematic_carries_the_drawn_sizes(root, drawn):
    _, _, record = drawn
    text = (root / "build/xschem/mim_array.spice").read_text()
    assert re.search(r"^\**\.subckt mim_array PLUS MINUS\s*$", text, re.M), "ports: top plate first, then bottom"
    devices = [line.split() for line in text.splitlines() if re.match(r"^X", line)]
    assert len(devices) == 1
    words = devices[0]
    values = dict(word.split("=", 1) for word in words if "=" in word)
    assert words[1:3] == ["PLUS", "MINUS"]
    assert words[3] == mim.MODEL
    assert micro(values["w"]) == pytest.approx(record.unit_width, abs=1e-9)
    assert micro(values["l"]) == pytest.approx(record.unit_length, abs=1e-9)
    assert int(values["m"]) == record.count
