# ======================================================================
# test_models.py  Spiral and transformer models against ngspice and the hand estimate
# ======================================================================

import math
import os
import re
import shutil
import subprocess

import numpy
import pytest

import decks
from russet.analysis import design_point
from russet.analysis import inductors
from russet.layout import inductor as layout
from russet.layout import winding as geometry
from russet.models import ModelError
from russet.models import spiral as model
from russet.models import winding as sheet

TEMPS_C     = (-40.0, 27.0, 125.0)
BANDS_HZ    = model.BANDS_HZ
CENTRE_HZ   = model.CENTRE_HZ

# DR12
TC_TOLERANCE = 0.01

# The current-sheet value is held at the band centre; the ladder's own inductance
# moves the total by less than this in either band.
L_TOLERANCE = 0.02

# Q = omega L / R, so it may be off by the L tolerance and the ladder's fit limit together.
Q_TOLERANCE = L_TOLERANCE + model.FIT_LIMIT

# The transformer holds the current-sheet values and k exactly at the band centre.
CENTRE_TOLERANCE = 1e-3

# Python side against ngspice
SPICE_TOLERANCE = 1e-5

# (w, s, d, turns) in um, drawn geometries of one to five turns
GEOMETRIES = [(2.0, 2.1, 15.48, 1), (10.0, 2.1, 150.0, 2), (12.0, 2.1, 177.26, 3),
              (6.0, 2.1, 97.82, 4), (8.0, 3.0, 200.0, 5)]


# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

def _instance(name, nodes, cell, parameters, leave_out=()):
    values = {"w": f"{parameters['w'] * 1e6:.9g}u", "s": f"{parameters['s'] * 1e6:.9g}u",
              "d": f"{parameters['d'] * 1e6:.9g}u", "nr_r": f"{parameters['nr_r']:.9g}"}
    fields = " ".join(f"{key}={value}" for key, value in values.items() if key not in leave_out)
    return f"{name} {nodes} {cell} {fields}"


def _deck(library, title, temp_c, body, control):
    return "\n".join([f"* {title}", f".include {library}", f".temp {temp_c:g}", *body,
                      ".control", "set num_threads=1", "set numdgt=12", *control, ".endc", ".end", ""])


def _ac(frequency, tag, vectors):
    lines = [f"ac lin 1 {frequency:.9g} {frequency:.9g}"]
    for name, expression in vectors.items():
        lines += [f"let {name}_r_{tag} = real({expression})", f"let {name}_i_{tag} = imag({expression})",
                  f"print {name}_r_{tag} {name}_i_{tag}"]
    return lines


def _complex(printed, name, tag):
    return complex(printed[f"{name}_r_{tag}"], printed[f"{name}_i_{tag}"])


@pytest.fixture(scope="module")
def library(inductor_library):
    return inductor_library


@pytest.fixture(scope="module")
def run(tmp_path_factory, kit_folder):
    """Run one deck in a folder of its own and return what it printed."""
    def execute(name, text):
        folder = tmp_path_factory.mktemp(name)
        deck = folder / f"{name}.cir"
        deck.write_text(text)
        return decks.run_case(deck, folder, kit_folder)
    return execute


@pytest.fixture(scope="module")
def attempt(tmp_path_factory, kit_folder):
    """Run one deck that may fail; returns ngspice's exit status and output."""
    def execute(name, text):
        ngspice = shutil.which("ngspice")
        assert ngspice, "ngspice not found"
        folder = tmp_path_factory.mktemp(name)
        (folder / f"{name}.cir").write_text(text)
        shutil.copy(kit_folder / "libs.tech/ngspice/.spiceinit", folder)
        result = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
        return result.returncode, result.stdout + result.stderr
    return execute


@pytest.fixture(scope="module")
def windings():
    return model.lna_windings()


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

def test_library_is_what_the_generator_writes(library, technology):
    assert library.read_text() == model.library_text(technology)


@pytest.mark.parametrize("cell", model.CELLS)
def test_every_cell_takes_the_four_parameters_unset(library, cell):
    header = f".subckt {cell} {' '.join(model.CELLS[cell])} w=-1 s=-1 d=-1 nr_r=-1"
    assert header in library.read_text().splitlines()


@pytest.mark.parametrize("cell, symbol", [("inductor2", "inductor.sym"), ("inductor3", "inductor3.sym")])
def test_nodes_follow_the_kit_symbol(kit_folder, cell, symbol):
    # a schematic netlists the kit symbol's pins in sim_pinnumber order, the last being the substrate
    path = kit_folder / "libs.tech/xschem/sg13g2_pr" / symbol
    assert path.is_file(), f"kit symbol {path} not found"
    blocks = re.findall(r"^B 5 [^{]*\{([^}]*)\}", path.read_text(), re.M)
    pins = [dict(re.findall(r"(\w+)=(\S+)", block)) for block in blocks]
    assert len(pins) == len(model.CELLS[cell]), pins
    order = [pin["name"] for pin in sorted(pins, key=lambda pin: int(pin["sim_pinnumber"]))]
    expected = [{"p": "LA", "m": "LB"}.get(name, name) for name in order[:-1]] + ["SUB"]
    assert list(model.CELLS[cell]) == expected


def test_library_holds_no_instance_multiplier(library):
    assert not any(" m=" in line for line in library.read_text().splitlines() if not line.startswith("*"))


# ----------------------------------------------------------------------
# Geometry against the generator and the hand estimate
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, spacing, inner, turns", GEOMETRIES)
def test_drawn_rule_follows_the_generator(technology, width, spacing, inner, turns):
    item = geometry.spiral("TopMetal2", width, spacing, inner, turns, technology=technology)
    measured = layout.measured(item)
    parameters = {key: measured[key] * 1e-6 for key in ("w", "s", "d")}
    parameters["nr_r"] = measured["nr_r"]
    found = model.values("inductor2", technology, **parameters)
    drawn = layout.drawn(measured["w"], measured["s"], measured["d"], measured["nr_r"], "TopMetal2")
    assert (found["wdrawn"], found["sdrawn"], found["ddrawn"], found["ndrawn"]) == pytest.approx(
        (drawn.width_um, drawn.spacing_um, drawn.inner_um, drawn.turns), abs=1e-9)
    assert found["lsheet"] == pytest.approx(sheet.inductance(item), rel=1e-9)
    assert found["rsheet"] == pytest.approx(sheet.resistance(item), rel=1e-9)


@pytest.mark.parametrize("width, spacing, turns", [
    (2.0, 2.1, 1), (2.0, 2.1, 2), (5.0, 2.1, 3), (10.0, 3.0, 3), (6.0, 2.1, 4), (8.0, 2.1, 2), (26.7, 2.1, 2)])
def test_least_inner_diameter_follows_the_kit(technology, width, spacing, turns):
    least = geometry.minimum_inner_diameter(width, spacing, turns)
    found = model.values("inductor2", technology, w=width * 1e-6, s=spacing * 1e-6, d=least * 1e-6, nr_r=turns)
    assert found["dleast"] == pytest.approx(least, abs=1e-9)


@pytest.mark.parametrize("width, inner, turns", [(26.7, 229.45, 2), (20.0, 150.0, 1), (12.0, 200.0, 3)])
def test_secondary_follows_stacked_secondary(technology, width, inner, turns):
    primary = geometry.spiral("TopMetal2", width, 2.1, inner, turns, technology=technology)
    secondary = geometry.stacked_secondary(primary, technology=technology)
    found = model.values("inductor3", technology, w=width * 1e-6, s=2.1e-6, d=inner * 1e-6, nr_r=turns)
    assert found["wsecond"] == pytest.approx(secondary.width_um, abs=1e-9)
    assert found["nsecond"] == secondary.turns
    assert found["slsheet"] == pytest.approx(sheet.inductance(secondary), rel=1e-9)
    assert found["srsheet"] == pytest.approx(sheet.resistance(secondary), rel=1e-9)


def test_lna_windings_carry_the_measured_parameters(technology, windings):
    design = design_point.read_design()
    found = design_point.spirals(design, technology)
    stacked = {entry["under"]: name for name, entry in design["windings"].items() if "under" in entry}
    assert set(windings) == set(found) - set(stacked.values())
    for name, instance in windings.items():
        measured = layout.measured(found[name])
        assert instance.parameters == pytest.approx(
            {key: measured[key] * (1 if key == "nr_r" else 1e-6) for key in model.PARAMETERS}, rel=1e-12)
        assert instance.cell == ("inductor3" if name in stacked else "inductor2")
        if name in stacked:
            secondary = inductors.model("inductor3", technology, **instance.parameters).spirals["secondary"]
            expected = found[stacked[name]]
            assert (secondary.width_um, secondary.inner_um, secondary.turns) == (
                expected.width_um, expected.inner_um, expected.turns)


def test_shunt_oxide_follows_the_design_point(technology, windings):
    instance = windings["la"]
    item = inductors.model("inductor2", technology, **instance.parameters)
    elements = model.shunt("inductor2_shunt", technology, **instance.parameters)
    expected = inductors.shunt_capacitance(item.spirals["primary"], technology)
    assert elements["Coxa"] == pytest.approx(expected / 2, rel=1e-9)
    assert elements["Coxb"] == pytest.approx(expected / 2, rel=1e-9)
    assert elements["Rsuba"] * elements["Csia"] == pytest.approx(
        model.substrate_resistivity(technology) * model.EPSILON0 * model.SILICON_PERMITTIVITY, rel=1e-9)


def test_substrate_resistivity_is_read_from_the_kit(technology):
    assert model.substrate_resistivity(technology) == pytest.approx(0.5)


# ----------------------------------------------------------------------
# Skin-effect ladder
# ----------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["TopMetal2", "TopMetal1"])
def test_ladder_tracks_the_skin_effect(technology, layer):
    fit = model.ladder(layer, technology)
    points = numpy.geomspace(*model.FIT_BAND_HZ, 201)
    errors = [abs(model.fit_error(layer, point, technology)) for point in points]
    print(f"{layer}: largest {max(errors):.2%}, at 2.4 GHz {model.fit_error(layer, 2.4e9, technology):+.2%}, "
          f"at 5.2 GHz {model.fit_error(layer, 5.2e9, technology):+.2%}")
    assert max(errors) <= model.FIT_LIMIT
    assert fit.error <= model.FIT_LIMIT
    assert all(weight > 0 for weight in fit.weights)


@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_ladder_fit_limit(technology, monkeypatch, scale, refused):
    error = model.ladder("TopMetal2", technology).error
    monkeypatch.setattr(model, "FIT_LIMIT", error * scale)
    model.ladder.cache_clear()
    try:
        if refused:
            with pytest.raises(ModelError, match="misses"):
                model.ladder("TopMetal2", technology)
        else:
            assert model.ladder("TopMetal2", technology).error == pytest.approx(error)
    finally:
        model.ladder.cache_clear()


# ----------------------------------------------------------------------
# Temperature coefficient (DR12)
# ----------------------------------------------------------------------

def _transformer(parameters):
    """Two T1 instances, one with the primary and one with the secondary at 1 V, the other port at 0 V."""
    return ["vprimary p 0 dc 0 ac 1", _instance("xp", "0 p 0 0", "inductor3", parameters),
            "vsecondary s 0 dc 0 ac 1", _instance("xs", "s 0 0 0", "inductor3", parameters)]


TRANSFORMER_VECTORS = {"pp": "l.xp.lpri#branch", "sp": "l.xp.lsec#branch",
                       "ps": "l.xs.lpri#branch", "ss": "l.xs.lsec#branch"}


def _series_matrix(printed, tag):
    """Open-circuit impedance matrix of T1's series windings, primary first."""
    admittance = numpy.array([[_complex(printed, "pp", tag), _complex(printed, "ps", tag)],
                              [_complex(printed, "sp", tag), _complex(printed, "ss", tag)]])
    return numpy.linalg.inv(admittance)


@pytest.fixture(scope="module")
def resistance_runs(library, run, windings):
    """R at DC and at 5.2 GHz of the LA winding (TopMetal2) and of T1's secondary (TopMetal1)."""
    la, t1 = windings["la"], windings["lp"]
    body = ["idc2 0 a2 dc 1", _instance("x2", "a2 0 0", "inductor2", la.parameters),
            "idc3 0 a3 dc 1", _instance("x3", "a3 c3 0 0", "inductor3", t1.parameters),
            "vac2 b2 0 dc 0 ac 1", _instance("xac2", "b2 0 0", "inductor2", la.parameters),
            *_transformer(t1.parameters)]
    control = ["op", "print v(a2) v(a3)",
               *_ac(BANDS_HZ[1], "band", {"top2": "1/l.xac2.lmain#branch", **TRANSFORMER_VECTORS})]
    printed = {}
    for temp_c in (27.0, 125.0):
        printed[temp_c] = run(f"tc_{temp_c:g}", _deck(library, "metal resistance against temperature",
                                                      temp_c, body, control))
    return printed


def _band_resistance(printed, layer):
    if layer == "TopMetal2":
        return _complex(printed, "top2", "band").real
    return _series_matrix(printed, "band")[1, 1].real


def _expected_rise(technology, values, prefix, layer, frequency=0.0):
    """R(125 C) / R(27 C) of a path: each metal with its layer's tc1 and skin effect, the vias held."""
    lower = model.LOWER[layer]
    parts = [(values[f"{prefix}rmain"] * model._skin(layer, frequency, technology),
              technology.conductor(layer).tc1_per_k),
             (values[f"{prefix}rlower"] * model._skin(lower, frequency, technology),
              technology.conductor(lower).tc1_per_k),
             (values[f"{prefix}rvias"], 0.0)]
    return sum(value * (1 + 98 * tc1) for value, tc1 in parts) / sum(value for value, _ in parts)


@pytest.mark.parametrize("layer, dc", [("TopMetal2", "v(a2)"), ("TopMetal1", "v(a3)")])
def test_resistance_follows_tc1(technology, windings, resistance_runs, layer, dc):
    tc1 = technology.conductor(layer).tc1_per_k
    assert tc1 > 0
    if layer == "TopMetal2":
        cell, name, prefix = "inductor2", "la", ""
    else:
        cell, name, prefix = "inductor3", "lp", "s"
    values = model.values(cell, technology, **windings[name].parameters)
    expected = _expected_rise(technology, values, prefix, layer)
    band = _expected_rise(technology, values, prefix, layer, BANDS_HZ[1])
    # the vias hold their value, so the path rises less than its metal
    assert expected < band < 1 + 98 * tc1
    cold, hot = resistance_runs[27.0], resistance_runs[125.0]
    ratio_dc = hot[dc] / cold[dc]
    ratio_band = _band_resistance(hot, layer) / _band_resistance(cold, layer)
    print(f"{layer}: R(125 C) / R(27 C) {ratio_dc:.4f} at DC, {ratio_band:.4f} at 5.2 GHz, "
          f"path {expected:.4f} and {band:.4f}")
    assert ratio_dc == pytest.approx(expected, rel=1e-6)
    assert ratio_band == pytest.approx(band, rel=TC_TOLERANCE)


# ----------------------------------------------------------------------
# One LNA spiral against its drawn path
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def spiral_runs(library, run, windings):
    la = windings["la"]
    body = ["vdrive a 0 dc 0 ac 1", _instance("x1", "a 0 0", "inductor2", la.parameters)]
    control = []
    for index, frequency in enumerate(BANDS_HZ):
        control += _ac(frequency, str(index), {"terminal": "-1/i(vdrive)", "series": "1/l.x1.lmain#branch"})
    return {temp_c: run(f"la_{temp_c:g}", _deck(library, "LA winding", temp_c, body, control)) for temp_c in TEMPS_C}


@pytest.fixture(scope="module")
def la_path(technology, windings):
    from russet.layout import paths
    from russet.models import drawn
    parameters = windings["la"].parameters
    found, _ = paths.paths("spiral", parameters["w"] * 1e6, parameters["s"] * 1e6, parameters["d"] * 1e6,
                           parameters["nr_r"], technology)
    path = found["winding"]
    return path, drawn.inductance(path, technology)


@pytest.mark.parametrize("band", [0, 1])
@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_spiral_q_and_l_follow_the_drawn_path(technology, la_path, spiral_runs, temp_c, band):
    from russet.models import drawn
    frequency = BANDS_HZ[band]
    omega = 2 * math.pi * frequency
    path, summed = la_path
    series = _complex(spiral_runs[temp_c], "series", str(band))
    hand = omega * summed / drawn.resistance(path, technology, frequency, temp_c).total
    quality, inductance = series.imag / series.real, series.imag / omega
    print(f"LA at {temp_c:g} C, {frequency / 1e9:g} GHz: Q {quality:.3f} against {hand:.3f} "
          f"({quality / hand - 1:+.2%}), L {inductance * 1e9:.4f} nH against {summed * 1e9:.4f} nH "
          f"({inductance / summed - 1:+.2%})")
    assert quality == pytest.approx(hand, rel=Q_TOLERANCE)
    assert inductance == pytest.approx(summed, rel=L_TOLERANCE)


@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_python_side_follows_ngspice(technology, windings, spiral_runs, temp_c):
    item = inductors.model("inductor2", technology, **windings["la"].parameters)
    for band, frequency in enumerate(BANDS_HZ):
        for name, capacitors in (("terminal", True), ("series", False)):
            expected = complex(item.impedance(frequency, temp_c, capacitors)[0, 0])
            found = _complex(spiral_runs[temp_c], name, str(band))
            assert abs(found / expected - 1) < SPICE_TOLERANCE, (name, frequency)


# ----------------------------------------------------------------------
# Transformer
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def transformer_runs(library, run, windings):
    """Series impedance matrix of T1: port voltages forced, currents of the main inductors read."""
    frequencies = {"low": BANDS_HZ[0], "centre": CENTRE_HZ, "high": BANDS_HZ[1]}
    control = []
    for tag, frequency in frequencies.items():
        control += _ac(frequency, tag, TRANSFORMER_VECTORS)
    printed = run("t1", _deck(library, "T1 series windings", 27.0, _transformer(windings["lp"].parameters), control))
    return {tag: (frequency, _series_matrix(printed, tag)) for tag, frequency in frequencies.items()}


def test_transformer_holds_the_summation_at_the_band_centre(technology, windings, transformer_runs):
    item = inductors.model("inductor3", technology, **windings["lp"].parameters)
    frequency, matrix = transformer_runs["centre"]
    omega = 2 * math.pi * frequency
    primary, secondary = matrix[0, 0].imag / omega, matrix[1, 1].imag / omega
    coupling = matrix[0, 1].imag / math.sqrt(matrix[0, 0].imag * matrix[1, 1].imag)
    print(f"T1 at {frequency / 1e9:.3f} GHz: Lp {primary * 1e9:.4f} nH, Ls {secondary * 1e9:.4f} nH, "
          f"k {coupling:.4f} (model {item.values['coupling']:.4f})")
    assert primary == pytest.approx(item.values["plsum"], rel=CENTRE_TOLERANCE)
    assert secondary == pytest.approx(item.values["slsum"], rel=CENTRE_TOLERANCE)
    assert coupling == pytest.approx(item.values["coupling"], rel=CENTRE_TOLERANCE)
    assert matrix[0, 1] == pytest.approx(matrix[1, 0], rel=SPICE_TOLERANCE)


@pytest.mark.parametrize("tag", ["low", "high"])
def test_transformer_inductance_in_the_bands(technology, windings, transformer_runs, tag):
    item = inductors.model("inductor3", technology, **windings["lp"].parameters)
    frequency, matrix = transformer_runs[tag]
    omega = 2 * math.pi * frequency
    for index, name in enumerate(("plsum", "slsum")):
        assert matrix[index, index].imag / omega == pytest.approx(item.values[name], rel=L_TOLERANCE), name
    python = item.impedance(frequency, capacitors=False)
    assert numpy.max(numpy.abs(matrix / python - 1)) < SPICE_TOLERANCE


def test_transformer_python_side_follows_ngspice(technology, library, run, windings):
    # the primary driven with the secondary open, the interwinding capacitance included
    parameters = windings["lp"].parameters
    body = ["idrive 0 c dc 0 ac 1", _instance("x1", "a c 0 0", "inductor3", parameters)]
    printed = run("t1_open", _deck(library, "T1 primary driven, secondary open", 27.0, body,
                                   _ac(BANDS_HZ[0], "low", {"primary": "v(c)", "secondary": "v(a)"})))
    expected = inductors.model("inductor3", technology, **parameters).impedance(BANDS_HZ[0])[:, 0]
    for index, name in enumerate(("primary", "secondary")):
        assert abs(_complex(printed, name, "low") / complex(expected[index]) - 1) < SPICE_TOLERANCE, name


def test_shunt_cell_follows_its_elements(technology, library, run, windings):
    parameters = windings["la"].parameters
    body = ["idrive 0 a dc 0 ac 1", "ra a 0 1meg", _instance("x1", "a 0 0", "inductor2_shunt", parameters)]
    printed = run("la_shunt", _deck(library, "LA shunt cell", 27.0, body,
                                    _ac(BANDS_HZ[1], "high", {"shunt": "v(a)"})))
    elements = model.shunt("inductor2_shunt", technology, **parameters)
    s = 2j * math.pi * BANDS_HZ[1]
    branch = 1 / (s * elements["Coxa"]) + 1 / (1 / elements["Rsuba"] + s * elements["Csia"])
    expected = 1 / (1 / branch + 1e-6)
    assert abs(_complex(printed, "shunt", "high") / expected - 1) < SPICE_TOLERANCE


def test_coupling_shift_is_the_mean_distance_of_two_strips(technology, windings):
    found = model.values("inductor3", technology, **windings["lp"].parameters)
    width = (found["pouter"] - found["ddrawn"]) / 2
    height = found["spread"] * width
    x = (numpy.arange(2000) + 0.5) / 2000 * width
    first, second = numpy.meshgrid(x, x)
    mutual = numpy.mean(numpy.log(numpy.hypot(first - second, height)))
    assert found["shift"] == pytest.approx(mutual - (math.log(width) - 1.5), rel=1e-4)


# ----------------------------------------------------------------------
# Missing and garbled parameters
# ----------------------------------------------------------------------

def _least(width=2.0, spacing=2.1, turns=2):
    return geometry.minimum_inner_diameter(width, spacing, turns)


GOOD = dict(w=10e-6, s=2.1e-6, d=150e-6, nr_r=2)

LIMITS = [
    ("w at TM2.a", dict(GOOD, w=2.0e-6, d=_least() * 1e-6), None),
    ("w below TM2.a", dict(GOOD, w=1.995e-6, d=_least() * 1e-6), "w below TM2.a"),
    ("d at the least", dict(GOOD, d=_least(10.0) * 1e-6), None),
    ("d below the least", dict(GOOD, d=(_least(10.0) - 0.01) * 1e-6), "least inner diameter"),
    ("d above 300 um", dict(GOOD, d=300.01e-6), "d above 300"),
    ("nr_r not whole", dict(GOOD, nr_r=2.5), "not a whole number"),
    ("nr_r near whole", dict(GOOD, nr_r=2.0001), "not a whole number"),
    ("nr_r of 0", dict(GOOD, nr_r=0), "below 1"),
    ("s below TM2.b", dict(GOOD, s=1.995e-6), "s below TM2.b"),
]


@pytest.mark.parametrize("label, parameters, message", LIMITS, ids=[row[0] for row in LIMITS])
@pytest.mark.parametrize("cell", ["inductor2", "inductor2_shunt"])
def test_python_side_refuses_a_garbled_geometry(technology, cell, label, parameters, message):
    if message is None:
        model.values(cell, technology, **parameters)
        if cell == "inductor2":
            inductors.model(cell, technology, **parameters)
        return
    with pytest.raises(ModelError, match=message):
        model.values(cell, technology, **parameters)
    if cell == "inductor2":
        with pytest.raises(ModelError):
            inductors.model(cell, technology, **parameters)


@pytest.mark.parametrize("label, parameters, message", LIMITS, ids=[row[0] for row in LIMITS])
def test_spice_side_refuses_a_garbled_geometry(library, attempt, label, parameters, message):
    name = "garbled_" + label.replace(" ", "_").replace(".", "")
    body = ["idc 0 a dc 1 ac 1", _instance("x1", "a 0 0", "inductor2", parameters)]
    status, output = attempt(name, _deck(library, label, 27.0, body, ["op", "print v(a)"]))
    if message is None:
        assert status == 0, output[-400:]
        assert "v(a) = " in output
    else:
        assert status != 0, output[-400:]
        assert "v(a) = " not in output


@pytest.mark.parametrize("cell, nodes", [("inductor2", "a 0 0"), ("inductor3", "a c 0 0"),
                                         ("inductor2_shunt", "a 0 0"), ("inductor3_shunt", "a c 0 0")])
@pytest.mark.parametrize("missing", model.PARAMETERS + (None,))
def test_spice_side_fails_on_a_missing_parameter(library, attempt, windings, cell, nodes, missing):
    parameters = windings["lp"].parameters
    body = ["iac 0 a dc 0 ac 1", "ra a 0 1meg", "rc c 0 1meg",
            _instance("x1", nodes, cell, parameters, leave_out=(missing,))]
    status, output = attempt(f"missing_{cell}_{missing}", _deck(library, f"{cell} without {missing}", 27.0, body,
                                                                 ["ac lin 1 1e9 1e9", "print mag(v(a))"]))
    if missing is None:
        assert status == 0, output[-400:]
        assert "mag(v(a)) = " in output
    else:
        assert status != 0, output[-400:]
        assert "mag(v(a)) = " not in output


@pytest.mark.parametrize("missing", model.PARAMETERS)
def test_python_side_refuses_a_missing_parameter(technology, missing):
    parameters = {key: value for key, value in GOOD.items() if key != missing}
    with pytest.raises(ModelError, match=f"{missing} is missing"):
        inductors.model("inductor2", technology, **parameters)


@pytest.mark.parametrize("value", ["10u", float("nan"), True, None])
def test_python_side_refuses_a_value_that_is_no_number(technology, value):
    with pytest.raises(ModelError):
        inductors.model("inductor2", technology, **dict(GOOD, w=value))


def test_python_side_refuses_an_unknown_parameter(technology):
    with pytest.raises(ModelError, match="unknown parameter"):
        inductors.model("inductor2", technology, **GOOD, l=1e-9)


def test_transformer_refuses_a_secondary_that_does_not_fit(technology):
    # the kit's inductor3 default: three 2.1 um gaps between four turns exceed its 6.1 um annulus
    with pytest.raises(ModelError, match="secondary w below TM1.a"):
        inductors.model("inductor3", technology, w=2e-6, s=2.1e-6, d=25.84e-6, nr_r=2)


# ----------------------------------------------------------------------
# Kit's own estimate
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_rows(technology):
    return {row["cell"]: row for row in inductors.kit_comparison(technology)}


@pytest.mark.parametrize("cell, frequency", [
    pytest.param("inductor2", CENTRE_HZ, marks=pytest.mark.xfail(strict=True, reason=(
        "at the band centre the one-turn 2/2.1/15.48 um winding reads 28.1 pH in the summation over its drawn "
        "path against the kit's 33.3 pH (ratio 0.845)"))),
    pytest.param("inductor3", CENTRE_HZ, marks=pytest.mark.xfail(strict=True, reason=(
        "at the band centre the two-turn 2/2.1/25.84 um winding reads 173.7 pH in the summation over its drawn "
        "path against the kit's 221.5 pH (ratio 0.784)"))),
    pytest.param("inductor2", inductors.STUDY_HZ[0], marks=pytest.mark.xfail(strict=True, reason=(
        "at 0.5 GHz the one-turn 2/2.1/15.48 um winding reads 66.5 pH against the kit's 33.3 pH (ratio 1.996); "
        "the skin-effect ladders add their inductance below the band centre, where it is not compensated"))),
    pytest.param("inductor3", inductors.STUDY_HZ[0], marks=pytest.mark.xfail(strict=True, reason=(
        "at 0.5 GHz the two-turn 2/2.1/25.84 um winding reads 291.6 pH against the kit's 221.5 pH (ratio 1.316); "
        "the skin-effect ladders add their inductance below the band centre, where it is not compensated"))),
])
def test_kit_inductance_within_15_percent(kit_rows, cell, frequency):
    row = kit_rows[cell]
    ratio = row["ratios"][frequency]
    print(f"{cell} at {frequency / 1e9:.3g} GHz: {row['readings'][frequency].inductance * 1e12:.1f} pH against "
          f"{row['inductance'] * 1e12:.1f} pH, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= inductors.KIT_MISS


def test_transformer_mutual_inductance_holds_over_temperature(technology, windings):
    # the mutual inductance follows the geometry alone, so the model must not move it with tc1
    item = inductors.model(windings["lp"].cell, technology, **windings["lp"].parameters)
    omega = 2 * math.pi * model.CENTRE_HZ
    mutual = {temp_c: item.impedance(model.CENTRE_HZ, temp_c, capacitors=False)[0, 1].imag / omega
              for temp_c in (-40.0, 27.0, 125.0)}
    assert mutual[-40.0] == pytest.approx(mutual[27.0], rel=1e-3)
    assert mutual[125.0] == pytest.approx(mutual[27.0], rel=1e-3)
    assert mutual[27.0] == pytest.approx(item.values["msum"], rel=1e-3)
