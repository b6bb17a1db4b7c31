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


# With the windings' resistance in the bias path and the drawn gate resistance of M1 and M2
# the committed point misses two rows in the hand model, and the others below hold less than the 0.3 dB margin that the design point
# asks at their worst corner (design point study, section 2). Each is a listed miss.
MARGIN_DB = 0.3
SHORT = {
    "s11_2g4": "0.13 dB at ff_bcs_125",
    "s11_5g2": "0.06 dB at ff_bcs_m40",
    "s21_2g4": "-0.25 dB at ss_wcs_125, missed",
    "nf_5g2":  "-0.10 dB at ss_wcs_125, missed",
}
MISSED = {
    "s21_2g4": "5.75 dB at ss_wcs_125",
    "nf_5g2":  "5.10 dB at ss_wcs_125",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSED[name]}"))
    if name in MISSED else name for name in point.ROWS])
def test_committed_point_meets_the_row_at_every_corner(results, rows, name):
    assert set(results) == set(devices.corners())
    assert [miss for miss in point.misses(results, rows) if miss[0] == name] == []


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: margin {SHORT[name]}"))
    if name in SHORT else name for name in point.ROWS if name != "k_min"])
def test_committed_point_holds_its_margin_at_the_worst_corner(results, rows, name):
    margin, corner = point.margins(results, {name: rows[name]})[name]
    assert margin >= MARGIN_DB, f"{name}: {margin:.2f} dB at {corner}"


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
    ("lsec = 8.713e-9", "lsec = 8.2e-9", "gives"),
    ("k    = 0.8696", "k    = 0.80", "transformer model gives"),
    ('under = "lp"', 'under = "lsec"', "itself"),
    ('under = "lp"', 'under = "lx"', "not a winding"),
    ("ct1  =", "ct3  =", "ct1"),
    ("k    = ", "k    = 1.0 #", "below 1"),
    ('gate_feed          = "both_ends"', 'gate_feed          = "centre"', "gate_feed"),
    ('gate_feed          = "both_ends"', 'gate_feed          = 2', "gate_feed"),
    ('gate_feed          = "both_ends"', '', "gate_feed"),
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


@pytest.mark.xfail(strict=True, reason="listed miss: the drawn gate resistance costs the design point more "
                                        "S21 than the half-width M1, so the fault takes 0.97 dB off S21 at "
                                        "2.4 GHz at ss_wcs_125")
def test_half_input_width_lowers_s21_at_2g4_by_a_decibel(results, predicted):
    faulty = predicted["half_input_width"]
    assert faulty["ss_wcs_125"].figures["s21_2g4"] < results["ss_wcs_125"].figures["s21_2g4"] - 1


def test_half_input_width_breaks_the_match(results, predicted):
    faulty = predicted["half_input_width"]
    assert faulty["ff_bcs_m40"].figures["s11_2g4"] > results["ff_bcs_m40"].figures["s11_2g4"] + 5


def test_short_degeneration_turn_shortens_ls(design):
    whole = point.spirals(design)["ls"]
    short = point.spirals(point.short_degeneration_turn(design))["ls"]
    assert short.turns == whole.turns - 1
    assert short.inner_um == whole.inner_um
    assert sheet.inductance(short) < 0.6 * sheet.inductance(whole)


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


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the committed point misses s21_2g4 (5.81 dB) and nf_5g2 (5.05 dB) at "
                          "ss_wcs_125, so the command exits with status 1")
def test_command_prints_the_report_and_its_last_line(capsys):
    assert point.main([]) == 0
    text = capsys.readouterr().out
    assert text.splitlines()[-1] == "every binding row met at every corner"
    assert "fault half_input_width" in text and "noise factor added" in text


def test_command_exits_with_status_1_on_a_missed_row(tmp_path, capsys):
    # CT2 twice as large detunes the tap, and S21 at 2.4 GHz falls below 6 dB at ss_wcs_125
    path = tmp_path / "lna.toml"
    path.write_text(_design_text().replace("ct2  = 0.477e-12", "ct2  = 0.954e-12", 1))
    assert point.main(["--design", str(path)]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("missed: ") and "so the command exits with status 1" in last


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
    text = (root / "designs/lna.toml").read_text().replace("inner_um = 121.16", "inner_um = 124.00")
    changed = tmp_path / "lna.toml"
    changed.write_text(text)
    with pytest.raises(AnalysisError, match="design ls = 0.931 nH, but the drawn winding gives"):
        point.read_design(changed)


# ----------------------------------------------------------------------
# Search from a point, at other turns
# ----------------------------------------------------------------------

def test_spacing_of_the_primary_is_searched_and_solved_again(design):
    changed = point.apply(design, {"lp_spacing_um": 3.004})
    assert changed["windings"]["lp"]["spacing_um"] == 3.0
    assert "inner_um" not in changed["windings"]["lp"]
    assert design["windings"]["lp"]["spacing_um"] == 2.07
    assert point.SEARCH["lp_spacing_um"][0] == pytest.approx(tech.load().rule("TM2.b"))


def test_primary_turns_carry_the_secondary(design):
    changed = point.with_turns(design, "lp", 3)
    assert changed["windings"]["lp"]["turns"] == 3
    assert changed["windings"]["lsec"]["turns"] == 6
    assert "inner_um" not in changed["windings"]["lp"]
    assert design["windings"]["lp"]["turns"] == 2
    single = point.with_turns(design, "ls", 3)
    assert single["windings"]["ls"]["turns"] == 3 and single["windings"]["lsec"]["turns"] == 4
    for turns in (0, 1.5, "2"):
        with pytest.raises(AnalysisError):
            point.with_turns(design, "lp", turns)
    for name in ("lsec", "lq"):
        with pytest.raises(AnalysisError, match="not drawn on its own"):
            point.with_turns(design, name, 2)


@pytest.mark.parametrize("text, expected", [("lp=3", ("lp", 3)), ("ls = 2", ("ls", 2))])
def test_turns_are_read_as_name_and_count(text, expected):
    assert point.read_turns(text) == expected


@pytest.mark.parametrize("text", ["lp3", "lp=three", "lp=2.5"])
def test_garbled_turns_are_refused(text):
    with pytest.raises(AnalysisError, match="turns"):
        point.read_turns(text)


def test_start_point_is_read_as_a_search_prints_it(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("# least margin -1.930 dB at the start\nlp           = 2.183e-09\nlp_spacing_um = 2.5\n")
    assert point.read_point(path) == {"lp": 2.183e-09, "lp_spacing_um": 2.5}


@pytest.mark.parametrize("text, message", [
    ("lp = 2e-9\nlq = 1e-9\n", "no searched value"),
    ("lp 2e-9\n", "no searched value"),
    ("lp = two\n", "not a number"),
    ("lp = -2e-9\n", "not a positive number"),
    ("lp = nan\n", "not a positive number"),
    ("# nothing\n", "holds no searched value"),
])
def test_start_point_refuses_a_garbled_line(tmp_path, text, message):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(AnalysisError, match=message):
        point.read_point(path)


def test_start_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(AnalysisError, match="start point"):
        point.read_point(tmp_path / "absent.txt")


def test_start_and_turns_go_only_with_a_search(tmp_path, capsys):
    assert point.main(["--turns", "lp=3"]) == 1
    assert "go with --search" in capsys.readouterr().err


def test_secondary_that_does_not_fit_the_wider_spacing_is_out_of_reach(design, fixture, rows):
    # four turns in a band of 2 x 6 + 4 um with three gaps of 4 um leave 1 um turns, below TM1.a
    changed = point.apply(design, {"lp_width_um": 6.0, "lp_spacing_um": 4.0})
    with pytest.raises(sheet.UnreachableError, match="TM1.a"):
        point.Windings(changed)
    assert point.search_cost(changed, fixture, rows) == point.UNREACHABLE_COST


def test_spacing_off_the_grid_is_rounded_and_drawn(design, fixture, rows):
    changed = point.apply(design, {"lp_spacing_um": 2.1234})
    assert changed["windings"]["lp"]["spacing_um"] == 2.12
    assert point.search_cost(changed, fixture, rows) < point.UNREACHABLE_COST


def test_free_t1_scales_the_secondary_and_the_coupling(design, fixture):
    plain = point.Model(design, fixture, "tt").elements(2.4e9)
    scaled = point.Model(point.apply(design, {"t1_ratio": 1.1, "t1_coupling": 0.9}), fixture, "tt").elements(2.4e9)
    assert scaled["lsec"] == pytest.approx(1.21 * plain["lsec"])
    assert scaled["rlsec"] == pytest.approx(1.21 * plain["rlsec"])
    assert scaled["k"] == pytest.approx(0.9 * plain["k"])
    assert scaled["lp"] == plain["lp"]
    # a coupling scaled past 1 stops at K_MOST
    high = point.Model(point.apply(design, {"t1_coupling": 1.1 / plain["k"]}), fixture, "tt").elements(2.4e9)
    assert high["k"] == point.K_MOST


def test_free_t1_is_searched_only_when_asked(design, fixture):
    best, _, _ = point.search(design, fixture, swarm_size=2, iterations=1, seed=1, free_t1=True)
    assert set(best) == set(point.SEARCH) | set(point.SEARCH_T1)
    best, _, _ = point.search(design, fixture, swarm_size=2, iterations=1, seed=1)
    assert not set(best) & set(point.SEARCH_T1)


def test_gate_report_orders_the_feeds_by_their_cost(design, fixture, rows):
    lines = point.gate_report(design, fixture, rows)
    found = {line.split()[0]: [float(value) for value in line.split()[1:4]] for line in lines
             if line.split()[:1] in (["none"], ["both_ends"], ["one_end"])}
    assert list(found) == ["none", "both_ends", "one_end"]
    plain = point.Model(design, fixture, "ss_wcs_125", drawn_gate=False).evaluate(full=False).figures
    assert found["none"][:2] == pytest.approx([plain["s21_2g4"], plain["nf_5g2"]], abs=0.005)
    s21, nf, margin = zip(*found.values())
    assert s21[0] > s21[1] > s21[2] and nf[0] < nf[1] < nf[2] and margin[0] > margin[1] > margin[2]
    corners = [line.split() for line in lines if line.split()[:1] == ["ss_wcs_125"]]
    drawn = point.gate_resistance(design, 125.0)
    assert [float(value) for value in corners[0][1:]] == pytest.approx([drawn["rg1"], drawn["rg2"]], abs=5e-4)
