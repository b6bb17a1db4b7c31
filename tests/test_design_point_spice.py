# ======================================================================
# test_design_point_spice.py  Design point against ngspice per band
# ======================================================================

import pytest

from russet.layout import inductor as layout_spiral
from russet.models import spiral as model_library

from russet.analysis import AnalysisError, devices
from russet.analysis import design_point as point
from russet.analysis.lna_deck import (CORNERS, FIGURES, GM, LABELS, WINDINGS, corner_figures, deck_values,
                                      read_figures, read_sweep, write_deck, write_sweep_deck)

TOLERANCE = {"s11_db": 1.5, "s21_db": 1.5, "nf_db": 0.5}
# K relative, the rest in dB; the current is the nominal one, both sides without the mismatch allowance
SWEEP_TOLERANCE = {"k_min": 0.1, "psr_2g4": 1.5, "psr_5g2": 1.5, "psr_100m": 1.5, "idd": 0.01}

# op point of the deck against the fixture, relative
BIAS_TOLERANCE = 0.01


def table(corner, band, hand, spice):
    lines = [f"{corner} at {band}", f"{'figure':<8} {'hand':>8} {'ngspice':>8} {'change':>8} {'limit':>6}"]
    for figure in FIGURES:
        lines.append(f"{LABELS[figure] + ' dB':<8} {hand[figure]:>8.2f} {spice[figure]:>8.2f} "
                     f"{spice[figure] - hand[figure]:>+8.2f} {TOLERANCE[figure]:>6.1f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def fixture():
    return devices.load_fixture()


@pytest.fixture(scope="module")
def models(fixture):
    design = point.read_design()
    return {name: point.Model(design, fixture, name) for name in CORNERS}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "inductors.lib"
    model_library.write_library(path)
    return path


@pytest.fixture(scope="module")
def run(models, fixture, library, tmp_path_factory):
    """Hand and ngspice figures of one corner and band; each deck runs once in a folder of its own."""
    done = {}

    def result(corner, band):
        if (corner, band) not in done:
            model = models[corner]
            folder = tmp_path_factory.mktemp(f"{corner}_{band}")
            deck = write_deck(model, fixture["resistors"], band, folder, library)
            spice = read_figures(devices.run_deck(deck, folder))
            performance = model.band(point.BANDS[band])
            hand = {figure: float(getattr(performance, figure)) for figure in FIGURES}
            done[(corner, band)] = hand, spice
        return done[(corner, band)]

    return result


# ----------------------------------------------------------------------
# Deck against the model
# ----------------------------------------------------------------------

@pytest.mark.parametrize("band", point.BANDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_deck_holds_the_element_values_of_the_model(models, fixture, library, tmp_path, corner, band):
    model = models[corner]
    elements = model.elements(point.BANDS[band])
    path = write_deck(model, fixture["resistors"], band, tmp_path, library)
    values = deck_values(path)
    plain = [key for key in elements if key in values]
    assert set(plain) >= set(point.MIM) - {"cb"} | {"rsup", "lharness", "rharness"}
    # C1 and C2 of the deck are the MIM values alone, since the library's inductor3 holds T1's
    # capacitances, which the hand model adds to them
    expected = dict(elements, c1=model.design["c1"] * model.factor, c2=model.design["c2"] * model.factor)
    for key in plain:
        # capacitances are a few fF, far below approx's default absolute tolerance of 1e-12
        assert values[key] == pytest.approx(expected[key], rel=1e-8, abs=0), key
    text = path.read_text()
    for name, (cell, nodes) in WINDINGS.items():
        measured = layout_spiral.measured(model.spirals[name])
        assert f"x{name} {' '.join(nodes)} 0 {cell} w={measured['w']:.6g}u" in text
        assert f"x{name}_shunt {' '.join(nodes)} 0 {cell}_shunt" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_deck_bias_follows_the_fixture(models, run, corner):
    entry = models[corner].entry
    _, spice = run(corner, "2g4")
    assert -spice["i(vsupply)"] == pytest.approx(entry["supply_current"], rel=BIAS_TOLERANCE)
    for name in ("m1", "m2"):
        assert spice[GM[name]] == pytest.approx(entry[name]["gm"], rel=BIAS_TOLERANCE), name


def test_deck_holds_the_drawn_gate_resistance_of_m1_and_m2(models, fixture, library, tmp_path):
    model = models["ss_wcs_125"]
    path = write_deck(model, fixture["resistors"], "5g2", tmp_path, library)
    lines = path.read_text().splitlines()
    assert f"rg1 g1 gate1 {model.gate['rg1']:.9g}" in lines
    assert f"rg2 vddi gate2 {model.gate['rg2']:.9g}" in lines
    assert any(line.startswith("xm1 x gate1 s1 0 ") for line in lines)
    assert any(line.startswith("xm2 d gate2 x 0 ") for line in lines)
    plain = point.Model(model.design, fixture, "ss_wcs_125", drawn_gate=False)
    folder = tmp_path / "plain"
    folder.mkdir()
    text = write_deck(plain, fixture["resistors"], "5g2", folder, library).read_text()
    assert "rg1" not in text and "xm1 x g1 s1 0 " in text


@pytest.mark.parametrize("band, figure", [("2g4", "s21_db"), ("5g2", "nf_db")])
def test_drawn_gate_costs_the_same_in_hand_and_ngspice(models, fixture, library, tmp_path, band, figure):
    # a second simulation of the gate resistance's cost at the corner where it binds, fed at one
    # end, where it is largest
    design = dict(models["ss_wcs_125"].design, gate_feed="one_end")
    costs = {}
    for drawn in (True, False):
        model = point.Model(design, fixture, "ss_wcs_125", drawn_gate=drawn)
        folder = tmp_path / str(drawn)
        folder.mkdir()
        spice = read_figures(devices.run_deck(write_deck(model, fixture["resistors"], band, folder, library), folder))
        costs[drawn] = float(getattr(model.band(point.BANDS[band]), figure)), spice[figure]
    hand_cost = costs[True][0] - costs[False][0]
    spice_cost = costs[True][1] - costs[False][1]
    assert abs(hand_cost) > 0.1
    assert hand_cost == pytest.approx(spice_cost, abs=0.02), (hand_cost, spice_cost)


def test_deck_holds_no_winding_bypass(models, fixture, library, tmp_path):
    # every winding's resistance stays in the bias path of the deck
    path = write_deck(models["tt"], fixture["resistors"], "2g4", tmp_path, library)
    netlist = path.read_text().split(".control")[0].splitlines()
    elements = [line.split()[0] for line in netlist if line and line[0] not in "*.+"]
    assert [name for name in elements if name.startswith("l")] == ["lharness"]


@pytest.mark.parametrize("corner", ["tt", "ff_bcs_125"])
def test_hand_supply_current_follows_the_whole_lna(models, run, corner):
    # the hand current of the mirror with LS degenerating M1, against the op point of the whole
    # LNA with every winding of the model library and the harness
    _, spice = run(corner, "2g4")
    hand = models[corner].hand["supply_current"]
    assert hand == pytest.approx(-spice["i(vsupply)"], rel=BIAS_TOLERANCE)


# ----------------------------------------------------------------------
# Hand model against ngspice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("band", point.BANDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_band_figure_follows_ngspice(run, corner, band, figure):
    hand, spice = run(corner, band)
    difference = abs(spice[figure] - hand[figure])
    assert difference < TOLERANCE[figure], table(corner, band, hand, spice)


@pytest.fixture(scope="module")
def swept(models, fixture, library, tmp_path_factory):
    """Hand and ngspice figures of the sweep deck at one corner, each run once."""
    done = {}

    def result(corner):
        if corner not in done:
            model = models[corner]
            folder = tmp_path_factory.mktemp(f"{corner}_sweep")
            spice = read_sweep(devices.run_deck(write_sweep_deck(model, fixture["resistors"], folder, library),
                                                folder))
            evaluated = model.evaluate()
            hand = {key: evaluated.figures[key] for key in SWEEP_TOLERANCE if key != "idd"}
            hand["idd"] = evaluated.extras["idd_nominal"]
            done[corner] = hand, spice
        return done[corner]

    return result


@pytest.mark.parametrize("figure", SWEEP_TOLERANCE)
@pytest.mark.parametrize("corner", CORNERS)
def test_sweep_figure_follows_ngspice(swept, corner, figure):
    hand, spice = swept(corner)
    if figure in ("k_min", "idd"):
        assert spice[figure] == pytest.approx(hand[figure], rel=SWEEP_TOLERANCE[figure]), (hand, spice)
    else:
        assert abs(spice[figure] - hand[figure]) < SWEEP_TOLERANCE[figure], (hand, spice)


# Rows that the model library in ngspice meets with less than the design point's margin, or
# misses, at the committed point (design point study, section 2.1); each a listed miss
MARGIN_DB = 0.3
SHORT = {
    "s11_2g4": "0.21 dB at ff_bcs_125",
    "s11_5g2": "-0.18 dB at ff_bcs_m40, missed",
    "s21_2g4": "-0.26 dB at ss_wcs_125, missed",
    "nf_5g2":  "-0.05 dB at ss_wcs_125, missed",
}


@pytest.fixture(scope="module")
def spice_corners(models, run, swept):
    found = {}
    for corner in CORNERS:
        bands = {band: run(corner, band)[1] for band in point.BANDS}
        found[corner] = corner_figures(models[corner], bands, swept(corner)[1])
    return found


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: margin {SHORT[name]}"))
    if name in SHORT else name for name in point.ROWS if name != "k_min"])
def test_ngspice_row_holds_the_margin_at_its_worst_corner(spice_corners, name):
    rows = point.limits()
    margin, corner = point.margins(spice_corners, {name: rows[name]})[name]
    assert margin >= MARGIN_DB, f"{name}: {margin:.2f} dB at {corner}"


def test_ngspice_stability_holds(spice_corners):
    rows = point.limits()
    margin, corner = point.margins(spice_corners, {"k_min": rows["k_min"]})["k_min"]
    assert margin > 0, f"k_min short by {-margin:.3f} at {corner}"


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i(vsupply) = -5.11616e-03
@n.xm1.nsg13_lv_nmos[gm] = 4.803048e-02
@n.xm2.nsg13_lv_nmos[gm] = 3.890984e-02
s11_db = -1.19664e+01
s21_db = 1.124754e+01
nf_db = 1.708208e+00
"""


def test_reader_takes_every_printed_figure():
    printed = read_figures(PRINTOUT)
    assert printed["nf_db"] == pytest.approx(1.708208)
    assert printed[GM["m2"]] == pytest.approx(38.90984e-3)


@pytest.mark.parametrize("old, new, message", [
    ("nf_db = 1.708208e+00\n", "", "lacks nf_db"),
    ("s21_db = 1.124754e+01", "s21_db = nan", "unreadable"),
    ("s21_db = 1.124754e+01", "s21_db = 1.124754e+01,-3.2e+00", "unreadable"),
    ("s11_db = -1.19664e+01", "s11_db = -1.19664e+01\ns11_db = -1.2e+01", "twice"),
    ("nf_db = 1.708208e+00", "nf_db = -inf", "unreadable"),
    ("s11_db = -1.19664e+01", "s11_db -1.19664e+01", "lacks s11_db"),
])
def test_reader_refuses_a_missing_or_garbled_figure(old, new, message):
    assert old in PRINTOUT
    with pytest.raises(AnalysisError, match=message):
        read_figures(PRINTOUT.replace(old, new))


SWEEP_PRINTOUT = """i(vsupply) = -5.21596e-03
k_min = 8.218453e+00
s21_2g4 = 9.594417e+00
gain_2g4 = -1.98163e+01
s21_5g2 = 8.467018e+00
gain_5g2 = -1.76769e+01
s21_100m = -6.32926e+01
gain_100m = -3.76645e+01
"""


def test_sweep_reader_takes_the_rejection_from_the_lower_band():
    printed = read_sweep(SWEEP_PRINTOUT)
    assert printed["idd"] == pytest.approx(5.21596)
    assert printed["psr_2g4"] == pytest.approx(9.594417 + 19.8163)
    # the lower in-band gain is the one at 5.2 GHz
    assert printed["psr_100m"] == pytest.approx(8.467018 + 37.6645)
    swapped = SWEEP_PRINTOUT.replace("s21_2g4 = 9.594417", "s21_2g4 = 7.000000")
    assert read_sweep(swapped)["psr_100m"] == pytest.approx(7.0 + 37.6645)


@pytest.mark.parametrize("old, new, message", [
    ("k_min = 8.218453e+00\n", "", "lacks k_min"),
    ("gain_5g2 = -1.76769e+01", "gain_5g2 = nan", "unreadable"),
    ("s21_100m = -6.32926e+01", "s21_100m = -6.32926e+01\ns21_100m = -6e+01", "twice"),
])
def test_sweep_reader_refuses_a_missing_or_garbled_figure(old, new, message):
    assert old in SWEEP_PRINTOUT
    with pytest.raises(AnalysisError, match=message):
        read_sweep(SWEEP_PRINTOUT.replace(old, new))
