# ======================================================================
# test_winding.py  Winding loss estimate against its references
# ======================================================================

import math
from types import SimpleNamespace

import pytest

from russet.analysis import AnalysisError
from russet.analysis import winding
from russet.layout import winding as geometry
from russet.layout.canvas import LayoutError
from russet.models import ModelError
from russet.models import winding as sheet
from russet.models.winding import UnreachableError
from russet.tech import KitError

MU0 = 4e-7 * math.pi

# modified Wheeler K1, K2 and monomial beta, alpha1 to alpha5 of the same paper (tables 1 and 3)
WHEELER  = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
MONOMIAL = {"square":  (1.62e-3, -1.21, -0.147, 2.40, 1.78, -0.030),
            "octagon": (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)}

# The paper gives typical errors of 2 to 3 % for each expression, so two of them agree within 5 %.
EXPRESSION_SPREAD = 0.05

# geometries with a fill ratio of 0.15 or more, where all three expressions hold
GEOMETRIES = [(6.0, 2.1, 97.82, 3), (6.0, 2.1, 127.17, 5), (10.0, 2.1, 150.12, 4),
              (15.0, 3.0, 250.0, 3), (8.0, 2.1, 161.15, 6), (12.0, 2.1, 229.14, 5)]

KIT_FACTOR = 1.5


def modified_wheeler(item):
    k1, k2 = WHEELER[item.shape]
    return k1 * MU0 * item.turns ** 2 * item.mean_um * 1e-6 / (1 + k2 * item.fill)


def monomial(item):
    beta, outer, width, mean, turns, spacing = MONOMIAL[item.shape]
    return 1e-9 * beta * (item.outer_um ** outer * item.width_um ** width * item.mean_um ** mean
                          * item.turns ** turns * item.spacing_um ** spacing)


@pytest.fixture(scope="module")
def comparison(technology):
    return {row["cell"]: row for row in winding.kit_comparison(technology)}


@pytest.fixture
def octagon(technology):
    return geometry.spiral("TopMetal2", 10.0, 2.1, 200.0, 2, technology=technology)


# geometry

def test_geometry_of_an_octagon(technology):
    item = geometry.spiral("TopMetal2", 10.0, 2.0, 200.0, 3, technology=technology)
    assert item.outer_um == pytest.approx(200 + 60 + 8)
    assert item.mean_um == pytest.approx(234.0)
    assert item.fill == pytest.approx(68 / 468)
    assert item.length_um == pytest.approx(8 * math.tan(math.pi / 8) * 3 * 234.0)


@pytest.mark.parametrize("shape, sides", [("square", 4), ("octagon", 8)])
def test_length_is_the_sum_of_the_turns(technology, shape, sides):
    item = geometry.spiral("TopMetal1", 8.0, 2.1, 150.0, 4, shape, technology=technology)
    turns = [150.0 + 8.0 + 2 * index * (8.0 + 2.1) for index in range(4)]
    assert item.length_um == pytest.approx(sum(sides * diameter * math.tan(math.pi / sides) for diameter in turns))


@pytest.mark.parametrize("width, spacing, turns, expected", [
    (2.0, 2.1, 1, 14.76), (2.0, 2.1, 2, 25.84), (5.0, 2.1, 3, 84.76),
    (10.0, 3.0, 3, 158.42), (6.0, 2.1, 4, 97.82), (8.0, 2.1, 2, 75.305)])
def test_minimum_inner_diameter_follows_the_kit(width, spacing, turns, expected):
    assert geometry.minimum_inner_diameter(width, spacing, turns) == pytest.approx(expected, abs=1e-9)


# inductance

@pytest.mark.parametrize("shape", ["square", "octagon"])
@pytest.mark.parametrize("width, spacing, inner, turns", GEOMETRIES)
def test_current_sheet_agrees_with_modified_wheeler(technology, shape, width, spacing, inner, turns):
    item = geometry.spiral("TopMetal2", width, spacing, inner, turns, shape, technology=technology)
    assert sheet.inductance(item) == pytest.approx(modified_wheeler(item), rel=EXPRESSION_SPREAD)


@pytest.mark.parametrize("shape", ["square", "octagon"])
@pytest.mark.parametrize("width, spacing, inner, turns", GEOMETRIES)
def test_current_sheet_agrees_with_monomial(technology, shape, width, spacing, inner, turns):
    item = geometry.spiral("TopMetal2", width, spacing, inner, turns, shape, technology=technology)
    assert sheet.inductance(item) == pytest.approx(monomial(item), rel=EXPRESSION_SPREAD)


@pytest.mark.parametrize("shape", ["square", "octagon"])
def test_inductance_rises_with_inner_diameter(technology, shape):
    values = [sheet.inductance(geometry.spiral("TopMetal2", 10.0, 2.1, inner, 3, shape, technology=technology))
              for inner in (150.2, 180.0, 220.0, 260.0, 300.0)]
    assert values == sorted(values) and len(set(values)) == len(values)


# resistance and skin effect

def test_dc_resistance_from_sheet_and_length(technology, octagon):
    sheet_ohm = technology.conductor("TopMetal2").sheet_ohm
    assert sheet.resistance(octagon) == pytest.approx(sheet_ohm * octagon.length_um / 10.0)


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_resistivity_is_sheet_times_thickness(technology, layer):
    conductor = technology.conductor(layer)
    assert sheet.resistivity(layer, technology) == pytest.approx(conductor.sheet_ohm * conductor.thickness_um * 1e-6)


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_skin_depth_of_a_non_magnetic_metal(technology, layer):
    depth = sheet.skin_depth_um(layer, 5.2e9, technology)
    assert depth * 1e-6 == pytest.approx(math.sqrt(sheet.resistivity(layer, technology) / (math.pi * 5.2e9 * MU0)))
    assert sheet.skin_depth_um(layer, 4 * 5.2e9, technology) == pytest.approx(depth / 2)


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_skin_effect_vanishes_at_low_frequency(technology, layer):
    item = geometry.spiral(layer, 10.0, 2.1, 200.0, 2, technology=technology)
    assert sheet.resistance(item, 1.0) == pytest.approx(sheet.resistance(item, 0.0), rel=1e-4)
    assert sheet.skin_factor(layer, 0.0, technology) == 1.0


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_skin_effect_raises_resistance_with_frequency(technology, layer):
    item = geometry.spiral(layer, 10.0, 2.1, 200.0, 2, technology=technology)
    values = [sheet.resistance(item, frequency) for frequency in (0.0, 1e8, 1e9, 2.4e9, 5.2e9, 1e10, 1e11)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_skin_factor_tends_to_thickness_over_depth(technology, layer):
    thickness = technology.conductor(layer).thickness_um
    assert sheet.skin_factor(layer, 1e13, technology) == pytest.approx(
        thickness / sheet.skin_depth_um(layer, 1e13, technology), rel=1e-6)


# temperature (DR12)

@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
@pytest.mark.parametrize("frequency", [0.0, 2.4e9, 5.2e9])
def test_resistance_at_125_c_follows_tc1(technology, layer, frequency):
    item = geometry.spiral(layer, 10.0, 2.1, 200.0, 2, technology=technology)
    tc1 = technology.conductor(layer).tc1_per_k
    assert tc1 > 0
    ratio = sheet.resistance(item, frequency, 125.0) / sheet.resistance(item, frequency, 27.0)
    assert ratio == pytest.approx(1 + 98 * tc1, rel=0.01)


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_resistance_at_minus_40_c_follows_tc1(technology, layer):
    item = geometry.spiral(layer, 10.0, 2.1, 200.0, 2, technology=technology)
    tc1 = technology.conductor(layer).tc1_per_k
    ratio = sheet.resistance(item, 0.0, -40.0) / sheet.resistance(item, 0.0, 27.0)
    assert ratio == pytest.approx(1 - 67 * tc1, rel=0.01)


def test_quality_and_loss_per_nh(octagon):
    value = sheet.inductance(octagon)
    resistance = sheet.resistance(octagon, 5.2e9, 125.0)
    assert sheet.quality(octagon, 5.2e9, 125.0) == pytest.approx(2 * math.pi * 5.2e9 * value / resistance)
    assert sheet.loss_per_nh(octagon, 5.2e9, 125.0) == pytest.approx(resistance / (value * 1e9))


# limits

@pytest.mark.parametrize("width, spacing, turns", [(2.0, 2.1, 1), (8.0, 2.1, 2), (10.0, 2.1, 3)])
def test_inner_diameter_just_below_the_minimum_is_refused(technology, width, spacing, turns):
    least = geometry.minimum_inner_diameter(width, spacing, turns)
    geometry.spiral("TopMetal2", width, spacing, least, turns, technology=technology)
    with pytest.raises(LayoutError, match="below the kit's minimum"):
        geometry.spiral("TopMetal2", width, spacing, least - 0.005, turns, technology=technology)


def test_inner_diameter_just_above_the_maximum_is_refused(technology):
    geometry.spiral("TopMetal2", 10.0, 2.1, geometry.INNER_MAX_UM, 2, technology=technology)
    with pytest.raises(LayoutError, match="largest inner diameter"):
        geometry.spiral("TopMetal2", 10.0, 2.1, geometry.INNER_MAX_UM + 0.01, 2, technology=technology)


@pytest.mark.parametrize("layer, rule", [("TopMetal2", "TM2.a"), ("TopMetal1", "TM1.a")])
def test_width_just_below_the_rule_is_refused(technology, layer, rule):
    least = technology.rule(rule)
    geometry.spiral(layer, least, 2.1, 200.0, 2, technology=technology)
    with pytest.raises(LayoutError, match=rf"below {rule}"):
        geometry.spiral(layer, least - 0.01, 2.1, 200.0, 2, technology=technology)


@pytest.mark.parametrize("layer, rule", [("TopMetal2", "TM2.b"), ("TopMetal1", "TM1.b")])
def test_spacing_just_below_the_rule_is_refused(technology, layer, rule):
    least = technology.rule(rule)
    geometry.spiral(layer, 10.0, least, 200.0, 2, technology=technology)
    with pytest.raises(LayoutError, match=rf"below {rule}"):
        geometry.spiral(layer, 10.0, least - 0.01, 200.0, 2, technology=technology)


def test_width_just_above_the_slit_rule_is_refused(technology):
    most = technology.rule("Slt.c.TM2")
    geometry.spiral("TopMetal2", most, 2.1, 280.0, 2, technology=technology)
    with pytest.raises(LayoutError, match="Slt.c.TM2"):
        geometry.spiral("TopMetal2", most + 0.01, 2.1, 280.0, 2, technology=technology)


@pytest.mark.parametrize("turns, message", [(0, "at least 1"), (-2, "at least 1"), (2.5, "not a whole number"),
                                            (math.nan, "not a whole number"), (True, "not a number"),
                                            ("3", "not a number"), (None, "turns is missing")])
def test_bad_turns_are_refused(technology, turns, message):
    with pytest.raises(LayoutError, match=message):
        geometry.spiral("TopMetal2", 10.0, 2.1, 200.0, turns, technology=technology)


def test_whole_float_turns_are_accepted(technology):
    assert geometry.spiral("TopMetal2", 10.0, 2.1, 200.0, 2.0, technology=technology).turns == 2


# missing and garbled inputs

@pytest.mark.parametrize("layer, message", [(None, "layer is missing"), (5, "not a layer name"),
                                            ("Metal5", "not a spiral layer"), ("topmetal2", "not a spiral layer")])
def test_bad_layer_is_refused(technology, layer, message):
    with pytest.raises(LayoutError, match=message):
        geometry.spiral(layer, 10.0, 2.1, 200.0, 2, technology=technology)


@pytest.mark.parametrize("name, value, message", [
    ("width_um", None, "width_um is missing"), ("width_um", "ten", "not a number"),
    ("width_um", math.nan, "not a finite number"), ("spacing_um", -2.1, "must be above 0"),
    ("inner_um", math.inf, "not a finite number"), ("inner_um", 0.0, "must be above 0")])
def test_bad_dimension_is_refused(technology, name, value, message):
    values = dict(width_um=10.0, spacing_um=2.1, inner_um=200.0)
    values[name] = value
    with pytest.raises(LayoutError, match=message):
        geometry.spiral("TopMetal2", turns=2, technology=technology, **values)


def test_unknown_shape_is_refused(technology):
    with pytest.raises(LayoutError, match="shape 'circle'"):
        geometry.spiral("TopMetal2", 10.0, 2.1, 200.0, 2, "circle", technology=technology)


@pytest.mark.parametrize("temp_c, message", [(None, "temp_c is missing"), ("hot", "not a number"),
                                             (175.1, "outside"), (-55.1, "outside")])
def test_bad_temperature_is_refused(octagon, temp_c, message):
    with pytest.raises(ModelError, match=message):
        sheet.resistance(octagon, 5.2e9, temp_c)


@pytest.mark.parametrize("frequency, message", [(None, "frequency is missing"), ("5G", "not a number"),
                                                (-1.0, "at least 0"), (math.inf, "not a finite number")])
def test_bad_frequency_is_refused(octagon, frequency, message):
    with pytest.raises(ModelError, match=message):
        sheet.resistance(octagon, frequency)


def test_zero_frequency_has_no_quality_or_skin_depth(technology, octagon):
    with pytest.raises(ModelError, match="must be above 0"):
        sheet.quality(octagon, 0.0)
    with pytest.raises(ModelError, match="must be above 0"):
        sheet.skin_depth_um("TopMetal2", 0.0, technology)


@pytest.mark.parametrize("function", [sheet.inductance, sheet.resistance, sheet.winding])
def test_something_other_than_a_spiral_is_refused(function):
    with pytest.raises(ModelError, match="is not a Spiral"):
        function({"w": 10.0})


# inner diameter for a target inductance

@pytest.mark.parametrize("layer, target, width, turns", [("TopMetal2", 2e-9, 10.0, 2), ("TopMetal1", 5e-9, 8.0, 3),
                                                         ("TopMetal2", 10e-9, 12.0, 4)])
def test_solve_reaches_the_target(technology, layer, target, width, turns):
    found = sheet.solve(target, layer, width, 2.1, turns, 125.0, technology=technology)
    assert found.inductance == pytest.approx(target, rel=1e-3)
    steps = found.spiral.inner_um / geometry.DRAWN_STEP_UM
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert found.r_dc < found.r_2g4 < found.r_5g2
    assert found.r_5g2 == pytest.approx(sheet.resistance(found.spiral, 5.2e9, 125.0))
    assert found.q_2g4 == pytest.approx(sheet.quality(found.spiral, 2.4e9, 125.0))
    assert found.q_5g2 == pytest.approx(sheet.quality(found.spiral, 5.2e9, 125.0))
    assert found.loss == pytest.approx(sheet.loss_per_nh(found.spiral, 5.2e9, 125.0))
    assert found.temp_c == 125.0


def test_solve_at_both_ends_of_the_diameter_range(technology):
    least = geometry.minimum_inner_diameter(10.0, 2.1, 2)
    smallest = sheet.inductance(geometry.spiral("TopMetal2", 10.0, 2.1, least, 2, technology=technology))
    largest = sheet.inductance(geometry.spiral("TopMetal2", 10.0, 2.1, geometry.INNER_MAX_UM, 2,
                                                technology=technology))
    # the kit's minimum lies on its 5 nm grid, and a solved diameter on the 10 nm drawing step
    assert least <= sheet.solve(smallest, "TopMetal2", 10.0, 2.1, 2, technology=technology).spiral.inner_um <= least + 0.01
    assert sheet.solve(largest, "TopMetal2", 10.0, 2.1, 2, technology=technology).spiral.inner_um == geometry.INNER_MAX_UM
    with pytest.raises(UnreachableError, match="below the .* smallest inner diameter"):
        sheet.solve(smallest * 0.999, "TopMetal2", 10.0, 2.1, 2, technology=technology)
    with pytest.raises(UnreachableError, match="above the .* largest inner diameter"):
        sheet.solve(largest * 1.001, "TopMetal2", 10.0, 2.1, 2, technology=technology)


@pytest.mark.parametrize("target, message", [(None, "target_h is missing"), ("2n", "not a number"),
                                             (0.0, "must be above 0"), (-2e-9, "must be above 0")])
def test_bad_target_is_refused(technology, target, message):
    with pytest.raises(ModelError, match=message):
        sheet.solve(target, "TopMetal2", 10.0, 2.1, 2, technology=technology)


def test_solve_refuses_bad_geometry_before_searching(technology):
    with pytest.raises(ModelError, match="below TM2.a"):
        sheet.solve(2e-9, "TopMetal2", 1.0, 2.1, 2, technology=technology)
    with pytest.raises(ModelError, match="at least 1"):
        sheet.solve(2e-9, "TopMetal2", 10.0, 2.1, 0, technology=technology)


# least and greatest picks

def test_worst_picks_the_higher_loss_in_either_order(technology):
    narrow = sheet.solve(5e-9, "TopMetal1", 6.0, 2.1, 3, technology=technology)
    wide = sheet.solve(5e-9, "TopMetal2", 15.0, 2.1, 3, technology=technology)
    assert narrow.loss > wide.loss
    assert winding.worst([narrow, wide]) is narrow
    assert winding.worst([wide, narrow]) is narrow


@pytest.mark.parametrize("windings, message", [([], "no winding"), (None, "no winding"), ([1.2], "not a Winding")])
def test_worst_refuses_bad_input(windings, message):
    with pytest.raises(AnalysisError, match=message):
        winding.worst(windings)


@pytest.mark.parametrize("widths", [(10.0, 12.0, 15.0), (15.0, 12.0, 10.0), (12.0, 15.0, 10.0)])
def test_narrowest_picks_the_least_width_in_any_order(technology, widths):
    found = winding.narrowest(5e-9, "TopMetal2", widths, 2.1, 3, temp_c=27.0, limit=1.5, technology=technology)
    assert found.spiral.width_um == 12.0
    assert found.loss <= 1.5


def test_narrowest_returns_none_when_no_width_meets_the_limit(technology):
    assert winding.narrowest(5e-9, "TopMetal2", (6.0, 8.0), 2.1, 3, limit=0.5, technology=technology) is None
    with pytest.raises(AnalysisError, match="no width"):
        winding.narrowest(5e-9, "TopMetal2", (), 2.1, 3, technology=technology)


@pytest.mark.parametrize("widths", [(8.0, 15.0), (15.0, 8.0)])
def test_lowest_picks_the_least_loss_in_either_order(technology, widths):
    found = winding.lowest(5e-9, "TopMetal2", widths, 2.1, 3, technology=technology)
    assert found.spiral.width_um == 15.0


def test_unreachable_widths_are_skipped(technology):
    # 2 nH in three turns is reachable only at 6 um
    found = winding.lowest(2e-9, "TopMetal2", (10.0, 6.0, 8.0), 2.1, 3, technology=technology)
    assert found.spiral.width_um == 6.0
    assert winding.lowest(2e-9, "TopMetal2", (10.0, 8.0), 2.1, 3, technology=technology) is None


# kit's own estimate

def test_kit_figures_are_read_from_the_kit(technology):
    estimates = {row["cell"]: row for row in winding.kit_estimates(technology)}
    assert estimates["inductor2"] == pytest.approx(dict(cell="inductor2", width_um=2.0, spacing_um=2.1, inner_um=15.48,
                                                        turns=1, inductance=33.303e-12, resistance=0.5777))
    assert estimates["inductor3"] == pytest.approx(dict(cell="inductor3", width_um=2.0, spacing_um=2.1, inner_um=25.84,
                                                        turns=2, inductance=221.5e-12, resistance=1.386))


@pytest.mark.parametrize("cell", ["inductor2", "inductor3"])
def test_kit_inductance_within_a_factor_of_1_5(comparison, cell):
    ratio = comparison[cell]["inductance_ratio"]
    print(f"{cell}: L ratio {ratio:.3f}, {abs(ratio - 1) * 100:.1f} % from the kit's estimate")
    assert 1 / KIT_FACTOR <= ratio <= KIT_FACTOR


@pytest.mark.parametrize("cell", [
    pytest.param("inductor2", marks=pytest.mark.xfail(strict=True, reason=(
        "the one-turn winding gives 0.319 ohm at DC against the kit's 0.578 ohm (ratio 0.551); "
        "the kit's cell also holds two 31 um TopMetal2 leads (0.341 ohm) that the estimate leaves out"))),
    "inductor3"])
def test_kit_resistance_within_a_factor_of_1_5(comparison, cell):
    ratio = comparison[cell]["resistance_ratio"]
    print(f"{cell}: R at DC ratio {ratio:.3f}")
    assert 1 / KIT_FACTOR <= ratio <= KIT_FACTOR


def _fake_kit(folder, shared, inductor2="    DMIN = '15.48u'\n", inductor3="    DMIN = '25.84u'\n"):
    pcells = folder / winding.KIT_PCELLS
    pcells.mkdir(parents=True)
    (pcells / "inductors_code.py").write_text(shared)
    (pcells / "inductor2_code.py").write_text(inductor2)
    (pcells / "inductor3_code.py").write_text(inductor3)
    return SimpleNamespace(root=folder)


SHARED = ("defS = '2.1u'\ndefW = '2u'\n"
          "defNr_t = 1\ndefL = '33.303pH'\ndefR = '577.7m'\n"
          "defNr_t = 2\ndefL = '221.5pH'\ndefR = '1.386'\n")


def test_fake_kit_is_read(tmp_path):
    estimates = winding.kit_estimates(_fake_kit(tmp_path, SHARED))
    assert [row["turns"] for row in estimates] == [1, 2]
    assert estimates[1]["inductance"] == pytest.approx(221.5e-12)


@pytest.mark.parametrize("shared, message", [
    (SHARED.replace("defL = '33.303pH'\n", ""), "expected one default each"),
    (SHARED.replace("defR", "rDefault"), "defR not found"),
    (SHARED.replace("577.7m", "577.7mOhm"), "not readable"),
    (SHARED.replace("2.1u", "abc"), "not readable")])
def test_garbled_kit_file_is_an_error(tmp_path, shared, message):
    with pytest.raises(KitError, match=message):
        winding.kit_estimates(_fake_kit(tmp_path, shared))


def test_missing_kit_file_is_an_error(tmp_path):
    with pytest.raises(KitError, match="not found"):
        winding.kit_estimates(SimpleNamespace(root=tmp_path))
    technology = _fake_kit(tmp_path, SHARED)
    (tmp_path / winding.KIT_PCELLS / "inductor3_code.py").unlink()
    with pytest.raises(KitError, match="inductor3_code.py not found"):
        winding.kit_estimates(technology)


def test_missing_kit_diameter_is_an_error(tmp_path):
    with pytest.raises(KitError, match="DMIN not found"):
        winding.kit_estimates(_fake_kit(tmp_path, SHARED, inductor2="    NR = 1\n"))


# printed tables

def test_loss_table_marks_unreachable_cells(technology):
    rows = {(target, turns): cells for target, turns, cells in winding.loss_table("TopMetal2", technology)}
    assert rows[(2e-9, 3)][10.0] is None
    cold, hot = rows[(5e-9, 3)][10.0]
    assert hot == pytest.approx(cold * (1 + 98 * technology.conductor("TopMetal2").tc1_per_k))


def test_command_prints_the_tables(capsys):
    winding.main([])
    text = capsys.readouterr().out
    assert "inductor2" in text and "inductor3" in text
    for layer in winding.TABLE_LAYERS:
        assert f"Loss in ohm/nH at 5.2 GHz on {layer}" in text
        assert f"Widths within 1.2 ohm/nH at 5.2 GHz on {layer}" in text
