# ======================================================================
# test_design_point.py  Design point of the LNA at every corner
# ======================================================================

import math

import pytest

from russet import tech
from russet.analysis import AnalysisError, devices
from russet.analysis import design_point as point
from russet.analysis import inductors
from russet.layout import winding as geometry
from russet.layout.canvas import LayoutError
from russet.models import spiral as model_library
from russet.models import winding as sheet


@pytest.fixture(scope="module")
def design():
    return point.read_design()


@pytest.fixture(scope="module")
def fixture():
    return devices.load_fixture()


@pytest.fixture(scope="module")
def rows():
    return point.limits()


@pytest.fixture(scope="module")
def results(design, fixture):
    return point.evaluate(design, fixture)


def _corner(name, **figures):
    return point.Corner(name, figures)


# ----------------------------------------------------------------------
# Committed design point
# ----------------------------------------------------------------------

def test_fixtures_match_the_design(design, fixture):
    assert devices.stale(fixture) == []
    assert point.fault_stale(devices.load_fixture(point.FAULT_FIXTURE), design) == []


# Rows that no searched point meets at every corner in the hand model once the
# transformer's coupling, the capacitance between its windings and the substrate
# branches of the spiral model are in (design point study, section 8). Each is a
# listed miss with the committed point's worst figure.
UNMET = {
    "s11_5g2": "-9.92 dB at ff_bcs_m40 against -10 dB",
    "s21_2g4": "5.97 dB at ss_wcs_125 against 6 dB",
    "nf_5g2":  "5.06 dB at ss_wcs_125 against 5 dB",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {UNMET[name]}"))
    if name in UNMET else name for name in point.ROWS])
def test_committed_point_meets_the_row_at_every_corner(results, rows, name):
    assert set(results) == set(devices.corners())
    assert [miss for miss in point.misses(results, rows) if miss[0] == name] == []


@pytest.mark.parametrize("name", point.ROWS)
def test_a_limit_just_past_the_worst_figure_is_missed(results, rows, name):
    limit = rows[name]
    margin, corner = point.margins(results, rows)[name]
    figure = results[corner].figures[name]
    step = 0.01 if limit.upper else -0.01
    inside = {name: point.Limit(name, figure + step, limit.upper, limit.unit)}
    outside = {name: point.Limit(name, figure - step, limit.upper, limit.unit)}
    assert point.misses(results, inside) == []
    missed = [(row, where) for row, where, _ in point.misses(results, outside)]
    assert (name, corner) in missed and {row for row, _ in missed} == {name}


def test_every_row_has_a_figure_at_every_corner(results):
    for result in results.values():
        assert set(point.ROWS) <= set(result.figures)
        assert all(math.isfinite(value) for value in result.figures.values())


def test_mim_values_follow_the_cap_corner(design, fixture):
    model = point.Model(design, fixture, "ss_wcs_125")
    elements = model.elements(5.2e9)
    factor = devices.cap_factor("cap_wcs")
    assert factor > 1
    for key in ("c1", "ct1", "cdec"):
        assert elements[key] == pytest.approx(design[key] * factor)
    assert elements["rb"] == pytest.approx(fixture["values"]["ss_wcs_125"]["rb"])


def _path_rise(technology, values, prefix, layer, frequency, change):
    """Series resistance of a model winding at 27 C + change over that at 27 C: each metal's ladder
    with its layer's tc1, the vias held."""
    lower = model_library.LOWER[layer]
    metals = [(values[f"{prefix}rmain"], layer), (values[f"{prefix}rlower"], lower)]
    parts = [(value * model_library.ladder(name, technology).factor(frequency).real,
              technology.conductor(name).tc1_per_k) for value, name in metals] + [(values[f"{prefix}rvias"], 0.0)]
    return sum(value * (1 + tc1 * change) for value, tc1 in parts) / sum(value for value, _ in parts)


def test_winding_loss_follows_the_corner_temperature(design, fixture):
    technology = tech.load()
    model = point.Model(design, fixture, "ss_wcs_m40")
    cold = model.elements(5.2e9)
    hot = point.Model(design, fixture, "ss_wcs_125").elements(5.2e9)
    values = {name: model.windings.models[name].values for name in ("lp", "la")}
    for name, prefix in (("lp", "p"), ("la", "")):
        expected = (_path_rise(technology, values[name], prefix, "TopMetal2", 5.2e9, 98)
                    / _path_rise(technology, values[name], prefix, "TopMetal2", 5.2e9, -67))
        # the two-terminal reading of LA also carries its capacitance between turns
        assert hot[f"r{name}"] / cold[f"r{name}"] == pytest.approx(expected, rel=1e-9 if name == "lp" else 0.02)


def test_transformer_takes_coupling_and_stack_capacitance_from_the_model(design, fixture):
    model = point.Model(design, fixture, "tt")
    elements = model.elements(2.4e9)
    assert elements["k"] == pytest.approx(model.windings.models["lp"].coupling(2.4e9, 27.0))
    assert 0.5 < elements["k"] < 1
    assert elements["cx"] == pytest.approx(model.windings.models["lp"].values["cstack"] / 2)


def test_substrate_branch_against_a_hand_calculation(design):
    windings = point.Windings(design)
    values = windings.shunts["ls"]
    omega = 2 * math.pi * 5.2e9
    hand = 1 / (1j * omega * values["Coxa"]) + 1 / (1 / values["Rsuba"] + 1j * omega * values["Csia"])
    assert windings.branch("ls", "a")(5.2e9) == pytest.approx(hand, rel=1e-12)
    assert abs(windings.branch("ls", "a")(5.2e9)) > abs(windings.branch("lp", "a")(5.2e9))


# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_margins_pick_the_worst_corner_in_both_orders(order):
    rows = {"s11_2g4": point.Limit("s11_2g4", -10, True, "dB"),
            "s21_2g4": point.Limit("s21_2g4", 6, False, "dB")}
    figures = {"a": {"s11_2g4": -12.0, "s21_2g4": 9.0}, "b": {"s11_2g4": -15.0, "s21_2g4": 7.0}}
    results = {name: _corner(name, **figures[name]) for name in order}
    worst = point.margins(results, rows)
    assert worst["s11_2g4"] == (pytest.approx(2.0), "a")
    assert worst["s21_2g4"] == (pytest.approx(1.0), "b")


def test_margins_refuse_an_empty_result_and_a_garbled_figure():
    rows = {"idd": point.Limit("idd", 8, True, "mA")}
    with pytest.raises(AnalysisError):
        point.margins({}, rows)
    with pytest.raises(AnalysisError):
        point.margins({"tt": _corner("tt", idd="eight")}, rows)


def test_a_limit_is_met_on_it_and_missed_just_past_it():
    upper = point.Limit("nf_2g4", 5, True, "dB")
    lower = point.Limit("k_min", 1.001, False, "")
    assert upper.met(5.0) and not upper.met(5.001)
    assert lower.met(1.001) and not lower.met(1.0009)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_limits_refuse_a_missing_row_and_a_garbled_file(tmp_path):
    text = devices.LIMITS_FILE.read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace('name    = "k_min"\n', 'name    = "k_least"\n', 1))
    with pytest.raises(AnalysisError, match="k_min"):
        point.limits(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text + "\n[[spec\n")
    with pytest.raises(AnalysisError):
        point.limits(garbled)
    with pytest.raises(AnalysisError):
        point.limits(tmp_path / "absent.toml")


def _design_text():
    return point.DESIGN_FILE.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("[windings]", "[coils]", "windings"),
    ("ls   = { layer", "lq   = { layer", "lq"),
    ("turns = 2 }", "turns = 0 }", "turns"),
    ("turns = 2 }", "turns = 2.5 }", "turns"),
    ('turns = 4, under = "lp"', 'width_um = 9.0, turns = 4, under = "lp"', "stacked"),
    ('turns = 4, under = "lp"', 'spacing_um = 2.1, turns = 4, under = "lp"', "stacked"),
    ('turns = 4, under = "lp"', 'turns = 3, under = "lp"', "times the turns"),
    ("lsec = 8.326e-9", "lsec = 7.9e-9", "gives"),
    ("k    = 0.8766", "k    = 0.80", "transformer model gives"),
    ('under = "lp"', 'under = "lsec"', "itself"),
    ('under = "lp"', 'under = "lx"', "not a winding"),
    ("ct1  =", "ct3  =", "ct1"),
    ("k    = ", "k    = 1.0 #", "below 1"),
])
def test_design_refuses_missing_and_garbled_values(tmp_path, old, new, message):
    text = _design_text()
    assert old in text
    path = tmp_path / "lna.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(AnalysisError, match=message):
        point.read_design(path)


def test_design_refuses_a_file_that_is_not_toml(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(_design_text() + "\nla = = 3\n")
    with pytest.raises(AnalysisError):
        point.read_design(path)


# ----------------------------------------------------------------------
# Windings
# ----------------------------------------------------------------------

def test_secondary_fills_the_annulus_of_the_primary():
    primary = sheet.solve(2e-9, "TopMetal2", 20.0, 2.1, 2).spiral
    secondary = geometry.stacked_secondary(primary)
    assert secondary.turns == 2 * primary.turns and secondary.layer == "TopMetal1"
    assert secondary.inner_um == primary.inner_um and secondary.spacing_um == primary.spacing_um
    assert primary.outer_um - 2 * secondary.turns * 0.005 <= secondary.outer_um <= primary.outer_um + 1e-9


def test_secondary_just_past_its_reach_is_refused():
    # the 42.1 um band of this primary holds 10 turns of 2.32 um, but 12 turns are 1.58 um wide,
    # below TM1.a, and 22 turns leave no width at all
    primary = sheet.solve(2e-9, "TopMetal2", 20.0, 2.1, 2).spiral
    assert geometry.stacked_secondary(primary, ratio=5).width_um == pytest.approx(2.32)
    with pytest.raises(LayoutError, match="TM1.a"):
        geometry.stacked_secondary(primary, ratio=6)
    with pytest.raises(LayoutError, match="don't fit"):
        geometry.stacked_secondary(primary, ratio=11)


def test_design_secondary_follows_its_primary(design):
    found = point.spirals(design)
    assert found["lsec"] == geometry.stacked_secondary(found["lp"])
    assert point.estimate(found["lp"], "secondary") == pytest.approx(design["lsec"], rel=point.DRAWN_TOLERANCE)


def test_shunt_capacitance_against_a_hand_calculation():
    # oxide below TopMetal2 from the stack file, in series: 11.63 um at a permittivity of 4.177
    item = geometry.spiral("TopMetal2", 10.0, 2.1, 150.0, 2)
    hand = 8.854e-12 * 4.177 * (item.length_um * 10.0 * 1e-12) / 11.63e-6
    assert inductors.shunt_capacitance(item) == pytest.approx(hand, rel=0.002)
    assert inductors.shunt_capacitance(item) == pytest.approx(1.45e-13, rel=0.05)


# ----------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def predicted(design, fixture, results):
    return point.predict_faults(design, fixture, devices.load_fixture(point.FAULT_FIXTURE), results)[1]


@pytest.mark.xfail(strict=True, reason=(
    "with the windings of the drawn-path model half the input width lowers S21 at 2.4 GHz at ss_wcs_125 "
    "by only 0.93 dB (5.57 to 4.64 dB), a weak bite, listed on the fault's pending row"))
def test_half_input_width_lowers_s21_at_2g4_and_breaks_the_match(results, predicted):
    faulty = predicted["half_input_width"]
    assert faulty["ss_wcs_125"].figures["s21_2g4"] < results["ss_wcs_125"].figures["s21_2g4"] - 1
    assert faulty["ff_bcs_m40"].figures["s11_2g4"] > results["ff_bcs_m40"].figures["s11_2g4"] + 5


def test_short_degeneration_turn_shortens_ls(design):
    whole = point.spirals(design)["ls"]
    short = point.spirals(point.short_degeneration_turn(design))["ls"]
    assert short.turns == whole.turns - 1
    assert short.inner_um == whole.inner_um
    assert sheet.inductance(short) < 0.6 * sheet.inductance(whole)


@pytest.mark.xfail(strict=True, reason=(
    "with the windings of the drawn-path model LS one turn short moves S11 by at most 2.5 dB at any corner "
    "(S11 at 5.2 GHz from -8.07 to -6.03 dB at ss_wcs_m40), where 3 dB was asked"))
def test_short_degeneration_turn_moves_s11(results, predicted):
    faulty = predicted["short_degeneration_turn"]
    change = max(abs(faulty[name].figures[key] - results[name].figures[key])
                 for name in results for key in ("s11_2g4", "s11_5g2"))
    assert change > 3


def test_decap_removed_lowers_supply_rejection(results, predicted):
    faulty = predicted["decap_removed_psr"]
    assert faulty["tt"].figures["psr_2g4"] < results["tt"].figures["psr_2g4"] - 3
    assert faulty["tt"].extras["resonance"] is None


def test_fault_table_names_the_corner_of_least_margin():
    rows = {"s21_2g4": point.Limit("s21_2g4", 6, False, "dB")}
    nominal = {"tt": _corner("tt", s21_2g4=9.0), "ss": _corner("ss", s21_2g4=7.0)}
    faulty = {"tt": _corner("tt", s21_2g4=5.0), "ss": _corner("ss", s21_2g4=5.5)}
    assert point.fault_table(nominal, faulty, rows) == {"s21_2g4": ("tt", 5.0, 9.0, False)}


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_last_line_names_each_missed_row_once():
    left = [("s11_5g2", "tt", -8.95), ("s11_5g2", "ss_wcs_m40", -8.07), ("nf_5g2", "ss_wcs_125", 5.09)]
    line = point.last_line(left)
    assert line.startswith("missed: 2 binding rows (s11_5g2, nf_5g2), so the command exits with status 1: ")
    assert line.endswith("s11_5g2 at tt (-8.95), s11_5g2 at ss_wcs_m40 (-8.07), nf_5g2 at ss_wcs_125 (5.09)")
    assert point.last_line([]) == "every binding row met at every corner"


def test_command_prints_the_report_and_names_the_misses(capsys):
    assert point.main([]) == 1
    text = capsys.readouterr().out
    last = text.splitlines()[-1]
    assert last.startswith(f"missed: {len(UNMET)} binding rows (")
    assert set(last.split("(", 1)[1].split(")", 1)[0].split(", ")) == set(UNMET)
    assert "so the command exits with status 1" in last
    assert "fault half_input_width" in text and "noise factor added" in text


def test_command_refuses_a_stale_fixture(tmp_path, capsys):
    path = tmp_path / "lna.toml"
    path.write_text(_design_text().replace("rb   = ", "rb   = 1.1e4 #", 1))
    assert point.main(["--design", str(path)]) == 1
    assert "stale" in capsys.readouterr().err


def test_search_cost_of_an_unreachable_design(design, fixture, rows):
    changed = point.apply(design, {"ls": 2.5e-9, "ls_width_um": 29.0})
    changed["windings"]["ls"] = dict(changed["windings"]["ls"], turns=1)
    assert point.search_cost(changed, fixture, rows) == point.UNREACHABLE_COST


def test_search_keeps_the_start_when_nothing_beats_it(design, fixture):
    best, cost, start = point.search(design, fixture, swarm_size=2, iterations=2, seed=1, jobs=1)
    assert cost <= start
    assert set(best) == set(point.SEARCH)


def test_a_winding_the_generator_refuses_is_out_of_reach(design, fixture, rows):
    # a 2.5 nH primary of 22.5 um turns needs a marker wider than GFil.i allows, so the
    # solver stops at the largest inner diameter whose marker fits
    changed = point.apply(design, {"lp": 2.5e-9, "lp_width_um": 22.5})
    with pytest.raises(sheet.UnreachableError, match="largest inner diameter"):
        point.Windings(changed)
    assert point.search_cost(changed, fixture, rows) == point.UNREACHABLE_COST

    # drawn as given, the same winding is refused by the marker's extent
    changed["windings"]["lp"] = dict(changed["windings"]["lp"], inner_um=300.0)
    with pytest.raises(sheet.UnreachableError, match="GFil.i"):
        point.Windings(changed)


def test_drawn_inner_diameters_are_the_solved_ones(design):
    lines = point.winding_table(design).splitlines()
    assert lines[0].split() == ["name", "w", "um", "n", "L", "nH", "d", "file", "d", "solved"]
    rows = {line.split()[0]: line.split() for line in lines[1:]}
    assert set(rows) == {"lp", "ls", "la", "ln"}
    for name, row in rows.items():
        assert float(row[4]) == pytest.approx(float(row[5]), abs=0.011), name


def test_drawn_winding_off_its_inductance_is_refused(tmp_path, root):
    text = (root / "designs/lna.toml").read_text().replace("inner_um = 121.96", "inner_um = 118.00")
    changed = tmp_path / "lna.toml"
    changed.write_text(text)
    with pytest.raises(AnalysisError, match="design ls = 0.946 nH, but the drawn winding gives"):
        point.read_design(changed)
