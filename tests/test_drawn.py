# ======================================================================
# test_drawn.py  Drawn-path model, its grid and the fit in the library
# ======================================================================

import math
import os
import subprocess
import sys

import pytest

from russet.analysis import design_point
from russet.layout import inductor as layout
from russet.layout import paths as pathmodule
from russet.layout import winding as geometry
from russet.models import ModelError, drawn, fit, partial
from russet.models import fitted as coefficients
from russet.models import spiral as model

MU0 = 4e-7 * math.pi

# the model holds the summation and the path resistance this closely
FIT_TOLERANCE = 0.01

# a grid row recomputed now matches the committed grid this closely
GRID_TOLERANCE = 1e-6

# hand calculation of one spiral's path resistance, which leaves out the crossing's detail
HAND_TOLERANCE = 0.025

# LNA windings recomputed in CI; T1 is drawn from its primary
LNA = {"ls": "spiral", "la": "spiral", "ln": "spiral", "lp": "transformer"}


@pytest.fixture(scope="module")
def grid():
    return fit.read_grid()


@pytest.fixture(scope="module")
def fitted():
    return coefficients.load()


def _parameters(width, spacing, inner, turns):
    return {"w": width * 1e-6, "s": spacing * 1e-6, "d": inner * 1e-6, "nr_r": turns}


@pytest.fixture(scope="module")
def lna(technology):
    """Kind and geometry (w, s, d, turns) of every LNA winding as the design point draws it."""
    found = design_point.spirals(design_point.read_design(), technology)
    return {name: (kind, found[name].width_um, found[name].spacing_um, found[name].inner_um, found[name].turns)
            for name, kind in LNA.items()}


@pytest.fixture(scope="module")
def lna_figures(technology, lna):
    return {name: drawn.figures(kind, *geometry, technology) for name, (kind, *geometry) in lna.items()}


# ----------------------------------------------------------------------
# Fit against the grid
# ----------------------------------------------------------------------

def test_grid_covers_every_cell_and_turn_count(grid):
    for cell, counts in coefficients.TURNS.items():
        for turns in counts:
            rows = [values for values in grid if values["cell"] == cell and values["nr_r"] == turns]
            assert len(rows) >= 2 * len(coefficients.features(cell, 10.0, 2.0, 100.0))


def test_grid_is_the_fitted_range(technology, grid):
    listed = {(values["cell"], values["w"], values["s"], values["d"], values["nr_r"]) for values in grid}
    assert listed == set(fit.geometries(technology))


def test_fit_holds_the_grid(technology, grid, fitted):
    worst = fit.worst_errors(fitted, grid, technology)
    assert set(worst) == {(cell, quantity) for cell, names in coefficients.QUANTITIES.items() for quantity in names}
    missed = {key: error for key, error in worst.items() if abs(error) > FIT_TOLERANCE}
    assert not missed


def test_model_holds_the_grid(technology, grid):
    keys = {"inductor2": {"": ("lsum", "")}, "inductor3": {"p": ("plsum", "p"), "s": ("slsum", "s")}}
    for values in grid:
        found = model.values(values["cell"], technology, **_parameters(values["w"], values["s"], values["d"],
                                                                       values["nr_r"]))
        resistance = fit.path_resistance(values, technology)
        for prefix, (column, _) in keys[values["cell"]].items():
            assert found[f"{prefix}lsum"] == pytest.approx(values[column], rel=FIT_TOLERANCE)
            assert found[f"{prefix}rdc"] == pytest.approx(resistance[prefix], rel=FIT_TOLERANCE)
        if values["cell"] == "inductor3":
            assert found["msum"] == pytest.approx(values["msum"], rel=FIT_TOLERANCE)
            for name in ("chot", "cpcold", "cscold"):
                assert abs(found[name] - values[name]) <= FIT_TOLERANCE * values["ctotal"]


def test_via_arrays_follow_the_drawn_cuts(technology, grid):
    for values in grid:
        found = model.values(values["cell"], technology, **_parameters(values["w"], values["s"], values["d"],
                                                                       values["nr_r"]))
        for prefix, (_, _, via) in fit.PATHS[values["cell"]].items():
            drawn_ohm = sum(technology.stack.vias[via].ohm_each / cuts for cuts in values[f"{prefix}cuts"])
            assert found[f"{prefix}rvias"] == pytest.approx(max(drawn_ohm, model.LEAST_OHM), rel=1e-9)


@pytest.mark.parametrize("index", [0, 200])
def test_grid_row_recomputed_now(technology, grid, index):
    values = grid[index]
    found = fit.row(values["cell"], values["w"], values["s"], values["d"], values["nr_r"], technology)
    for key, value in values.items():
        if isinstance(value, float) and key not in ("w", "s", "d"):
            assert found[key] == pytest.approx(value, rel=GRID_TOLERANCE, abs=1e-21), key


# ----------------------------------------------------------------------
# LNA windings, summation recomputed
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", list(LNA))
def test_model_follows_the_summation_on_the_lna_windings(technology, lna, lna_figures, name):
    kind, *geometry = lna[name]
    cell = "inductor2" if kind == "spiral" else "inductor3"
    found = model.values(cell, technology, **_parameters(*geometry))
    figures = lna_figures[name]
    roles = {"winding": ""} if kind == "spiral" else {"primary": "p", "secondary": "s"}
    for role, prefix in roles.items():
        assert found[f"{prefix}lsum"] == pytest.approx(figures.inductance[role], rel=FIT_TOLERANCE)
        assert found[f"{prefix}rdc"] == pytest.approx(figures.resistance[role].total, rel=FIT_TOLERANCE)
    if kind == "transformer":
        assert found["coupling"] == pytest.approx(figures.coupling, rel=FIT_TOLERANCE)


@pytest.mark.parametrize("width, spacing, inner, turns", [
    (2.0, 2.1, 15.48, 1), (10.0, 2.1, 150.0, 2), (12.0, 2.1, 177.26, 3), (6.0, 2.1, 97.82, 4), (8.0, 3.0, 200.0, 5)])
def test_netlisted_parameters_give_the_drawn_inductance(technology, width, spacing, inner, turns):
    item = geometry.spiral("TopMetal2", width, spacing, inner, turns, technology=technology)
    measured = layout.measured(item)
    found = model.values("inductor2", technology, **_parameters(measured["w"], measured["s"], measured["d"],
                                                                measured["nr_r"]))
    figures = drawn.figures("spiral", width, spacing, inner, turns, technology)
    assert found["lsum"] == pytest.approx(figures.inductance["winding"], rel=FIT_TOLERANCE)
    assert found["rdc"] == pytest.approx(figures.resistance["winding"].total, rel=FIT_TOLERANCE)


def test_summation_lies_below_the_current_sheet(technology, lna, lna_figures):
    for name, (kind, *geometry) in lna.items():
        cell = "inductor2" if kind == "spiral" else "inductor3"
        found = model.values(cell, technology, **_parameters(*geometry))
        roles = {"winding": ""} if kind == "spiral" else {"primary": "p", "secondary": "s"}
        for role, prefix in roles.items():
            ratio = lna_figures[name].inductance[role] / found[f"{prefix}lsheet"]
            assert 0.9 < ratio < 0.98, f"{name} {role}: {ratio:.4f}"


# ----------------------------------------------------------------------
# Path resistance against a hand calculation
# ----------------------------------------------------------------------

def _hand_resistance(technology, width, spacing, inner, turns, cuts):
    """Centre-line octagons and leads on TopMetal2, one bridge on TopMetal1, cuts in parallel.

    A regular octagon of half width h across its flats has a perimeter of 16 h tan(22.5 deg).
    The bridge is taken as two pads and the 45 degree run across two pitches.
    """
    tangent = math.tan(math.pi / 8)
    length = sum(16 * tangent * (inner / 2 + index * (width + spacing) + width / 2) for index in range(turns))
    length += 2 * layout.LEAD_UM
    pad = max(layout.PAD_RATIO * width, technology.rule("TV2.a") + 2 * technology.rule("TV2.c"))
    bridge = 2 * pad + math.sqrt(2) * (width + spacing)
    crossings = turns - 1
    via = technology.stack.vias["TopVia2"].ohm_each
    return (technology.conductor("TopMetal2").sheet_ohm * (length - crossings * bridge) / width
            + technology.conductor("TopMetal1").sheet_ohm * crossings * bridge / width
            + sum(via / count for count in cuts))


def test_path_resistance_follows_a_hand_calculation(technology):
    geometry = (12.3, 2.1, 121.96, 2)
    found, _ = pathmodule.paths("spiral", *geometry, technology)
    path = found["winding"]
    cuts = [array.cuts for array in path.vias]
    assert len(cuts) == 2
    result = drawn.resistance(path, technology)
    hand = _hand_resistance(technology, *geometry, cuts)
    assert result.total == pytest.approx(hand, rel=HAND_TOLERANCE)

    # the tolerance is tight enough to catch a via array left out
    one_array = technology.stack.vias["TopVia2"].ohm_each / cuts[0]
    assert abs((result.total - one_array) / hand - 1) > HAND_TOLERANCE


def test_path_resistance_follows_each_layer_temperature_coefficient(technology):
    found, _ = pathmodule.paths("transformer", 14.9, 2.1, 241.78, 2, technology)
    for path in found.values():
        cold = drawn.resistance(path, technology, temp_c=27.0)
        hot = drawn.resistance(path, technology, temp_c=125.0)
        for layer, value in cold.metals.items():
            tc1 = technology.conductor(layer).tc1_per_k
            assert hot.metals[layer] / value == pytest.approx(1 + 98 * tc1, rel=1e-9)
        assert hot.vias == cold.vias


def test_path_resistance_rises_with_the_skin_effect(technology):
    found, _ = pathmodule.paths("spiral", 12.3, 2.1, 121.96, 2, technology)
    dc = drawn.resistance(found["winding"], technology)
    band = drawn.resistance(found["winding"], technology, frequency=5.2e9)
    for layer, value in dc.metals.items():
        assert band.metals[layer] / value == pytest.approx(drawn.skin_factor(layer, 5.2e9, technology), rel=1e-9)
    assert band.total > dc.total


# ----------------------------------------------------------------------
# Capacitance between the windings
# ----------------------------------------------------------------------

def _line_split(first, second, technology, step=0.5):
    """The same split from the primary's centre lines: each step of a primary leg takes the plate
    capacitance of its width over whatever secondary leg lies directly beneath its centre."""
    total_first = sum(leg.length for leg in first.legs)
    total_second = sum(leg.length for leg in second.legs)
    below = []
    travelled = 0.0
    for leg in second.legs:
        for start, end in zip(leg.points, leg.points[1:]):
            below.append((leg, start, end, travelled))
            travelled += math.dist(start, end)
    hot = first_cold = second_cold = 0.0
    travelled = 0.0
    for leg in first.legs:
        for start, end in zip(leg.points, leg.points[1:]):
            length = math.dist(start, end)
            count = max(1, int(length / step))
            for index in range(count):
                along = (index + 0.5) / count
                point = (start[0] + (end[0] - start[0]) * along, start[1] + (end[1] - start[1]) * along)
                a = 1 - (travelled + along * length) / total_first
                for other, low, high, offset in below:
                    if not drawn.height(leg.layer, technology) > drawn.height(other.layer, technology):
                        continue
                    span = math.dist(low, high)
                    axis = ((high[0] - low[0]) / span, (high[1] - low[1]) / span)
                    position = (point[0] - low[0]) * axis[0] + (point[1] - low[1]) * axis[1]
                    across = -(point[0] - low[0]) * axis[1] + (point[1] - low[1]) * axis[0]
                    if 0 <= position < span and abs(across) <= other.width / 2:
                        distance, permittivity = drawn.gap(leg.layer, other.layer, technology)
                        overlap = min(leg.width, other.width) * length / count
                        plate = drawn.EPSILON0 * permittivity * overlap * 1e-12 / (distance * 1e-6)
                        b = 1 - (offset + position) / total_second
                        hot += plate * a * b
                        first_cold += plate * (a * a - a * b)
                        second_cold += plate * (b * b - a * b)
                        break
            travelled += length
    return hot, first_cold, second_cold


@pytest.mark.parametrize("geometry", [(15.0, 2.1, 110.0, 1), (14.9, 2.1, 241.78, 2), (10.0, 2.5, 180.0, 3)])
def test_split_follows_a_line_integral(technology, geometry):
    found, _ = pathmodule.paths("transformer", *geometry, technology)
    split = drawn.stacked_capacitance(found["primary"], found["secondary"], technology)
    hot, first_cold, second_cold = _line_split(found["primary"], found["secondary"], technology)
    assert split.hot == pytest.approx(hot, rel=0.05)
    assert split.hot + split.first_cold == pytest.approx(hot + first_cold, rel=0.05)
    assert split.hot + split.second_cold == pytest.approx(hot + second_cold, rel=0.05)


def test_split_holds_the_overlap_of_the_stacked_windings(technology):
    found, _ = pathmodule.paths("transformer", 14.9, 2.1, 241.78, 2, technology)
    split = drawn.stacked_capacitance(found["primary"], found["secondary"], technology)
    values = model.reference_values("inductor3", technology, **_parameters(14.9, 2.1, 241.78, 2))
    # the secondary lies under the primary but for its hot lead, its dives and its own crossings
    assert 0.9 < split.area_um2[("TopMetal2", "TopMetal1")] / values["sarea"] < 1.0
    assert split.hot + split.first_cold + split.second_cold < split.total


# ----------------------------------------------------------------------
# Mutual inductance of separate windings
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def small_spiral(technology):
    found, _ = pathmodule.paths("spiral", 6.0, 2.1, 60.0, 2, technology)
    return found["winding"]


def test_placed_mutual_is_symmetric_and_changes_sign(technology, small_spiral):
    near = drawn.placed_mutual(small_spiral, drawn.Placement(), small_spiral, drawn.Placement(dx=150.0),
                               technology, pitch_um=3.0, layers=1)
    swapped = drawn.placed_mutual(small_spiral, drawn.Placement(dx=150.0), small_spiral, drawn.Placement(),
                                  technology, pitch_um=3.0, layers=1)
    reversed_sense = drawn.placed_mutual(small_spiral, drawn.Placement(), small_spiral,
                                         drawn.Placement(dx=150.0, reverse=True), technology, pitch_um=3.0, layers=1)
    # coplanar windings of one sense side by side couple negatively
    assert near < 0
    assert swapped == pytest.approx(near, rel=1e-9)
    assert reversed_sense == pytest.approx(-near, rel=1e-9)


def test_placed_mutual_falls_with_distance(technology, small_spiral):
    values = [drawn.placed_mutual(small_spiral, drawn.Placement(), small_spiral, drawn.Placement(dx=distance),
                                  technology, pitch_um=3.0, layers=1) for distance in (120.0, 160.0, 240.0)]
    assert values[0] < values[1] < values[2] < 0


def test_placed_mutual_holds_when_both_turn_together(technology, small_spiral):
    plain = drawn.placed_mutual(small_spiral, drawn.Placement(), small_spiral, drawn.Placement(dx=150.0),
                                technology, pitch_um=3.0, layers=1)
    turned = drawn.placed_mutual(small_spiral, drawn.Placement(angle_deg=90.0), small_spiral,
                                 drawn.Placement(dy=150.0, angle_deg=90.0), technology, pitch_um=3.0, layers=1)
    assert turned == pytest.approx(plain, rel=1e-6)


def test_placement_must_be_a_placement(technology, small_spiral):
    with pytest.raises(ModelError, match="not a Placement"):
        drawn.placed_mutual(small_spiral, (0, 0), small_spiral, drawn.Placement(dx=150.0), technology)


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def _high(cell, turns, fitted):
    return fitted["cells"][cell]["range"][str(turns)][1]


@pytest.mark.parametrize("label, change, message", [
    ("turns", {"nr_r": 6}, "nr_r above the fitted 5 turns"),
    ("spacing", {"s": 4.01e-6}, "s above the fitted 4 um"),
    ("width", None, "w above the fitted range"),
    ("outer", {"w": 14e-6, "d": 299e-6, "nr_r": 3}, "outer diameter above the fitted 380 um"),
])
def test_python_side_refuses_a_geometry_outside_the_fit(technology, fitted, label, change, message):
    parameters = _parameters(10.0, 2.1, 150.0, 2)
    if change is None:
        parameters.update(w=(_high("inductor2", 2, fitted) + 0.01) * 1e-6, d=280e-6)
    else:
        parameters.update(change)
    with pytest.raises(ModelError, match=message):
        model.values("inductor2", technology, **parameters)


def test_transformer_refuses_a_primary_outside_the_fit(technology):
    with pytest.raises(ModelError, match="nr_r above the fitted 3 turns"):
        model.values("inductor3", technology, **_parameters(10.0, 2.1, 200.0, 4))


def test_spice_side_refuses_a_geometry_outside_the_fit(tmp_path, kit_folder, fitted):
    library = tmp_path / "inductors.lib"
    library.write_text(model.library_text())
    width = _high("inductor2", 3, fitted) + 0.01
    deck = "\n".join(["* outside the fit", f".include {library}",
                      f"x1 a 0 0 inductor2 w={width:.3f}u s=2.1u d=280u nr_r=3", "v1 a 0 dc 0 ac 1",
                      ".control", "set num_threads=1", "ac lin 1 1e9 1e9", "print v(a)", ".endc", ".end", ""])
    (tmp_path / "outside.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "outside.cir"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    assert result.returncode != 0 or "nan" in (result.stdout + result.stderr).lower()


def test_resistance_refuses_what_is_no_path(technology):
    with pytest.raises(ModelError, match="not a drawn path"):
        drawn.resistance([(0, 0), (1, 0)], technology)


def _leg(layer, under=None):
    return pathmodule.Leg(layer, ((0.0, 0.0), (30.0, 0.0)), 6.0, False, under)


def test_metal4_tied_under_a_leg_halves_its_squares(technology):
    single = drawn.resistance(pathmodule.Path("dive", (_leg("Metal5"),)), technology)
    tied = drawn.resistance(pathmodule.Path("dive", (_leg("Metal5", "Metal4"),)), technology)
    assert single.squares["Metal5"] == pytest.approx(5.0)
    assert tied.squares["Metal5"] == pytest.approx(2.5)
    assert tied.total == pytest.approx(0.088 * 2.5, rel=1e-9)


def test_another_conductor_under_a_leg_is_refused(technology):
    with pytest.raises(ModelError, match="another conductor"):
        drawn.resistance(pathmodule.Path("dive", (_leg("Metal5", "TopMetal1"),)), technology)


def test_unknown_layer_is_refused(technology):
    path = pathmodule.Path("winding", (pathmodule.Leg("Metal9", ((0.0, 0.0), (10.0, 0.0)), 2.0),))
    with pytest.raises(ModelError, match="Metal9"):
        drawn.resistance(path, technology)


def test_figures_refuse_a_geometry_the_generator_refuses(technology):
    with pytest.raises(ModelError, match="spiral"):
        drawn.figures("spiral", 10.0, 2.1, 20.0, 3, technology)


# ----------------------------------------------------------------------
# Grid and fit files
# ----------------------------------------------------------------------

def _write(tmp_path, text):
    path = tmp_path / "grid.csv"
    path.write_text(text)
    return path


def _grid_text(grid_file=fit.GRID_FILE):
    return grid_file.read_text()


def test_missing_grid_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        fit.read_grid(tmp_path / "none.csv")


def test_grid_with_a_wrong_header_fails(tmp_path):
    text = _grid_text().replace("lsum,", "lsom,", 1)
    with pytest.raises(ModelError, match="header"):
        fit.read_grid(_write(tmp_path, text))


def test_grid_with_a_garbled_number_fails(tmp_path):
    lines = _grid_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("inductor2,"))
    fields = lines[index].split(",")
    fields[5] = "1.2.3"
    lines[index] = ",".join(fields)
    with pytest.raises(ModelError, match="is not a number"):
        fit.read_grid(_write(tmp_path, "\n".join(lines) + "\n"))


def test_grid_with_a_missing_value_fails(tmp_path):
    lines = _grid_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("inductor3,"))
    fields = lines[index].split(",")
    fields[fit.HEADER.index("msum")] = ""
    lines[index] = ",".join(fields)
    with pytest.raises(ModelError, match="msum is missing"):
        fit.read_grid(_write(tmp_path, "\n".join(lines) + "\n"))


def test_missing_fit_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        coefficients.load(tmp_path / "none.json")


def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(coefficients.FIT_FILE.read_text().replace('"l":', '"l": "x", "unused":', 1))
    with pytest.raises(ModelError, match="garbled"):
        coefficients.load(path)
    path.write_text("{")
    with pytest.raises(ModelError, match="not JSON"):
        coefficients.load(path)


def test_fit_file_is_what_the_grid_gives(technology, grid, fitted):
    again = fit.fit(grid, technology)
    for cell, entry in again["cells"].items():
        for turns, quantities in entry["turns"].items():
            for quantity, coefficients in quantities.items():
                assert coefficients == pytest.approx(fitted["cells"][cell]["turns"][turns][quantity], rel=1e-6,
                                                     abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_error_is_the_largest_in_either_order(technology, grid, fitted, monkeypatch, order):
    rows = [grid[0], grid[1]]
    values = [{"l": 0.002, "main": -0.001, "lower": 0.0}, {"l": -0.004, "main": 0.0005, "lower": 0.0}]
    lookup = {id(rows[index]): values[index] for index in range(2)}
    monkeypatch.setattr(fit, "errors", lambda result, row, technology=None: lookup[id(row)])
    worst = fit.worst_errors(fitted, [rows[index] for index in order], technology)
    assert worst[("inductor2", "l")] == -0.004
    assert worst[("inductor2", "main")] == -0.001


def test_fit_command_refuses_no_action():
    result = subprocess.run([sys.executable, "-m", "russet.models.fit"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


# ----------------------------------------------------------------------
# Loop of two straps (fourth review R4-3)
# ----------------------------------------------------------------------

def test_two_strap_loop_follows_the_loop_formula():
    # CDEC fed by a VDDI and a VSS strap of 100 x 10 um on TopMetal2, 25 um apart, the
    # current going out on one and back on the other
    length, width, thickness, apart = 100.0, 10.0, 3.0, 25.0
    out = partial.Bar((0.0, 0.0), (length, 0.0), 10.0, width, thickness)
    back = partial.Bar((length, apart), (0.0, apart), 10.0, width, thickness)
    loop = partial.inductance([out, back])

    metres = length * 1e-6
    own = MU0 * metres / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                          + 0.2235 * (width + thickness) / length)
    ratio = apart / length
    between = MU0 * metres / (2 * math.pi) * (math.asinh(1 / ratio) - math.sqrt(1 + ratio * ratio) + ratio)
    assert loop == pytest.approx(2 * (own - between), rel=0.01)
    # the sum of the selves overstates the loop by more than half
    assert 2 * own > 1.6 * loop
