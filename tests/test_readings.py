# ======================================================================
# test_readings.py  Reported L and Q of the windings against ngspice
# ======================================================================

import math

import numpy
import pytest

from russet import layout as library
from russet.analysis import AnalysisError, devices, inductors
from russet.layout import build
from russet.models import spiral as model

# every reported figure against ngspice on the library's own subcircuits
LIMIT = 0.02

CELLS  = ("spiral_ls", "spiral_la", "spiral_ln", "transformer_t1", "spiral_3n", "transformer_balun")
LNA    = {"spiral_ls": "ls", "spiral_la": "la", "spiral_ln": "ln", "transformer_t1": "lp"}
TEMP_C = 27.0

# winding, prefix of its figures, driven node, and the node of the other winding's hot end
WINDINGS = {
    "inductor2": [("winding", "", "LA", None)],
    "inductor3": [("primary", "primary_", "LC", "LA"), ("secondary", "secondary_", "LA", "LC")],
}
TAGS = {"winding": "w", "primary": "p", "secondary": "s"}


# ----------------------------------------------------------------------
# Comparison and output
# ----------------------------------------------------------------------

def relative(found, reference):
    """found / reference - 1; infinite where the reference is zero or either is no number."""
    if not (math.isfinite(found) and math.isfinite(reference)) or reference == 0:
        return math.inf
    return found / reference - 1


def within(found, reference, limit=LIMIT):
    return abs(relative(found, reference)) <= limit


def printed(text, names):
    """Values that ngspice printed as name = number; a missing, repeated or garbled line fails."""
    return devices.parse_printed(text, names)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def _sizes(measured):
    return (f"w={measured['w']:.9g}u s={measured['s']:.9g}u d={measured['d']:.9g}u "
            f"nr_r={measured['nr_r']}")


def _nodes(cell, assigned):
    return " ".join(assigned.get(name, "0") for name in model.CELLS[cell])


def _complex_lines(name, expression):
    return [f"let {name}_r = real({expression})", f"let {name}_i = imag({expression})",
            f"print {name}_r {name}_i"]


def deck(name, cell, measured, library_path):
    """One deck of a geometry: each winding in place, as the series cell alone, and with its
    port forced on the series branches; returns the text and the names that it prints."""
    sizes = _sizes(measured)
    windings = WINDINGS[cell]
    body, ports = [], []

    # in place and alone, each driven by 1 A at DC and in AC
    for role, _, driven, other in windings:
        tag = TAGS[role]
        for kind, shunt in (("place", True), ("cell", False)):
            nodes = {driven: f"{tag}{kind}"}
            if other:
                nodes[other] = f"{tag}{kind}other"
            body += [f"i{kind}{tag} 0 {tag}{kind} dc {1 if shunt else 0} ac 1",
                     f"x{kind}{tag} {_nodes(cell, nodes)} {cell} {sizes}"]
            if shunt:
                body.append(f"x{kind}{tag}_shunt {_nodes(cell, nodes)} {cell}_shunt {sizes}")
            ports.append((f"{kind}{tag}", f"v({tag}{kind})"))

    # One port forced and the other held at 0 V, so the currents of the main inductors
    # are one column of the series branches' admittance matrix, capacitors left out.
    branches = {"inductor2": ["lmain"], "inductor3": ["lpri", "lsec"]}[cell]
    centre = []
    for role, _, driven, _ in windings:
        tag = TAGS[role]
        body += [f"vseries{tag} {tag}series 0 dc 0 ac 1",
                 f"xseries{tag} {_nodes(cell, {driven: f'{tag}series'})} {cell} {sizes}"]
        for branch, (other, _, _, _) in zip(branches, windings):
            centre.append((f"y{tag}{TAGS[other]}", f"l.xseries{tag}.{branch}#branch"))

    dc = [f"v({TAGS[role]}place)" for role, _, _, _ in windings]
    control = ["set num_threads=1", "set numdgt=12", "op", "print " + " ".join(dc)]
    names = list(dc)
    for index, frequency in enumerate(model.READING_HZ):
        control.append(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
        for label, expression in ports:
            control += _complex_lines(f"{label}_{index}", expression)
            names += [f"{label}_{index}_r", f"{label}_{index}_i"]
    control.append(f"ac lin 1 {model.CENTRE_HZ:.9g} {model.CENTRE_HZ:.9g}")
    for label, expression in centre:
        control += _complex_lines(label, expression)
        names += [f"{label}_r", f"{label}_i"]

    text = "\n".join([f"* {name}: readings of the winding subcircuits", f".include {library_path}",
                      f".temp {TEMP_C:g}", *body, ".control", *control, ".endc", ".end", ""])
    return text, names


def readings(cell, values):
    """ngspice's figures from the printed values, by winding."""
    found = {}
    windings = WINDINGS[cell]
    admittance = numpy.array([[complex(values[f"y{TAGS[column]}{TAGS[row]}_r"],
                                       values[f"y{TAGS[column]}{TAGS[row]}_i"])
                               for column, _, _, _ in windings] for row, _, _, _ in windings])
    series = numpy.linalg.inv(admittance)
    omega = 2 * math.pi * model.CENTRE_HZ
    for index, (role, _, _, _) in enumerate(windings):
        tag = TAGS[role]
        entry = {"resistance": values[f"v({tag}place)"], "inductance": series[index, index].imag / omega}
        for kind in ("place", "cell"):
            entry[kind] = {}
            for step, frequency in enumerate(model.READING_HZ):
                impedance = complex(values[f"{kind}{tag}_{step}_r"], values[f"{kind}{tag}_{step}_i"])
                entry[kind][frequency] = (impedance.imag / (2 * math.pi * frequency), impedance.imag / impedance.real)
        found[role] = entry
    if len(windings) == 2:
        found["coupling"] = series[0, 1].imag / math.sqrt(series[0, 0].imag * series[1, 1].imag)
    return found


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def library_path(inductor_library):
    return inductor_library


@pytest.fixture(scope="module")
def cells(root):
    found = {}
    for name in CELLS:
        primitive, parameters = build.read_cell(root / "designs/primitives.toml", name)
        drawn = library.draw(primitive, name=name, **parameters)
        cell = "inductor2" if primitive == "spiral" else "inductor3"
        found[name] = (cell, dict(drawn.record.measured), dict(drawn.parameters))
    return found


@pytest.fixture(scope="module")
def outputs(tmp_path_factory, library_path, cells):
    """What ngspice printed on each cell's deck, and the names the deck prints."""
    found = {}
    for name, (cell, measured, _) in cells.items():
        folder = tmp_path_factory.mktemp(name)
        text, names = deck(name, cell, measured, library_path)
        (folder / f"{name}.cir").write_text(text)
        found[name] = (devices.run_deck(folder / f"{name}.cir", folder), names)
    return found


@pytest.fixture(scope="module")
def spice(cells, outputs):
    return {name: readings(cells[name][0], printed(*outputs[name])) for name in cells}


def _report(rows):
    misses = []
    for label, found, reference in rows:
        error = relative(found, reference)
        print(f"{label:<46} {found:>14.6g} {reference:>14.6g} {error:>+10.2e}")
        if not within(found, reference):
            misses.append(f"{label}: {found:.6g} against ngspice {reference:.6g} ({error:+.2%})")
    return misses


# ----------------------------------------------------------------------
# Reported figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_single_ended_readings_follow_ngspice(cells, spice, name):
    cell, _, parameters = cells[name]
    rows = []
    for role, prefix, _, _ in WINDINGS[cell]:
        reported = parameters[f"{prefix}single_ended"]
        assert [row["frequency"] for row in reported] == list(model.READING_HZ)
        for row in reported:
            inductance, quality = spice[name][role]["place"][row["frequency"]]
            label = f"{name} {role} {row['frequency'] / 1e9:g} GHz"
            rows += [(f"{label} L", row["inductance"], inductance), (f"{label} Q", row["quality"], quality)]
    assert not _report(rows)


@pytest.mark.parametrize("name", CELLS)
def test_series_cell_readings_follow_ngspice(cells, spice, name):
    cell, measured, _ = cells[name]
    item = inductors.model(cell, **{key: measured[key] * (1 if key == "nr_r" else 1e-6) for key in model.PARAMETERS})
    rows = []
    for port, (role, _, _, _) in enumerate(WINDINGS[cell]):
        for frequency in model.READING_HZ:
            reading = item.reading(frequency, TEMP_C, True, port)
            inductance, quality = spice[name][role]["cell"][frequency]
            label = f"{name} {role} {frequency / 1e9:g} GHz, cell alone"
            rows += [(f"{label} L", reading.inductance, inductance), (f"{label} Q", reading.quality, quality)]
    assert not _report(rows)


@pytest.mark.parametrize("name", CELLS)
def test_series_figures_follow_ngspice(cells, spice, name):
    cell, _, parameters = cells[name]
    rows = []
    for role, prefix, _, _ in WINDINGS[cell]:
        rows += [(f"{name} {role} L series at the band centre", parameters[f"{prefix}inductance"],
                  spice[name][role]["inductance"]),
                 (f"{name} {role} R at DC", parameters[f"{prefix}resistance"], spice[name][role]["resistance"])]
    if cell == "inductor3":
        rows.append((f"{name} k at the band centre", parameters["coupling"], spice[name]["coupling"]))
    assert not _report(rows)


def test_lna_cells_are_the_lna_windings(cells):
    windings = model.lna_windings()
    for name, winding in LNA.items():
        cell, measured, _ = cells[name]
        assert cell == windings[winding].cell
        assert {key: measured[key] * (1 if key == "nr_r" else 1e-6) for key in model.PARAMETERS} == pytest.approx(
            windings[winding].parameters, rel=1e-12)


def test_single_ended_is_not_the_series_cell(cells, spice):
    # the substrate branch must be in the reading: at 5.2 GHz it takes LN's Q well below the cell's own
    place = spice["spiral_ln"]["winding"]["place"][5.2e9][1]
    alone = spice["spiral_ln"]["winding"]["cell"][5.2e9][1]
    assert place < 0.5 * alone


# ----------------------------------------------------------------------
# Comparison and output checks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("found, reference, agrees", [
    (1 + 0.99 * LIMIT, 1.0, True),
    (1 + 1.01 * LIMIT, 1.0, False),
    (1 - 0.99 * LIMIT, 1.0, True),
    (1 - 1.01 * LIMIT, 1.0, False),
    (1.0, 1 / (1 + 0.99 * LIMIT), True),
    (1.0, 1 / (1 + 1.01 * LIMIT), False),
    (1.0, 1 / (1 - 1.01 * LIMIT), False),
    (-1.0 - 0.99 * LIMIT, -1.0, True),
    (-1.0 - 1.01 * LIMIT, -1.0, False),
    (1.0, -1.0, False),
    (0.0, 0.0, False),
    (float("nan"), 1.0, False),
    (1.0, float("nan"), False),
    (float("inf"), 1.0, False),
])
def test_comparison_limit(found, reference, agrees):
    assert within(found, reference) is agrees


def _garbled(text, name, value):
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(f"{name} = "))
    lines[index] = f"{name} = {value}"
    return "\n".join(lines)


@pytest.mark.parametrize("case", ["cut after the op", "one value garbled", "one value nan", "one value empty",
                                  "one value twice", "empty"])
def test_missing_or_garbled_output_fails(outputs, case):
    text, names = outputs["transformer_t1"]
    last = names[-1]
    damaged = {
        "cut after the op":  text[:text.index("placep_0_r")],
        "one value garbled": _garbled(text, last, "1.2.3e-03"),
        "one value nan":     _garbled(text, last, "nan"),
        "one value empty":   _garbled(text, last, ""),
        "one value twice":   text + f"\n{last} = 1.0e-03\n",
        "empty":             "",
    }[case]
    assert printed(text, names)
    with pytest.raises(AnalysisError):
        printed(damaged, names)


def test_deck_that_ngspice_refuses_fails(tmp_path, library_path, cells):
    cell, measured, _ = cells["spiral_ls"]
    text, _ = deck("spiral_ls", cell, measured, library_path)
    (tmp_path / "refused.cir").write_text(text.replace(f" nr_r={measured['nr_r']}", "", 1))
    with pytest.raises(AnalysisError):
        devices.run_deck(tmp_path / "refused.cir", tmp_path)
