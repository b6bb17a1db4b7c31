# ======================================================================
# test_survivors.py  Checks for mutants the other tests let through
# ======================================================================

import json
import math
import os
import re
import tomllib
from types import SimpleNamespace

import klayout.db as db
import numpy
import pytest

from geometry import region
from russet import design as designs
from russet import layout as library
from russet import tech
from russet.analysis import AnalysisError, amplifier, design_point, devices, inductors, winding
from russet.layout import inductor, mim, paths
from russet.layout.canvas import LayoutError, new_layout
from russet.layout.winding import spiral as drawn_spiral
from russet.models import ModelError, partial
from russet.models import spiral as model_library
from russet.models.winding import solve

CASES = os.path.join(os.path.dirname(__file__), "cases")
with open(os.path.join(CASES, "lna_hand_model.toml"), "rb") as handle:
    ELEMENTS = tomllib.load(handle)["elements"]

DEVICE  = dict(gm=27e-3, gmb=3e-3, gds=1.6e-3, cgs=140e-15, cgd=81e-15, cgb=8.5e-15, csb=50e-15, cdb=39e-15)
DEVICES = {"m1": dict(DEVICE), "m2": dict(DEVICE)}


@pytest.fixture(scope="module")
def fixture():
    return devices.load_fixture()


# ----------------------------------------------------------------------
# Shunt elements of the amplifier
# ----------------------------------------------------------------------

BAD_SHUNTS = [0.0, 0j, float("nan"), complex(float("nan"), 1.0), float("inf"), complex(0.0, float("-inf")),
              "50", True, False]


@pytest.mark.parametrize("bad", BAD_SHUNTS, ids=repr)
def test_bad_shunt_element_is_refused(bad):
    # harness_resonance builds no network, so only the element check stands in the way here
    elements = {**ELEMENTS, "lharness": 1e-9, "cdec": 20e-12}
    assert amplifier.harness_resonance(elements) > 0
    with pytest.raises(AnalysisError, match="elements: shunt_d"):
        amplifier.harness_resonance({**elements, "shunt_d": bad})
    with pytest.raises(AnalysisError, match="elements: shunt_d"):
        amplifier.analyse(2.4e9, {**ELEMENTS, "shunt_d": bad}, DEVICES)


# ----------------------------------------------------------------------
# Report of the bias path
# ----------------------------------------------------------------------

def test_report_prints_the_hand_figures_of_each_corner(fixture, capsys):
    assert devices.main(["--report", str(devices.FIXTURE)]) == 0
    printed = capsys.readouterr().out

    # the current table comes first, so the first row of each corner is its own
    rows = {}
    for line in printed.splitlines():
        fields = line.split()
        if fields and fields[0] in fixture["values"]:
            rows.setdefault(fields[0], [float(field) for field in fields[1:]])
    assert set(rows) == set(devices.corners())

    for name, row in rows.items():
        hand = devices.hand_corner(fixture, name)
        spice = fixture["values"][name]
        expected = [hand["reference_current"] * 1e3, spice["reference_current"] * 1e3,
                    hand["m1_current"] * 1e3, spice["m1_current"] * 1e3,
                    hand["supply_current"] * 1e3, hand["worst_current"] * 1e3, spice["supply_current"] * 1e3]
        assert row[:7] == pytest.approx(expected, abs=0.0006), name
        assert row[7] == pytest.approx(hand["filter_corner"] / 1e6, abs=0.006), name


# ----------------------------------------------------------------------
# Fixture missing a locked corner
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125"])
def test_locked_corner_missing_from_the_fixture_is_refused(fixture, name):
    partial = json.loads(json.dumps(fixture))
    del partial["values"][name]
    assert name in devices.corners()
    with pytest.raises(AnalysisError, match=f"fixture has no corner '{name}'"):
        devices.hand_corner(partial, name)
    with pytest.raises(AnalysisError, match=f"fixture has no corner '{name}'"):
        devices.small_signal(partial, name)
    with pytest.raises(AnalysisError, match=f"fixture has no corner '{name}'"):
        devices.report(partial)


# ----------------------------------------------------------------------
# Bias filter limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner_hz, flagged", [(4.99e6, False), (5.01e6, True)])
def test_bias_filter_limit_is_5_mhz(fixture, corner_hz, flagged):
    assert devices.FILTER_LIMIT == 5e6
    hand = {name: dict(entry, filter_corner=corner_hz) for name, entry in devices.hand_model(fixture).items()}
    notes = devices.bias_notes(fixture, hand)
    assert len(notes) == (len(hand) if flagged else 0)
    assert all("not below 5 MHz" in note for note in notes)


# ----------------------------------------------------------------------
# Pitch of the MIM units
# ----------------------------------------------------------------------

def test_mim_units_sit_two_mim_c_apart(technology):
    # MIM.c = 0.6 um sets the gap of 1.2 um, because twice it is above MIM.b = 0.6 um
    assert technology.rule("MIM.c") == pytest.approx(0.6)
    assert technology.rule("MIM.b") == pytest.approx(0.6)
    width, length, gap = 10.0, 8.0, 1.2

    layout = new_layout()
    cell, record = mim.mim_array(layout, rows=2, columns=3, unit_width=width, unit_length=length)
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(cell, technology, "MIM").merged().each()]
    assert len(boxes) == 6
    assert all(box.width() == pytest.approx(width) and box.height() == pytest.approx(length) for box in boxes)

    lefts = sorted({round(box.left, 6) for box in boxes})
    bottoms = sorted({round(box.bottom, 6) for box in boxes})
    assert len(lefts) == 3 and len(bottoms) == 2
    assert [right - left for left, right in zip(lefts, lefts[1:])] == pytest.approx([width + gap] * 2)
    assert bottoms[1] - bottoms[0] == pytest.approx(length + gap)


# ----------------------------------------------------------------------
# Windings stacked twice
# ----------------------------------------------------------------------

def test_winding_under_a_stacked_winding_is_refused():
    table = {"lp":   {"layer": "TopMetal2", "width_um": 14.9, "spacing_um": 2.1, "turns": 2},
             "lsec": {"layer": "TopMetal1", "turns": 4, "under": "lp"},
             "ls":   {"layer": "TopMetal1", "turns": 8, "under": "lsec"},
             "la":   {"layer": "TopMetal2", "width_um": 14.1, "spacing_um": 2.1, "turns": 3},
             "ln":   {"layer": "TopMetal2", "width_um": 15.2, "spacing_um": 2.1, "turns": 3}}
    with pytest.raises(designs.DesignError, match="ls lies under lsec, which is stacked itself"):
        designs.check_windings(table)
    table["ls"] = {"layer": "TopMetal2", "width_um": 12.3, "spacing_um": 2.1, "turns": 2}
    assert designs.check_windings(table)["lsec"]["under"] == "lp"


# ----------------------------------------------------------------------
# Spacing of the model at the rule
# ----------------------------------------------------------------------

def test_model_takes_a_spacing_exactly_at_the_rule(technology):
    least = technology.rule("TM2.b")
    assert least == 2.0
    found = model_library.values("inductor2", technology, w=8e-6, s=least * 1e-6, d=150e-6, nr_r=2)
    assert found["lsum"] > 0
    with pytest.raises(ModelError, match="s below TM2.b"):
        model_library.values("inductor2", technology, w=8e-6, s=(least - 0.005) * 1e-6, d=150e-6, nr_r=2)


# ----------------------------------------------------------------------
# Drawn winding of refused parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("w, s, d, nr_r, match", [(8.0, 2.1, 20.0, 2, "below the kit's minimum"),
                                                  (1.0, 2.1, 150.0, 2, "below TM2.a"),
                                                  (8.0, 2.1, 150.0, 0, "at least 1")])
def test_drawn_refuses_what_the_generator_cannot_draw(w, s, d, nr_r, match):
    with pytest.raises(LayoutError, match=match):
        inductor.drawn(w, s, d, nr_r)


# ----------------------------------------------------------------------
# Drawn inner diameter against its inductance
# ----------------------------------------------------------------------

# LS at 121.5, 122.0, 120.8 and 120.3 um gives +0.32, +0.79, -0.34 and -0.81 % against 0.931 nH
@pytest.mark.parametrize("inner, refused", [(121.5, False), (122.0, True), (120.8, False), (120.3, True)])
def test_drawn_inner_diameter_just_past_the_tolerance_is_refused(tmp_path, root, technology, inner, refused):
    text = (root / "designs/lna.toml").read_text()
    assert text.count("inner_um = 121.16") == 1
    path = tmp_path / "lna.toml"
    path.write_text(text.replace("inner_um = 121.16", f"inner_um = {inner:.2f}"))

    # keep the case just past the limit should the model move
    offset = design_point.estimate(drawn_spiral("TopMetal2", 13.4, 2.1, inner, 2, technology=technology)) / 0.931e-9 - 1
    assert (0.005 < abs(offset) < 0.01) if refused else (abs(offset) < 0.005)

    if refused:
        with pytest.raises(AnalysisError, match="design ls = 0.931 nH, but the drawn winding gives"):
            design_point.read_design(path)
    else:
        assert design_point.read_design(path)["windings"]["ls"]["inner_um"] == inner


# ----------------------------------------------------------------------
# Skin-effect ladder of the model study
# ----------------------------------------------------------------------

MU0 = 4e-7 * math.pi


def _skin_by_hand(conductor, frequency):
    depth = math.sqrt(conductor.sheet_ohm * conductor.thickness_um * 1e-6 / (math.pi * frequency * MU0))
    ratio = conductor.thickness_um * 1e-6 / depth
    return ratio / (1 - math.exp(-ratio))


def test_study_ladder_rows_follow_the_skin_factor_of_their_layer(technology):
    lines = inductors.study().splitlines()
    assert lines[0].startswith("Skin-effect ladder")
    rows = {fields[0]: fields for fields in (line.split() for line in lines[2:5])}
    assert list(rows) == ["TopMetal2", "TopMetal1", "Metal5"]
    centre = math.sqrt(2.4e9 * 5.2e9)
    band = numpy.geomspace(*model_library.FIT_BAND_HZ, model_library.FIT_POINTS)

    for layer, fields in rows.items():
        corners = numpy.array([float(value) for value in fields[1:4]]) * 1e9
        weights = numpy.array([float(value) for value in fields[4:7]])
        largest, low, high = (float(value.rstrip("%")) / 100 for value in fields[7:10])
        per_ohm = float(fields[10].removesuffix("pH/ohm")) * 1e-12
        conductor = technology.conductor(layer)

        def factor(frequency):
            ratio = 1j * frequency / corners
            return complex(1 + numpy.sum(weights * ratio / (1 + ratio)))

        def error(frequency):
            return factor(frequency).real / _skin_by_hand(conductor, frequency) - 1

        # the ladder rebuilt from the printed row holds to 4e-5 of the printed errors
        assert error(2.4e9) == pytest.approx(low, abs=1e-4), layer
        assert error(5.2e9) == pytest.approx(high, abs=1e-4), layer
        assert max(abs(error(frequency)) for frequency in band) == pytest.approx(largest, abs=1e-4), layer
        assert largest <= model_library.FIT_LIMIT
        assert factor(centre).imag / (2 * math.pi * centre) == pytest.approx(per_ohm, abs=0.01e-12), layer


# ----------------------------------------------------------------------
# Turn widths of the loss table
# ----------------------------------------------------------------------

LOSS_WIDTHS_UM = [6.0, 8.0, 10.0, 12.0, 15.0]

# widths of each row whose solved inner diameter falls outside the generator's range
UNREACHED_UM = {(2e-9, 2): [], (2e-9, 3): [8.0, 10.0, 12.0, 15.0], (5e-9, 3): [], (5e-9, 4): [12.0, 15.0],
                (10e-9, 4): [], (10e-9, 5): [15.0]}


@pytest.mark.parametrize("layer", ["TopMetal2", "TopMetal1"])
def test_loss_table_holds_the_loss_at_its_five_widths(technology, layer):
    rows = winding.loss_table(layer, technology)
    assert [(target, turns) for target, turns, _ in rows] == list(UNREACHED_UM)
    for target, turns, cells in rows:
        assert list(cells) == LOSS_WIDTHS_UM
        assert [width for width, pair in cells.items() if pair is None] == UNREACHED_UM[(target, turns)]
        for width in LOSS_WIDTHS_UM:
            if cells[width] is None:
                continue
            expected = [solve(target, layer, width, 2.1, turns, temp_c, technology=technology).loss
                        for temp_c in (27.0, 125.0)]
            assert cells[width] == pytest.approx(expected, rel=1e-12), (target, turns, width)
        cold = [pair[0] for pair in cells.values() if pair is not None]
        assert cold == sorted(cold, reverse=True)


# ----------------------------------------------------------------------
# Default width of the guard ring
# ----------------------------------------------------------------------

def _hole_box(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index))).bbox()


def _outermost(cell, technology, name):
    return max(region(cell, technology, name).merged().each(), key=lambda polygon: polygon.bbox().area())


@pytest.mark.parametrize("name", ["Activ", "Metal1"])
def test_guard_ring_is_drawn_half_a_micron_wide_by_default(technology, name):
    bare = library.guard_ring(strip=False)
    dbu = bare.layout.dbu
    # on Metal1 the joined gate bars close a loop of their own inside the ring
    ring = _outermost(bare.cell, technology, name)
    assert ring.holes() == 1
    outer, inner = ring.bbox(), _hole_box(ring, 0)
    sides = [inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top]
    assert [side * dbu for side in sides] == pytest.approx([0.5] * 4)
    assert bare.parameters["ring_width"] == 0.5

    # the tie strip takes the ring width too
    striped = library.guard_ring()
    ring = _outermost(striped.cell, technology, name)
    assert ring.holes() == 2
    lower, upper = sorted((_hole_box(ring, index) for index in range(2)), key=lambda box: box.bottom)
    assert (upper.bottom - lower.top) * dbu == pytest.approx(0.5)


# ----------------------------------------------------------------------
# Via of the stack file without its layers
# ----------------------------------------------------------------------

TOPVIA1 = tech.Via("TopVia1", "Metal5", "TopMetal1", 0.1764, 2.2)


def _kit_copy(folder, kit_folder, via, key):
    """A kit folder of links to the kit's files, its stack file a copy with one field of one VIA taken out."""
    root = folder / "ihp-sg13g2"
    for relative in (tech.LAYER_FILE, *tech.RULE_FILES, tech.PROCESS_FILE):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        (root / relative).symlink_to(kit_folder / relative)
    lines = (kit_folder / tech.STACK_FILE).read_text(errors="replace").splitlines(keepends=True)
    (number,) = [index for index, line in enumerate(lines, 1) if re.match(rf"VIA\s+{via}\s*{{", line)]
    if key is not None:
        garbled = re.sub(rf"\s{key}=\S+", "", lines[number - 1])
        assert garbled != lines[number - 1] and f"{key}=" not in garbled
        lines[number - 1] = garbled
    (root / tech.STACK_FILE).parent.mkdir(parents=True, exist_ok=True)
    (root / tech.STACK_FILE).write_text("".join(lines))
    return number


@pytest.mark.parametrize("via, key", [("TopVia1", "FROM"), ("TopVia1", "TO"), ("Via1", "FROM")])
def test_via_without_its_layers_is_a_kit_error(tmp_path, kit_folder, via, key):
    number = _kit_copy(tmp_path, kit_folder, via, key)
    technology = tech.Technology("ihp-sg13g2", pdk_root=str(tmp_path))
    with pytest.raises(tech.KitError, match=rf"^{re.escape(tech.STACK_FILE)}:{number}: {key} missing$"):
        technology.stack


def test_kit_copy_of_whole_vias_is_read(tmp_path, kit_folder):
    _kit_copy(tmp_path, kit_folder, "TopVia1", None)
    assert tech.Technology("ihp-sg13g2", pdk_root=str(tmp_path)).stack.vias["TopVia1"] == TOPVIA1


# ----------------------------------------------------------------------
# Sizes of unequal length for a bar's self inductance
# ----------------------------------------------------------------------

def test_filament_self_refuses_sizes_of_unequal_length():
    shorter, longer = [1.0, 2.0], [0.5, 1.0, 2.0]
    for width, thickness in ((shorter, longer), (longer, shorter)):
        with pytest.raises(ModelError, match="do not match"):
            partial.filament_self(10.0, width, thickness)
    with pytest.raises(ModelError, match="do not match"):
        partial.filament_self([10.0, 20.0, 30.0], shorter, 1.0)

    found = partial.filament_self(10.0, shorter, [0.5, 1.0])
    assert list(found) == pytest.approx([partial.filament_self(10.0, 1.0, 0.5), partial.filament_self(10.0, 2.0, 1.0)])


# ----------------------------------------------------------------------
# Fixture written into a new folder
# ----------------------------------------------------------------------

def test_write_makes_the_missing_folders_of_the_fixture(tmp_path, fixture):
    target = tmp_path / "missing" / "deeper" / "values.json"
    assert not target.parent.parent.exists()
    assert devices.main(["--write", str(target)]) == 0
    written = json.loads(target.read_text())
    assert set(written) == set(fixture)
    assert list(written["values"]) == list(devices.corners())


# ----------------------------------------------------------------------
# Winding whose links loop
# ----------------------------------------------------------------------

class _CountedLinks(dict):
    """Links that end a walk with an assertion after LIMIT look-ups, so a walk without a guard stops."""

    LIMIT = 20

    def __init__(self):
        super().__init__()
        self.lookups = 0

    def __getitem__(self, key):
        self.lookups += 1
        if self.lookups > self.LIMIT:
            raise AssertionError(f"the walk followed {self.LIMIT} links without an end")
        return super().__getitem__(key)


def _two_pieces():
    # one ring of 55 um half width, a piece on the top flat (a to b) and one on the bottom flat (c to d), in nm
    rings = SimpleNamespace(turns=1, width=10000, inside=[50000], inside_diagonal=[70000], outside_diagonal=[80000])
    found = paths._Winding(SimpleNamespace(rings=rings, crossings=[]), "TopMetal2", "TopMetal1")
    found.links = _CountedLinks()
    for key, point, direction in (("a", (-10000, 55000), (1, 0)), ("b", (10000, 55000), (-1, 0)),
                                  ("c", (10000, -55000), (-1, 0)), ("d", (-10000, -55000), (1, 0))):
        found.end(0, point, direction, key)
    found.link("b", "c", [])
    return found


def test_winding_whose_links_loop_is_refused():
    opened = _two_pieces()
    legs = opened.trace("a", "d")
    assert [leg[2][0] for leg in legs] == [(-10000, 55000), (10000, -55000)]

    looped = _two_pieces()
    looped.link("d", "a", [])
    with pytest.raises(LayoutError, match="the winding's path returns to a"):
        looped.trace("a", "LB")
    assert looped.links.lookups == 2
