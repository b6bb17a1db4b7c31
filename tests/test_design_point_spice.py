# ======================================================================
# test_design_point_spice.py  Design point against ngspice per band
# ======================================================================

import pytest

from russet.layout import inductor as layout_spiral
from russet.models import spiral as model_library

from russet.analysis import AnalysisError, amplifier, devices
from russet.analysis import design_point as point

CORNERS   = ("tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125")
FIGURES   = ("s11_db", "s21_db", "nf_db")
LABELS    = {"s11_db": "S11", "s21_db": "S21", "nf_db": "NF"}
TOLERANCE = {"s11_db": 1.5, "s21_db": 1.5, "nf_db": 0.5}

# op point of the deck against the fixture, relative
BIAS_TOLERANCE = 0.01

Z0        = amplifier.Z0
T0_C      = amplifier.T0 - 273.15
GM        = {name: f"@n.x{name}.n{devices.DEVICE}[gm]" for name in ("m1", "m2")}
PRINTED   = FIGURES + ("i(vsupply)", GM["m1"], GM["m2"])

# rppd resistors are drawn to size, so their values do not appear in the deck
SIZED = ("rb", "rref", "rm")

# Each winding model has a 1 H inductor across it. The fixture's bias deck holds LS
# and LA as DC shorts and the hand model takes its device values from there, so the
# winding resistance must not move the op point (it would cut the current by 8 to 10 %).
# At 2.4 GHz the 1 H shunt is above 15 Gohm and leaves the winding and its noise as they are.
BYPASS = 1.0

# winding, model cell, and its nodes in the model's pin order (LA LB or LA LC LB)
WINDINGS = {
    "ls": ("inductor2", ("s1", "0")),
    "la": ("inductor2", ("d", "vddi")),
    "ln": ("inductor2", ("d", "tank")),
    "lp": ("inductor3", ("ns", "rfin", "0")),
}


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _value(number):
    return f"{number:.9g}"


def write_deck(model, sizes, band, folder, library):
    """Whole LNA at the model's corner and one band, with the windings of the model library."""
    frequency = point.BANDS[band]
    corner = model.corner
    design = model.design
    elements = model.elements(frequency)
    length = design["length_um"]
    width = {name: design[f"{name}_fingers"] * design[f"{name}_finger_width_um"] for name in ("m1", "m2")}
    width["m3"] = design["m3_fingers"] * design["m1_finger_width_um"]

    def transistor(name, drain, gate, source):
        return (f"x{name} {drain} {gate} {source} 0 {devices.DEVICE} w={width[name]:.6g}u l={length:.6g}u "
                f"ng={design[name + '_fingers']}")

    def rppd(name, first, second):
        return f"x{name} {first} {second} 0 rppd w={sizes[name]['w_um']:.6g}u l={sizes[name]['l_um']:.6g}u"

    def capacitor(name, first, second, value=None):
        return f"{name} {first} {second} {_value(elements[name] if value is None else value)}"

    def winding(name):
        cell, nodes = WINDINGS[name]
        measured = layout_spiral.measured(model.spirals[name])
        sizes = f"w={measured['w']:.6g}u s={measured['s']:.6g}u d={measured['d']:.6g}u nr_r={measured['nr_r']}"
        return [f"x{name} {' '.join(nodes)} 0 {cell} {sizes}",
                f"x{name}_shunt {' '.join(nodes)} 0 {cell}_shunt {sizes}",
                f"lbypass_{name} {nodes[0]} {nodes[-1]} {BYPASS:g}"]

    lines = [
        f"* lna_{corner.name}_{band}.cir  LNA design point at {corner.name}, {frequency / 1e9:g} GHz",
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerRES.lib {corner.res}",
        f".include {library}",
        f".temp {corner.temperature:g}",
        "",
        "* ports, source resistor at 290 K",
        "vs src 0 dc 0 ac 1",
        f"rs src rfin {Z0:g} dtemp={T0_C - corner.temperature:.6g}",
        f"rl rfout 0 {Z0:g} noisy=0",
        "",
        "* harness and supply path",
        f"vsupply supply 0 {corner.vdd:g}",
        f"lharness supply harness1 {_value(elements['lharness'])}",
        f"rharness harness1 vdd {_value(elements['rharness'])}",
        f"rsup vdd vddi {_value(elements['rsup'])}",
        capacitor("cdec", "vddi", "0"),
        "",
        "* bias path",
        rppd("rref", "vddi", "ref"),
        transistor("m3", "ref", "ref", "0"),
        rppd("rm", "ref", "vb"),
        capacitor("cb", "vb", "0"),
        "",
        "* input transformer and gate network",
        # the hand model adds T1's own capacitances to C1 and C2, which the library's inductor3 holds
        capacitor("c1", "rfin", "0", design["c1"] * model.factor),
        *winding("lp"),
        capacitor("c2", "ns", "0", design["c2"] * model.factor),
        capacitor("cg", "ns", "g1"),
        rppd("rb", "vb", "g1"),
        capacitor("cd", "g1", "s1"),
        *winding("ls"),
        "",
        "* cascode",
        transistor("m1", "x", "g1", "s1"),
        transistor("m2", "d", "vddi", "x"),
        "",
        "* load and tap",
        *winding("la"),
        capacitor("ca", "d", "vddi"),
        *winding("ln"),
        capacitor("cn", "tank", "vddi"),
        capacitor("ct1", "d", "rfout"),
        capacitor("ct2", "rfout", "0"),
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"print i(vsupply) {GM['m1']} {GM['m2']}",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let s11_db = db(2 * v(rfin) - 1)",
        "let s21_db = db(2 * v(rfout))",
        "print s11_db s21_db",
        f"noise v(rfout) vs lin 1 {frequency:g} {frequency:g}",
        f"let nf_db = 10 * log10(inoise_spectrum^2 / (4 * {amplifier.BOLTZMANN:.7g} * {amplifier.T0:g} * {Z0:g}))",
        "print nf_db",
        ".endc",
        ".end",
    ]
    path = folder / f"lna_{corner.name}_{band}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_figures(text):
    """S11, S21, NF and the op-point values that one run printed."""
    return devices.parse_printed(text, PRINTED)


def deck_values(path):
    """Value of every two-terminal element and of k1 in a written deck, by name."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "rlck" and not fields[0].startswith("lbypass"):
            values["k" if fields[0] == "k1" else fields[0]] = float(fields[3])
    return values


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
    # the harness drops 2.5 mV at DC, which the bias deck of the fixture leaves out
    entry = models[corner].entry
    _, spice = run(corner, "2g4")
    assert -spice["i(vsupply)"] == pytest.approx(entry["supply_current"], rel=BIAS_TOLERANCE)
    for name in ("m1", "m2"):
        assert spice[GM[name]] == pytest.approx(entry[name]["gm"], rel=BIAS_TOLERANCE), name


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


# ----------------------------------------------------------------------
# Table of the design point study
# ----------------------------------------------------------------------

def main():
    """Print the hand model against ngspice at every corner and band, from decks in a scratch folder."""
    import tempfile
    from pathlib import Path

    fixture_values = devices.load_fixture()
    design = point.read_design()
    with tempfile.TemporaryDirectory() as scratch:
        library = Path(scratch) / "inductors.lib"
        model_library.write_library(library)
        print(f"{'corner':<11} {'band':<4} " + " ".join(f"{LABELS[name] + ' hand':>9} {LABELS[name] + ' spice':>9}"
                                                     for name in FIGURES))
        for corner in CORNERS:
            model = point.Model(design, fixture_values, corner)
            for band in point.BANDS:
                folder = Path(scratch) / f"{corner}_{band}"
                folder.mkdir()
                deck = write_deck(model, fixture_values["resistors"], band, folder, library)
                spice = read_figures(devices.run_deck(deck, folder))
                performance = model.band(point.BANDS[band])
                print(f"{corner:<11} {band:<4} " + " ".join(
                    f"{float(getattr(performance, name)):>9.2f} {spice[name]:>9.2f}" for name in FIGURES))


if __name__ == "__main__":
    main()
