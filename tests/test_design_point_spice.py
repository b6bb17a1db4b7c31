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
# K relative, the rest in dB; the current is the nominal one, both sides without the mismatch allowance
SWEEP_TOLERANCE = {"k_min": 0.1, "psr_2g4": 1.5, "psr_5g2": 1.5, "psr_100m": 1.5, "idd": 0.01}

# op point of the deck against the fixture, relative
BIAS_TOLERANCE = 0.01

Z0        = amplifier.Z0
T0_C      = amplifier.T0 - 273.15
GM        = {name: f"@n.x{name}.n{devices.DEVICE}[gm]" for name in ("m1", "m2")}
PRINTED   = FIGURES + ("i(vsupply)", GM["m1"], GM["m2"])

# rppd resistors are drawn to size, so their values do not appear in the deck
SIZED = ("rb", "rref", "rm")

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


def _netlist(model, sizes, library, title, sources):
    """Whole LNA at the model's corner with the windings of the model library, without its control block.

    sources holds the AC magnitudes of the RF source, the port 2 source and the supply.
    """
    frequency = point.BANDS["2g4"]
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
                f"x{name}_shunt {' '.join(nodes)} 0 {cell}_shunt {sizes}"]

    return [
        title,
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerRES.lib {corner.res}",
        f".include {library}",
        f".temp {corner.temperature:g}",
        "",
        "* ports, source resistor at 290 K",
        f"vs src 0 dc 0 ac {sources[0]}",
        f"rs src rfin {Z0:g} dtemp={T0_C - corner.temperature:.6g}",
        f"rl rfout {'p2' if sources[1] is not None else '0'} {Z0:g} noisy=0",
        *([f"vs2 p2 0 dc 0 ac {sources[1]}"] if sources[1] is not None else []),
        "",
        "* harness and supply path",
        f"vsupply supply 0 dc {corner.vdd:g}" + (f" ac {sources[2]}" if sources[2] is not None else ""),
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
    ]


def write_deck(model, sizes, band, folder, library):
    """Whole LNA at the model's corner and one band: S11, S21 and NF."""
    frequency = point.BANDS[band]
    corner = model.corner
    title = f"* lna_{corner.name}_{band}.cir  LNA design point at {corner.name}, {frequency / 1e9:g} GHz"
    lines = _netlist(model, sizes, library, title, (1, None, None)) + [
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
        if len(fields) == 4 and fields[0][0] in "rlck":
            values["k" if fields[0] == "k1" else fields[0]] = float(fields[3])
    return values


def table(corner, band, hand, spice):
    lines = [f"{corner} at {band}", f"{'figure':<8} {'hand':>8} {'ngspice':>8} {'change':>8} {'limit':>6}"]
    for figure in FIGURES:
        lines.append(f"{LABELS[figure] + ' dB':<8} {hand[figure]:>8.2f} {spice[figure]:>8.2f} "
                     f"{spice[figure] - hand[figure]:>+8.2f} {TOLERANCE[figure]:>6.1f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------


# the rejection points with the bias at the port, then the two sweeps of the sp bench
SWEEP = f"dec {amplifier.POINTS_PER_DECADE} {amplifier.SWEEP_START:g} {amplifier.SWEEP_STOP:g}"
SWEPT = ("i(vsupply)", "k_min") + tuple(f"{kind}_{name}" for name in amplifier.REJECTION_POINTS
                                        for kind in ("s21", "gain"))


def write_sweep_deck(model, sizes, folder, library):
    """Whole LNA at the model's corner: supply current, K over the sweep and the supply gain at each point.

    S11 and S21 come from a sweep driven at RFIN, S22 and S12 from one driven at RFOUT,
    each port terminated in Z0. The supply gain is v(RFOUT) / v(VDD pin) with the RF
    sources off, as the hand model reads it.
    """
    corner = model.corner
    title = f"* lna_{corner.name}_sweep.cir  LNA design point at {corner.name}, K and supply rejection"
    control = [".control", "set num_threads=1", "op", "print i(vsupply)",
               f"ac {SWEEP}", "let s11 = 2 * v(rfin) - 1", "let s21 = 2 * v(rfout)", "let forward = s21",
               "alter @vs[acmag] = 0", "alter @vs2[acmag] = 1",
               f"ac {SWEEP}", "let s22 = 2 * v(rfout) - 1", "let s12 = 2 * v(rfin)",
               # the forward plot is the first ac plot of the run
               "let delta = ac1.s11 * s22 - s12 * ac1.s21",
               "let k = (1 - mag(ac1.s11)^2 - mag(s22)^2 + mag(delta)^2) / (2 * mag(s12 * ac1.s21))",
               "let k_min = vecmin(k)", "print k_min",
               "alter @vs2[acmag] = 0"]
    for name, frequency in amplifier.REJECTION_POINTS.items():
        control += ["alter @vs[acmag] = 1", "alter @vsupply[acmag] = 0", f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let s21_{name} = db(2 * v(rfout))", f"print s21_{name}",
                    "alter @vs[acmag] = 0", "alter @vsupply[acmag] = 1", f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let gain_{name} = db(v(rfout) / v(vdd))", f"print gain_{name}"]
    lines = _netlist(model, sizes, library, title, (1, 0, 0)) + control + [".endc", ".end"]
    path = folder / f"lna_{corner.name}_sweep.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_figures(model, bands, sweep):
    """Every binding row of one corner from its band runs and its sweep run, the current with the
    hand model's mismatch allowance taken as its ratio of worst-case to nominal current."""
    figures = {f"{name.removesuffix('_db')}_{band}": printed[name]
               for band, printed in bands.items() for name in FIGURES}
    figures.update(sweep)
    figures["idd"] = sweep["idd"] * model.hand["worst_current"] / model.hand["supply_current"]
    return point.Corner(model.corner.name, figures)


def read_sweep(text):
    """Supply current, K_min and the supply rejection at each point from one sweep run."""
    printed = devices.parse_printed(text, SWEPT)
    s21 = {name: printed[f"s21_{name}"] for name in amplifier.REJECTION_POINTS}
    gain = {name: printed[f"gain_{name}"] for name in amplifier.REJECTION_POINTS}
    psr = amplifier.rejection(s21, gain)
    return {"idd": -printed["i(vsupply)"] * 1e3, "k_min": printed["k_min"],
            **{f"psr_{name}": psr[f"psr_{name}_db"] for name in amplifier.REJECTION_POINTS}}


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
    "s11_2g4": "0.24 dB at ff_bcs_125",
    "s11_5g2": "-0.19 dB at ff_bcs_m40, missed",
    "s21_2g4": "-0.20 dB at ss_wcs_125, missed",
    "nf_5g2":  "0.01 dB at ss_wcs_125",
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


# ----------------------------------------------------------------------
# Table of the design point study
# ----------------------------------------------------------------------

def main():
    """Print the hand model against ngspice at every corner and band, and every binding row in ngspice
    with its margin, from decks in a scratch folder."""
    import tempfile
    from pathlib import Path

    fixture_values = devices.load_fixture()
    design = point.read_design()
    rows = point.limits()
    found = {}
    with tempfile.TemporaryDirectory() as scratch:
        library = Path(scratch) / "inductors.lib"
        model_library.write_library(library)
        print(f"{'corner':<11} {'band':<4} " + " ".join(f"{LABELS[name] + ' hand':>9} {LABELS[name] + ' spice':>9}"
                                                     for name in FIGURES))
        for corner in CORNERS:
            model = point.Model(design, fixture_values, corner)
            bands = {}
            for band in point.BANDS:
                folder = Path(scratch) / f"{corner}_{band}"
                folder.mkdir()
                deck = write_deck(model, fixture_values["resistors"], band, folder, library)
                bands[band] = read_figures(devices.run_deck(deck, folder))
                performance = model.band(point.BANDS[band])
                print(f"{corner:<11} {band:<4} " + " ".join(
                    f"{float(getattr(performance, name)):>9.2f} {bands[band][name]:>9.2f}" for name in FIGURES))
            folder = Path(scratch) / f"{corner}_sweep"
            folder.mkdir()
            sweep = read_sweep(devices.run_deck(write_sweep_deck(model, fixture_values["resistors"], folder, library),
                                                folder))
            found[corner] = corner_figures(model, bands, sweep)

    print()
    print("binding rows in ngspice with the model library, the current with the hand model's mismatch allowance")
    print(f"{'row':<10} {'limit':>7} " + " ".join(f"{name:>11}" for name in CORNERS) + f" {'margin':>7} worst")
    worst = point.margins(found, rows)
    for name, limit in rows.items():
        bound = ("<= " if limit.upper else ">= ") + f"{limit.bound:g}"
        margin, corner = worst[name]
        print(f"{name:<10} {bound:>7} " + " ".join(f"{found[c].figures[name]:>11.2f}" for c in CORNERS)
              + f" {margin:>7.2f} {corner}")


if __name__ == "__main__":
    main()
