# ======================================================================
# test_devices.py  Bias path, device fixture and supply current
# ======================================================================

import json
import math
import re
import shutil

import pytest

from russet.analysis import AnalysisError, devices
from russet.analysis.amplifier import DEVICES
from russet.tech import KitError

CURRENT_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def fixture():
    return devices.load_fixture()


@pytest.fixture(scope="module")
def design():
    return devices.read_design()


@pytest.fixture(scope="module")
def fast_hot(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_ff_bcs_125")
    return devices.run_corner(design, devices.locked_corner("ff_bcs_125"), folder)


def printed_text(skip=None, replace=None):
    """Print lines as ngspice writes them, every value positive and plausible."""
    lines = []
    for name in devices.printed_names():
        if name == skip:
            continue
        value = "1.000000e-03"
        if name == "i(vdd)" or name.startswith("i(vprobe"):
            value = "-1.000000e-03"
        if replace and name == replace[0]:
            value = replace[1]
        lines.append(f"{name} = {value}")
    return "\n".join(["No. of Data Rows : 1", *lines, "Note: Simulation executed from .control section"])


# ----------------------------------------------------------------------
# Fixture against the design file
# ----------------------------------------------------------------------

def test_fixture_matches_design_file(fixture):
    differences = devices.stale(fixture)
    assert not differences, f"regenerate with {devices.GENERATOR}: " + "; ".join(differences)


def test_fixture_names_its_generator(fixture):
    assert fixture["generator"] == devices.GENERATOR
    assert set(fixture["values"]) == set(devices.corners())


def test_check_flags_a_changed_design(root, tmp_path):
    text = (root / "designs/lna.toml").read_text()
    moved = devices.read_design()["rref"] * 1.01
    changed = tmp_path / "lna.toml"
    changed.write_text(re.sub(r"^rref\s*=.*$", f"rref = {moved!r}", text, count=1, flags=re.M))
    assert devices.read_design(changed)["rref"] == moved
    assert devices.main(["--check", str(devices.FIXTURE), "--design", str(changed)]) == 1


def test_check_passes_the_committed_pair():
    assert devices.main(["--check"]) == 0


def test_stale_fixture_missing_a_corner(fixture):
    partial = json.loads(json.dumps(fixture))
    del partial["values"]["ss_wcs_125"]
    assert devices.stale(partial)


# ----------------------------------------------------------------------
# Fixture contents
# ----------------------------------------------------------------------

def test_fixture_resistors_hit_their_design_value_at_tt(fixture):
    values = fixture["values"]["tt"]
    for name in devices.RPPD_WIDTH:
        assert values[name] == pytest.approx(fixture["design"][name], rel=0.01), name


@pytest.mark.parametrize("name", ["tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125"])
def test_kit_rppd_formula_follows_ngspice(fixture, name):
    entry = devices.locked_corner(name)
    for resistor in devices.RPPD_WIDTH:
        size = fixture["resistors"][resistor]
        hand = devices.rppd_resistance(size["w_um"], size["l_um"], entry)
        assert hand == pytest.approx(fixture["values"][name][resistor], rel=0.01), resistor


def test_small_signal_holds_the_amplifier_keys(fixture):
    small, gamma = devices.small_signal(fixture, "ss_wcs_125")
    assert set(small) == {"m1", "m2"}
    for name in ("m1", "m2"):
        assert set(small[name]) == set(DEVICES)
        assert small[name]["gm"] > 0 and small[name]["cgs"] > 0
        assert 0.3 < gamma[name] < 3


def test_small_signal_refuses_a_corner_it_lacks(fixture):
    with pytest.raises(AnalysisError):
        devices.small_signal(fixture, "nokit_corner")


def test_cascode_drain_voltages_stay_above_saturation(fixture):
    for name, values in fixture["values"].items():
        assert values["m1"]["vds"] > values["m1"]["vdsat"], name
        assert values["m2"]["vds"] > values["m2"]["vdsat"], name


def test_fixture_currents_add_up(fixture):
    for name, values in fixture["values"].items():
        branches = values["reference_current"] + values["m1_current"]
        assert values["supply_current"] == pytest.approx(branches, rel=1e-3), name
        assert values["m1"]["current"] == pytest.approx(values["m1_current"], rel=1e-3), name


# ----------------------------------------------------------------------
# Hand current against a fresh ngspice run
# ----------------------------------------------------------------------

def test_hand_current_follows_ngspice_at_ff_bcs_125(fixture, fast_hot):
    # The nominal hand figure is within 25 % either way, which catches a factor of 2. The
    # worst-case figure adds the mismatch allowance, so it must lie above the simulated one.
    hand = devices.hand_corner(fixture, "ff_bcs_125")
    spice = fast_hot["supply_current"]
    assert abs(hand["supply_current"] / spice - 1) < CURRENT_TOLERANCE
    assert hand["worst_current"] > spice
    assert hand["reference_current"] == pytest.approx(fast_hot["reference_current"], rel=CURRENT_TOLERANCE)


def test_tolerance_catches_a_halved_mirror(fixture, fast_hot):
    hand = devices.hand_corner(fixture, "ff_bcs_125")
    ratio = devices.check_design(fixture["design"])["ratio"]
    halved = devices.supply_current(1.2, fixture["values"]["ff_bcs_125"]["m3"]["vgs"], hand["rref"],
                                    fixture["design"]["rsup"], ratio / 2, hand["correction"])
    assert abs(halved["supply_current"] / fast_hot["supply_current"] - 1) > CURRENT_TOLERANCE


def test_fresh_run_reproduces_the_fixture(fixture, fast_hot):
    stored = fixture["values"]["ff_bcs_125"]
    for key in ("supply_current", "reference_current", "vddi", "vb", "x"):
        assert fast_hot[key] == pytest.approx(stored[key], rel=1e-3), key
    assert fast_hot["m1"]["gm"] == pytest.approx(stored["m1"]["gm"], rel=1e-3)


def test_mismatch_allowance_raises_the_mirrored_branch_only(fixture):
    hand = devices.hand_corner(fixture, "tt")
    allowance = hand["worst_current"] - hand["supply_current"]
    assert allowance == pytest.approx(devices.MISMATCH * hand["m1_current"], rel=1e-9)


# ----------------------------------------------------------------------
# Bias filter
# ----------------------------------------------------------------------

def test_bias_filter_corner_below_limit_at_every_corner(fixture):
    hand = devices.hand_model(fixture)
    for name, entry in hand.items():
        assert entry["filter_corner"] < devices.FILTER_LIMIT, f"{name}: {entry['filter_corner'] / 1e6:.2f} MHz"
    assert devices.RB_RANGE[0] <= fixture["design"]["rb"] <= devices.RB_RANGE[1]
    assert not devices.bias_notes(fixture, hand)


def test_filter_corner_is_rm_in_series_with_the_diode_node():
    rm, cb, gm3, rref = 20e3, 5e-12, 3.5e-3, 2e3
    expected = 1 / (2 * math.pi * (rm + 1 / (gm3 + 1 / rref)) * cb)
    assert devices.filter_corner(rm, cb, gm3, rref) == pytest.approx(expected, rel=1e-12)


def test_bias_notes_flag_a_corner_just_above_limit(fixture):
    hand = devices.hand_model(fixture)
    name, _ = devices.worst_corner({key: entry["filter_corner"] for key, entry in hand.items()})
    hand[name] = dict(hand[name], filter_corner=devices.FILTER_LIMIT * 1.001)
    notes = devices.bias_notes(fixture, hand)
    assert len(notes) == 1 and name in notes[0]


@pytest.mark.parametrize("rb, flagged", [(4.99e3, True), (5e3, False), (20e3, False), (20.01e3, True)])
def test_bias_notes_hold_rb_to_its_range(fixture, rb, flagged):
    hand = devices.hand_model(fixture)
    changed = dict(fixture, design=dict(fixture["design"], rb=rb))
    assert bool(devices.bias_notes(changed, hand)) == flagged


# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ff_bcs_125"), ("ff_bcs_125", "tt")])
def test_worst_corner_picks_the_greatest_in_either_order(order):
    values = {"tt": 3.3e-3, "ff_bcs_125": 4.5e-3}
    ordered = {name: values[name] for name in order}
    assert devices.worst_corner(ordered) == ("ff_bcs_125", 4.5e-3)
    assert devices.worst_corner(ordered, highest=False) == ("tt", 3.3e-3)


def test_worst_corner_refuses_empty_and_non_numbers():
    with pytest.raises(AnalysisError):
        devices.worst_corner({})
    with pytest.raises(AnalysisError):
        devices.worst_corner({"tt": "3 mA"})
    with pytest.raises(AnalysisError):
        devices.worst_corner({"tt": float("nan")})


# ----------------------------------------------------------------------
# Parsing and failed runs
# ----------------------------------------------------------------------

def test_synthetic_print_parses():
    values = devices.operating_point(printed_text(), devices.locked_corner("tt"))
    assert values["supply_current"] == pytest.approx(1e-3)
    assert values["m1"]["cgs"] == pytest.approx(2e-3)


@pytest.mark.parametrize("garbled", ["1.2.3e-03", "-nan", "", "1.0e-03 2.0e-03", "inf"])
def test_garbled_op_point_line_raises(garbled):
    text = printed_text(replace=("@n.xm1.nsg13_lv_nmos[gm]", garbled))
    with pytest.raises(AnalysisError):
        devices.operating_point(text, devices.locked_corner("tt"))


@pytest.mark.parametrize("missing", ["i(vla)", "v(vb)", "@n.xm2.nsg13_lv_nmos[cjd]", "@n.xm3.nsg13_lv_nmos[gm]"])
def test_missing_value_raises(missing):
    with pytest.raises(AnalysisError, match="lacks"):
        devices.operating_point(printed_text(skip=missing), devices.locked_corner("tt"))


def test_value_printed_twice_raises():
    text = printed_text() + "\nv(x) = 5.0e-01"
    with pytest.raises(AnalysisError):
        devices.operating_point(text, devices.locked_corner("tt"))


def test_non_positive_transconductance_raises():
    text = printed_text(replace=("@n.xm1.nsg13_lv_nmos[gm]", "-8.97e-11"))
    with pytest.raises(AnalysisError, match="gm"):
        devices.operating_point(text, devices.locked_corner("tt"))


def test_failed_ngspice_run_raises(design, tmp_path):
    broken = devices.Corner("broken", "mos_nope", "res_typ", "cap_typ", 27.0, 1.2)
    with pytest.raises(AnalysisError, match="failed"):
        devices.run_corner(design, broken, tmp_path)


def test_unknown_op_point_variable_raises(tmp_path):
    # ngspice exits with 0 when a print names an unknown parameter, and prints nothing
    deck = tmp_path / "probe.cir"
    deck.write_text("* probe.cir  Unknown op-point variable\n.lib cornerMOSlv.lib mos_tt\n"
                    "vdd vdd 0 1.2\nxm3 vdd vdd 0 0 sg13_lv_nmos w=20u l=0.13u ng=5\n"
                    ".control\nset num_threads=1\nop\nprint i(vdd) @n.xm3.nsg13_lv_nmos[nothere]\n.endc\n.end\n")
    text = devices.run_deck(deck, tmp_path)
    with pytest.raises(AnalysisError, match="lacks"):
        devices.parse_printed(text, ["i(vdd)", "@n.xm3.nsg13_lv_nmos[nothere]"])


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(AnalysisError, match="not found"):
        devices.run_deck(tmp_path / "none.cir", tmp_path)


# ----------------------------------------------------------------------
# Limits of the functions
# ----------------------------------------------------------------------

def test_unlocked_corner_is_refused(design, fixture, tmp_path):
    with pytest.raises(AnalysisError, match="not locked"):
        devices.locked_corner("nokit_corner")
    with pytest.raises(AnalysisError, match="not locked"):
        devices.hand_corner(fixture, "nokit_corner")
    with pytest.raises(AnalysisError):
        devices.write_deck(design, "nokit_corner", tmp_path)


def test_deck_runs_one_thread_with_the_corner_libraries(design, tmp_path):
    deck = devices.write_deck(design, devices.locked_corner("ss_wcs_m40"), tmp_path).read_text()
    assert deck.startswith("* bias_ss_wcs_m40.cir")
    for line in ("set num_threads=1", ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".temp -40"):
        assert line in deck.splitlines()


@pytest.mark.parametrize("rref", [0.0, -1.0])
def test_reference_resistor_at_or_below_zero_is_refused(rref):
    with pytest.raises(AnalysisError, match="rref"):
        devices.supply_current(1.2, 0.5, rref, 10.0, 10.0)


def test_limits_just_inside_are_accepted():
    result = devices.supply_current(1.2, 0.5, 1e-3, 0.0, 1.0, mismatch=0.0)
    assert result["supply_current"] == pytest.approx(2 * 0.7 / 1e-3)
    assert devices.check_design(dict(devices.read_design(), m1_fingers=5, m3_fingers=5))["ratio"] == 1.0


def test_mirror_ratio_below_one_is_refused():
    with pytest.raises(AnalysisError, match="mirror ratio"):
        devices.supply_current(1.2, 0.5, 2e3, 10.0, 0.99)
    with pytest.raises(AnalysisError, match="mirror ratio"):
        devices.check_design(dict(devices.read_design(), m1_fingers=4, m3_fingers=5))


@pytest.mark.parametrize("key, value", [("m3_fingers", 0), ("m1_fingers", 2.5), ("rref", 0.0), ("rm", 0.0),
                                        ("cb", 0.0), ("rsup", -1e-3), ("length_um", 0.0)])
def test_design_value_past_its_limit_is_refused(key, value):
    with pytest.raises(AnalysisError, match=key):
        devices.check_design(dict(devices.read_design(), **{key: value}))


def test_design_value_missing_is_refused():
    values = devices.read_design()
    del values["rb"]
    with pytest.raises(AnalysisError, match="rb"):
        devices.check_design(values)


@pytest.mark.parametrize("vgs3", [0.0, 1.2, 1.3])
def test_gate_voltage_outside_supply_is_refused(vgs3):
    with pytest.raises(AnalysisError, match="vgs3"):
        devices.supply_current(1.2, vgs3, 2e3, 10.0, 10.0)


@pytest.mark.parametrize("mismatch", [-0.01, 1.0])
def test_mismatch_outside_its_range_is_refused(mismatch):
    with pytest.raises(AnalysisError, match="mismatch"):
        devices.supply_current(1.2, 0.5, 2e3, 10.0, 10.0, mismatch=mismatch)


@pytest.mark.parametrize("arguments", [(0.0, 5e-12, 3e-3, 2e3), (20e3, 0.0, 3e-3, 2e3),
                                       (20e3, 5e-12, 0.0, 2e3), (20e3, 5e-12, 3e-3, 0.0)])
def test_filter_values_at_zero_are_refused(arguments):
    with pytest.raises(AnalysisError):
        devices.filter_corner(*arguments)


def test_rppd_below_its_contact_resistance_is_refused():
    with pytest.raises(KitError, match="contact"):
        devices.rppd_size(30.0, 1.0)
    assert devices.rppd_size(200.0, 1.0) > 0


@pytest.mark.parametrize("reference, output", [((2e-4, 0.0, 0.5), (6e-3, 5e-3, 0.4)),
                                               ((2e-4, 1e-4, 0.5), (6e-3, 0.0, 0.4)),
                                               ((2e-4, 1e-4, "0.5"), (6e-3, 5e-3, 0.4)),
                                               ((-2e-4, 1e-4, 0.5), (6e-3, 5e-3, 0.4))])
def test_vds_correction_refuses_a_bad_device(reference, output):
    with pytest.raises(AnalysisError):
        devices.vds_correction(reference, output)


def test_vds_correction_by_hand():
    # slopes 2 and 1.2 per volt, mean 1.6, over a step of -0.25 V: exp(-0.4) = 0.67032
    assert devices.vds_correction((2e-4, 1e-4, 0.65), (6e-3, 5e-3, 0.40)) == pytest.approx(0.670320, rel=1e-5)
    # a rising step raises the ratio by the same rule
    assert devices.vds_correction((2e-4, 1e-4, 0.40), (6e-3, 5e-3, 0.65)) == pytest.approx(1 / 0.670320, rel=1e-5)
    assert devices.vds_correction((2e-4, 1e-4, 0.5), (6e-3, 5e-3, 0.5)) == 1.0


# ----------------------------------------------------------------------
# Windings in the bias path
# ----------------------------------------------------------------------

def test_degeneration_divides_the_mirrored_ratio():
    # N = 30, no supply resistor: I_ref = 0.7 V / 3.5 kOhm = 0.2 mA, M1 = 30 / 1.1 of it
    plain = devices.supply_current(1.2, 0.5, 3.5e3, 0.0, 30.0, mismatch=0.0)
    degenerated = devices.supply_current(1.2, 0.5, 3.5e3, 0.0, 30.0, mismatch=0.0, degeneration=0.1)
    assert plain["reference_current"] == pytest.approx(0.2e-3)
    assert degenerated["reference_current"] == pytest.approx(0.2e-3)
    assert degenerated["m1_current"] == pytest.approx(6e-3 / 1.1)
    with pytest.raises(AnalysisError, match="degeneration"):
        devices.supply_current(1.2, 0.5, 3.5e3, 0.0, 30.0, degeneration=-0.01)


@pytest.mark.parametrize("name", ["tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125"])
def test_fixture_winding_resistance_follows_the_model_library(fixture, name):
    # the op point reads LS and LA from the library's cells; the network reading near DC is the second method
    from russet.analysis import design_point
    windings = design_point.Windings(design_point.read_design())
    temperature = devices.locked_corner(name).temperature
    for winding in devices.BIAS_WINDINGS:
        reading = windings.models[winding].reading(1e3, temperature, capacitors=False)
        assert fixture["values"][name][f"r{winding}"] == pytest.approx(reading.resistance, rel=1e-3), winding


def test_winding_resistance_rises_with_temperature(fixture):
    values = fixture["values"]
    for winding in devices.BIAS_WINDINGS:
        cold, room, hot = (values[name][f"r{winding}"] for name in ("ss_wcs_m40", "tt", "ss_wcs_125"))
        assert cold < room < hot, winding
        # aluminium and copper layers, 0.73 to 1.39 of the 27 C value
        assert 0.7 < cold / room < 0.85 and 1.25 < hot / room < 1.45, winding


def test_hand_current_follows_the_fixture_within_one_percent(fixture):
    for name in devices.corners():
        hand = devices.hand_corner(fixture, name)
        spice = fixture["values"][name]
        assert hand["supply_current"] == pytest.approx(spice["supply_current"], rel=0.01), name
        assert hand["degeneration"] > 0.03, name


def test_deck_holds_the_windings_in_the_path_of_m1(design, tmp_path):
    deck = devices.write_deck(design, devices.locked_corner("tt"), tmp_path).read_text().splitlines()
    assert (tmp_path / "inductors.lib").is_file()
    assert any(line.startswith("xm1 x g1 s1 0 ") for line in deck)
    for winding, nodes in devices.BIAS_WINDINGS.items():
        measured = design["bias_windings"][winding]
        assert f"x{winding} {' '.join(nodes)} 0 inductor2 w={measured['w']:.6g}u s={measured['s']:.6g}u " \
               f"d={measured['d']:.6g}u nr_r={measured['nr_r']}" in deck
    assert f"rharness supply vdd {devices.HARNESS_RESISTANCE:g}" in deck
    assert not any(line.split()[0].startswith("l") for line in deck if line and line[0] not in "*.")


def test_corner_runs_in_a_relative_folder(design, fixture, tmp_path, monkeypatch):
    # ngspice runs in the deck's folder, so the deck and the library it includes are named absolutely
    monkeypatch.chdir(tmp_path)
    values = devices.run_corner(design, devices.locked_corner("tt"), "relative")
    assert values["supply_current"] == pytest.approx(fixture["values"]["tt"]["supply_current"], rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda windings: windings.pop("la"), "winding la"),
    (lambda windings: windings["ls"].pop("d"), "winding ls"),
    (lambda windings: windings["ls"].update(nr_r=True), "nr_r"),
    (lambda windings: windings["ls"].update(nr_r=2.0), "nr_r"),
    (lambda windings: windings["la"].update(w=0.0), "la w"),
    (lambda windings: windings["la"].update(s="2.1"), "la s"),
])
def test_garbled_bias_winding_is_refused(design, change, message):
    windings = json.loads(json.dumps(design["bias_windings"]))
    change(windings)
    with pytest.raises(AnalysisError, match=message):
        devices.check_design(dict(design, bias_windings=windings))


def test_design_without_bias_windings_is_refused(design):
    values = dict(design)
    del values["bias_windings"]
    with pytest.raises(AnalysisError, match="windings"):
        devices.check_design(values)


def test_bias_winding_without_a_drawn_diameter_is_refused():
    with pytest.raises(AnalysisError, match="inner_um"):
        devices.bias_windings({"ls": {"layer": "TopMetal2", "width_um": 13.4, "spacing_um": 2.1, "turns": 2},
                               "la": {}})


# ----------------------------------------------------------------------
# Mirror bench at every corner
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def mirror_rows(design, fixture, tmp_path_factory):
    runs = devices.mirror_bench(design, tmp_path_factory.mktemp("mirror"))
    return devices.mirror_table(fixture, runs)


def test_mirror_bench_runs_every_corner(mirror_rows):
    assert list(mirror_rows) == list(devices.corners())


@pytest.mark.parametrize("name", ["tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125"])
def test_mirror_output_follows_the_hand_model(mirror_rows, name):
    # 25 % either way catches a factor of 2 in the ratio or in the reference
    row = mirror_rows[name]
    assert abs(row["hand_output"] / row["output"] - 1) < CURRENT_TOLERANCE
    assert abs(row["hand_ratio"] / row["ratio"] - 1) < CURRENT_TOLERANCE
    assert row["filter_corner"] < devices.FILTER_LIMIT


def test_mirror_report_lists_every_corner(mirror_rows):
    text = devices.mirror_report(mirror_rows)
    assert text.splitlines()[0] == f"# {devices.MIRROR_BENCH}"
    for name in mirror_rows:
        assert re.search(rf"^{name}\s+\d", text, re.M)
