# ======================================================================
# design_point.py  LNA design point at every locked corner
# ======================================================================

import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from russet import design as designs
from russet import layout as library
from russet import tech
from russet.analysis import AnalysisError, amplifier, devices, inductors
from russet.analysis.network import real
from russet.layout import gate, inductor
from russet.layout import winding as geometry
from russet.layout.canvas import LayoutError
from russet.models import ModelError
from russet.models import spiral as models
from russet.models import winding
from russet.values import whole

DESIGN_FILE = devices.DESIGN_FILE
LIMITS_FILE = devices.LIMITS_FILE
FIXTURE     = devices.FIXTURE
COMMAND     = "python3 -m russet.analysis.design_point"

BANDS = {"2g4": 2.4e9, "5g2": 5.2e9}

# bond wire and shared rail of every bench
HARNESS = {"lharness": 1e-9, "rharness": devices.HARNESS_RESISTANCE}

# DR9 asks for the supply divider with a MIM spread of 10 %
CDEC_SPREAD = 0.9

MIM      = ("c1", "c2", "cg", "cd", "ca", "cn", "ct1", "ct2", "cdec", "cb")
WINDINGS = designs.WINDINGS

# a drawn winding's inductance and the transformer's k must follow the design values this closely
DRAWN_TOLERANCE = 0.005

# binding rows of every corner; the mismatch twins are judged at tt with the same figures
ROWS = ("s11_2g4", "s11_5g2", "s21_2g4", "s21_5g2", "nf_2g4", "nf_5g2", "idd",
        "psr_2g4", "psr_5g2", "psr_100m", "k_min")
UNITS = {"s11": "dB", "s21": "dB", "nf": "dB", "idd": "mA", "psr": "dB", "k_min": ""}


# ----------------------------------------------------------------------
# Design file and limits
# ----------------------------------------------------------------------

def read_design(path=DESIGN_FILE):
    """Every design value of the LNA: element values in SI units, device sizes and winding geometry.

    The inductance of every drawn winding and the transformer's k are checked against the
    spiral model of the geometry in the file.
    """
    values = dict(devices.read_design(path))
    try:
        values.update(designs.lna(path))
    except designs.DesignError as error:
        raise AnalysisError(str(error)) from None
    found = spirals(values)
    for name, item in found.items():
        entry = values["windings"][name]
        if "under" in entry:
            drawn = estimate(found[entry["under"]], "secondary")
        elif "inner_um" in entry:
            role = "primary" if any(other.get("under") == name for other in values["windings"].values()) \
                else "spiral"
            drawn = estimate(item, role)
        else:
            continue
        if abs(drawn / values[name] - 1) > DRAWN_TOLERANCE:
            raise AnalysisError(f"design {name} = {values[name] * 1e9:.4g} nH, but the drawn winding gives "
                                f"{drawn * 1e9:.4g} nH")
    coupling = Windings(values).models["lp"].coupling(models.CENTRE_HZ)
    if abs(coupling / values["k"] - 1) > DRAWN_TOLERANCE:
        raise AnalysisError(f"design k = {values['k']:g}, but the transformer model gives {coupling:.4g} "
                            f"at {models.CENTRE_HZ / 1e9:.3g} GHz")
    return values


@dataclass(frozen=True)
class Limit:
    name:  str
    bound: float
    upper: bool
    unit:  str

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        return self.bound - value if self.upper else value - self.bound

    def met(self, value):
        return self.margin(value) >= 0


def limits(path=LIMITS_FILE):
    """Binding rows judged at every corner, by name."""
    table = devices.read_toml(path, "limits file")
    found = {}
    for spec in table.get("spec", []):
        if spec.get("stretch") or "samples" in spec or spec.get("name") not in ROWS:
            continue
        if ("max" in spec) == ("min" in spec):
            raise AnalysisError(f"limits: row {spec['name']} must hold exactly one of min and max")
        bound = real(f"limit {spec['name']}", spec.get("max", spec.get("min")))
        found[spec["name"]] = Limit(spec["name"], bound, "max" in spec, spec.get("unit", ""))
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise AnalysisError(f"limits file {path} lacks the row {missing[0]}")
    return found


# ----------------------------------------------------------------------
# Windings
# ----------------------------------------------------------------------

# model figure of each role: an inductor2, the primary of an inductor3, or the winding under it
ROLES = {"spiral": ("spiral", "inductance"), "primary": ("transformer", "primary_inductance"),
         "secondary": ("transformer", "secondary_inductance")}


def estimate(item, role="spiral", technology=None):
    """Inductance (H) of a winding as the spiral model holds it, from the summation over its drawn path.

    role is spiral (an inductor2), primary (of an inductor3), or secondary (the winding
    under the given primary).
    """
    if role not in ROLES:
        raise AnalysisError(f"role {role!r} is not known; known: {', '.join(ROLES)}")
    kind, key = ROLES[role]
    measured = inductor.measured(item)
    try:
        return models.figures(kind, measured["w"], measured["s"], measured["d"], measured["nr_r"], technology)[key]
    except ModelError as error:
        raise winding.UnreachableError(str(error)) from None


def spirals(design, technology=None):
    """Spiral of every winding, its inner diameter solved for the design's inductance in the spiral model.

    The solve (russet.models.spiral.solve_inner_diameter) keeps the diameter between the
    least the generator draws and the largest of the model's fitted range. A stacked winding follows from the winding above it (stacked_secondary).

    A winding whose inner diameter is given is drawn as given, and its inductance
    follows from the geometry instead of the design value.
    """
    technology = technology or tech.load()
    table = design["windings"]
    found = {}
    order = sorted(WINDINGS, key=lambda name: "under" in table[name])
    stacked = {entry["under"] for entry in table.values() if "under" in entry}
    for name in order:
        entry = table[name]
        try:
            if "inner_um" in entry:
                found[name] = geometry.spiral(entry["layer"], entry["width_um"], entry["spacing_um"],
                                              entry["inner_um"], entry["turns"], technology=technology)
                continue
            if "under" in entry:
                found[name] = geometry.stacked_secondary(found[entry["under"]], entry["layer"],
                                                         technology=technology)
                continue
        except LayoutError as error:
            raise winding.UnreachableError(f"{name}: {error}") from None
        kind = "transformer" if name in stacked else "spiral"
        inner = models.solve_inner_diameter(kind, design[name], entry["width_um"], entry["spacing_um"],
                                            entry["turns"], technology)
        try:
            found[name] = geometry.spiral(entry["layer"], entry["width_um"], entry["spacing_um"], inner,
                                          entry["turns"], technology=technology)
        except LayoutError as error:
            raise winding.UnreachableError(f"{name}: {error}") from None
    return found


# ----------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------

@dataclass
class Corner:
    name:        str
    figures:     dict
    breakdown:   dict = field(default_factory=dict)
    extras:      dict = field(default_factory=dict)


def _device_values(entry):
    table = {}
    for name in ("m1", "m2", "m3"):
        keys = amplifier.DIODE if name == "m3" else amplifier.DEVICES
        table[name] = {key: entry[name][key] for key in keys}
    return table


class Windings:
    """The windings of a design with the project's own spiral and transformer model."""

    def __init__(self, design, technology=None):
        technology = technology or tech.load()
        self.spirals = spirals(design, technology)
        self._drawable(technology)
        self.models, self.shunts = {}, {}
        for name, cell in (("ls", "inductor2"), ("la", "inductor2"), ("ln", "inductor2"), ("lp", "inductor3")):
            measured = inductor.measured(self.spirals[name])
            parameters = dict(w=measured["w"] * 1e-6, s=measured["s"] * 1e-6, d=measured["d"] * 1e-6,
                              nr_r=measured["nr_r"])
            try:
                self.models[name] = inductors.model(cell, technology, **parameters)
                self.shunts[name] = models.shunt(f"{cell}_shunt", technology, **parameters)
            except ModelError as error:
                raise winding.UnreachableError(f"{name}: {error}") from None
        transformer = self.models["lp"].values
        self.stack = {key: transformer[key] for key in ("chot", "cpcold", "cscold")}

    def _drawable(self, technology):
        """Refuse a winding that the layout generator can't draw."""
        for name in ("ls", "la", "ln", "lp"):
            item = self.spirals[name]
            least = inductor.transformer_least_inner_diameter if name == "lp" \
                else inductor.least_inner_diameter
            try:
                inductor.marker_fits(technology, item)
                inner, reason = least(item.width_um, item.spacing_um, item.turns, technology)
            except LayoutError as error:
                raise winding.UnreachableError(f"{name}: {error}") from None
            if inner is None or item.inner_um < inner - 1e-9:
                raise winding.UnreachableError(f"{name}: inner diameter {item.inner_um:g} um is below the least "
                                               f"the generator draws, set by {reason}")

    def branch(self, name, end):
        """Substrate branch of one end of a winding: oxide in series with the substrate."""
        values = self.shunts[name]
        oxide, resistance, silicon = (values[f"{key}{end}"] for key in ("Cox", "Rsub", "Csi"))

        def impedance(frequency):
            omega = 2 * math.pi * frequency
            return 1 / (1j * omega * oxide) + 1 / (1 / resistance + 1j * omega * silicon)
        return impedance


@functools.lru_cache(maxsize=64)
def _drawn_gates(m1_fingers, m1_finger_width, m2_fingers, m2_finger_width, length):
    pair = library.cascode_pair(m1_fingers=m1_fingers, m1_finger_width=m1_finger_width, m2_fingers=m2_fingers,
                                m2_finger_width=m2_finger_width, length=length)
    return pair.gates


def gate_resistance(design, temp_c, technology=None):
    """Drawn gate resistance of M1 and M2 (rg1, rg2), ohm at temp_c, fed as the design's gate_feed says."""
    technology = technology or tech.load()
    try:
        gates = _drawn_gates(design["m1_fingers"], design["m1_finger_width_um"], design["m2_fingers"],
                             design["m2_finger_width_um"], design["length_um"])
        return {key: gate.resistance(gates[device], design["gate_feed"], technology, temp_c)
                for key, device in (("rg1", "M1"), ("rg2", "M2"))}
    except LayoutError as error:
        raise AnalysisError(f"drawn gate of the cascode pair: {error}") from None


def _parallel(*branches):
    def impedance(frequency):
        return 1 / sum(1 / branch(frequency) for branch in branches)
    return impedance


class Model:
    """The LNA's hand model at one locked corner, with the windings of the project's spiral model."""

    def __init__(self, design, fixture, corner_name, limits_path=LIMITS_FILE, technology=None, windings=None,
                 drawn_gate=True):
        self.technology = technology or tech.load()
        self.design = design
        self.corner = devices.locked_corner(corner_name, limits_path)
        if corner_name not in fixture["values"]:
            raise AnalysisError(f"fixture has no corner {corner_name!r}")
        self.entry = fixture["values"][corner_name]
        self.hand = devices.hand_corner(fixture, corner_name, limits_path)
        self.factor = devices.cap_factor(self.corner.cap)
        self.windings = windings or Windings(design, self.technology)
        self.spirals = self.windings.spirals
        self.gamma = {name: self.entry[name]["gamma"] for name in ("m1", "m2", "m3")}
        self.devices = _device_values(self.entry)
        self.gate = gate_resistance(design, self.corner.temperature, self.technology) if drawn_gate else {}

        # the ends at VSS and VDDI fall away
        branch = self.windings.branch
        self.shunts = {
            "shunt_rfin": branch("lp", "c"),
            "shunt_ns":   branch("lp", "a"),
            "shunt_s1":   branch("ls", "a"),
            "shunt_d":    _parallel(branch("la", "a"), branch("ln", "a")),
            "shunt_tank": branch("ln", "b"),
        }

    def elements(self, frequency, cdec_scale=1.0):
        """Element values at one frequency; each spiral is its model's series impedance there."""
        design, factor, temperature = self.design, self.factor, self.corner.temperature
        values = {key: design[key] * factor for key in MIM if key != "cb"}
        values["cdec"] *= cdec_scale
        for name in ("ls", "la", "ln"):
            reading = self.windings.models[name].reading(frequency, temperature)
            if not reading.inductance > 0:
                raise AnalysisError(f"{name} is above its self-resonance at {frequency / 1e9:g} GHz")
            values[name], values[f"r{name}"] = reading.inductance, reading.resistance

        # T1 as its model's two series windings and their coupling at this frequency
        matrix = self.windings.models["lp"].impedance(frequency, temperature, capacitors=False)
        omega = 2 * math.pi * frequency
        for index, name in enumerate(("lp", "lsec")):
            values[name] = matrix[index, index].imag / omega
            values[f"r{name}"] = matrix[index, index].real
        values["k"] = matrix[0, 1].imag / math.sqrt(matrix[0, 0].imag * matrix[1, 1].imag)
        values["cx"] = self.windings.stack["chot"]

        # a study may scale the drawn T1's turn ratio (LSEC and its loss by the square) and its coupling
        ratio, coupling = design.get("t1_ratio", 1.0), design.get("t1_coupling", 1.0)
        values["lsec"] *= ratio * ratio
        values["rlsec"] *= ratio * ratio
        values["k"] = min(values["k"] * coupling, K_MOST)

        # the capacitance between the turns of each winding of T1 lies across it, to VSS, and so
        # does each hot end's share of the capacitance between the windings
        transformer = self.windings.models["lp"].values
        values["c1"] += transformer["pcturns"] + transformer["pcunder"] + self.windings.stack["cpcold"]
        values["c2"] += transformer["scturns"] + transformer["scunder"] + self.windings.stack["cscold"]
        values.update(self.shunts)
        values.update(rb=self.entry["rb"], rref=self.entry["rref"], rm=self.entry["rm"], cb=self.hand["cb"],
                      rsup=design["rsup"], **HARNESS, **self.gate)
        return values

    def band(self, frequency):
        return amplifier.analyse(frequency, self.elements(frequency), self.devices,
                                 self.corner.temperature, self.gamma)

    def two_port(self, points):
        rows = [amplifier.two_port(point, self.elements(point), self.devices) for point in points]
        return amplifier.TwoPort(numpy.asarray(points),
                                 *(numpy.array([getattr(row, key) for row in rows])
                                   for key in ("s11", "s21", "s12", "s22")))

    def stability(self):
        sweep = amplifier.sweep_points()
        response = self.two_port(sweep)
        k_min, k_frequency = amplifier.lowest(sweep, response.k, "K")
        mu_min, mu_frequency = amplifier.lowest(sweep, response.mu, "mu")
        return amplifier.Stability(k_min, k_frequency, mu_min, mu_frequency, response)

    def rejection(self):
        s21, gain = {}, {}
        for name, point in amplifier.REJECTION_POINTS.items():
            elements = self.elements(point)
            s21[name] = float(amplifier.two_port(point, elements, self.devices).s21_db)
            gain[name] = float(amplifier.supply(point, elements, self.devices).gain_db)
        return amplifier.rejection(s21, gain)

    def evaluate(self, full=True):
        """Figures of every binding row, and with full the breakdown and the supply and bias notes."""
        figures = {}
        breakdown = {}
        for name, point in BANDS.items():
            result = self.band(point)
            figures[f"s11_{name}"] = float(result.s11_db)
            figures[f"s21_{name}"] = float(result.s21_db)
            figures[f"nf_{name}"] = float(result.nf_db)
            breakdown[name] = {source: float(value) for source, value in result.noise.items()}
        figures["idd"] = self.hand["worst_current"] * 1e3
        if not full:
            return Corner(self.corner.name, figures, breakdown)

        psr = self.rejection()
        for name in ("2g4", "5g2", "100m"):
            figures[f"psr_{name}"] = psr[f"psr_{name}_db"]
        stable = self.stability()
        figures["k_min"] = stable.k_min

        elements = self.elements(BANDS["2g4"])
        divider = amplifier.supply_divider(BANDS["2g4"], elements, self.devices, CDEC_SPREAD)
        decoupled = elements["cdec"] > 0
        extras = {
            "k_min_frequency":   stable.k_min_frequency,
            "mu_min":            stable.mu_min,
            "idd_nominal":       self.hand["supply_current"] * 1e3,
            "idd_spice":         self.entry["supply_current"] * 1e3,
            "resonance":         amplifier.harness_resonance(elements) if decoupled else None,
            "resonance_spread":  amplifier.harness_resonance(elements, CDEC_SPREAD) if decoupled else None,
            "divider_spread":    float(abs(divider)),
            "filter_corner":     self.hand["filter_corner"],
            "psr_100m_band":     psr["psr_100m_band"],
            "psr_100m_samefreq": psr["psr_100m_samefreq_db"],
        }
        return Corner(self.corner.name, figures, breakdown, extras)


# ----------------------------------------------------------------------
# Every corner
# ----------------------------------------------------------------------

def evaluate(design, fixture, limits_path=LIMITS_FILE, full=True, technology=None):
    table = devices.corners(limits_path)
    windings = Windings(design, technology)
    return {name: Model(design, fixture, name, limits_path, technology, windings).evaluate(full) for name in table}


def margins(results, rows):
    """Worst margin of each row over the corners as (margin, corner); a tie keeps the first corner."""
    if not results:
        raise AnalysisError("no corner results")
    worst = {}
    for name, limit in rows.items():
        candidates = []
        for corner, result in results.items():
            if name not in result.figures:
                continue
            value = real(f"{name} at {corner}", result.figures[name])
            candidates.append((limit.margin(value), corner))
        if not candidates:
            continue
        worst[name] = min(candidates, key=lambda candidate: candidate[0])
    return worst


def misses(results, rows):
    """(row, corner, figure) of every row that a corner misses."""
    found = []
    for corner, result in results.items():
        for name, limit in rows.items():
            if name in result.figures and not limit.met(result.figures[name]):
                found.append((name, corner, result.figures[name]))
    return found


# ----------------------------------------------------------------------
# Joint search
# ----------------------------------------------------------------------

# searched values and their ranges (architecture section 1.1 where it gives one)
SEARCH = {
    "lp":   (1.5e-9, 5e-9),
    "c1":   (0.2e-12, 1.2e-12),
    "c2":   (0.01e-12, 0.4e-12),
    "cd":   (0.01e-12, 0.4e-12),
    "ls":   (0.5e-9, 2.5e-9),
    "la":   (1e-9, 6e-9),
    "ca":   (0.1e-12, 1.0e-12),
    "ln":   (1e-9, 8e-9),
    "cn":   (0.35e-12, 0.4e-12),
    "ct1":  (0.1e-12, 1.5e-12),
    "ct2":  (0.01e-12, 1.5e-12),
    "lp_width_um": (6.0, 29.5),
    "ls_width_um": (6.0, 29.5),
    "la_width_um": (6.0, 29.5),
    "ln_width_um": (6.0, 29.5),
    # the primary's spacing sets the secondary's width and the split of T1's capacitance; 4 um is the fit's largest
    "lp_spacing_um": (2.0, 4.0),
}
# ideal scale factors on the drawn T1, searched only in a study (--free-t1): a point with
# either away from 1 can't be drawn by the present generator
SEARCH_T1 = {
    "t1_ratio":    (0.8, 1.25),
    "t1_coupling": (0.85, 1.1),
}
K_MOST = 0.98

SEARCH_ROWS = ("s11_2g4", "s11_5g2", "s21_2g4", "s21_5g2", "nf_2g4", "nf_5g2", "psr_2g4", "psr_5g2")
UNREACHABLE_COST = 100.0

INERTIA = 0.72
PULL    = 1.49
STEP    = 0.2


def apply(design, point):
    """Copy of the design with searched values set; widths and spacings go into the winding table.

    A winding whose inductance, width or spacing is set loses its inner diameter, which
    is then solved again for the inductance.
    """
    changed = dict(design)
    changed["windings"] = {name: dict(entry) for name, entry in design["windings"].items()}
    for key, value in point.items():
        if key not in SEARCH and key not in SEARCH_T1:
            raise AnalysisError(f"unknown search value {key!r}")
        name, _, dimension = key.partition("_")
        if dimension in ("width_um", "spacing_um"):
            if "under" in changed["windings"][name]:
                raise AnalysisError(f"{name} is stacked, so its {dimension} is not searched")
            changed["windings"][name][dimension] = round(float(value), 2)
        else:
            changed[key] = float(value)
        if name in changed["windings"]:
            changed["windings"][name].pop("inner_um", None)
    return changed


def with_turns(design, name, turns):
    """Copy of the design with one winding at this many turns, and a winding under it at its ratio."""
    turns = whole("turns", turns, error=AnalysisError)
    table = design["windings"]
    if name not in table or "under" in table[name]:
        drawn = [key for key, entry in table.items() if "under" not in entry]
        raise AnalysisError(f"winding {name!r} is not drawn on its own; known: {', '.join(drawn)}")
    changed = dict(design)
    changed["windings"] = {key: dict(entry) for key, entry in table.items()}
    changed["windings"][name]["turns"] = turns
    changed["windings"][name].pop("inner_um", None)
    for entry in changed["windings"].values():
        if entry.get("under") == name:
            entry["turns"] = designs.SECONDARY_RATIO * turns
    return changed


def read_turns(text):
    """NAME=TURNS as the command takes it."""
    name, equals, count = text.partition("=")
    if not equals:
        raise AnalysisError(f"turns {text!r} is not NAME=TURNS")
    try:
        return name.strip(), int(count)
    except ValueError:
        raise AnalysisError(f"turns {text!r}: {count!r} is not a whole number") from None


def read_point(path):
    """Searched values as a search prints them, one 'key = value' a line, '#' lines skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AnalysisError(f"start point {path}: {error.strerror}") from None
    point = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, equals, text = (part.strip() for part in line.partition("="))
        if not equals or (key not in SEARCH and key not in SEARCH_T1):
            raise AnalysisError(f"start point {path}:{number}: {line.strip()!r} is no searched value")
        try:
            value = float(text)
        except ValueError:
            raise AnalysisError(f"start point {path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise AnalysisError(f"start point {path}:{number}: {key} = {text} is not a positive number")
        point[key] = value
    if not point:
        raise AnalysisError(f"start point {path} holds no searched value")
    return point


def quick(design, fixture, limits_path=LIMITS_FILE, technology=None):
    """Band and supply-rejection figures at every corner, without the stability sweep."""
    results = {}
    windings = Windings(design, technology)
    for name in devices.corners(limits_path):
        model = Model(design, fixture, name, limits_path, technology, windings)
        result = model.evaluate(full=False)
        psr = model.rejection()
        for band in ("2g4", "5g2", "100m"):
            result.figures[f"psr_{band}"] = psr[f"psr_{band}_db"]
        results[name] = result
    return results


def search_cost(design, fixture, rows, limits_path=LIMITS_FILE):
    """Least margin over the searched rows and corners, negated so that lower is better."""
    try:
        results = quick(design, fixture, limits_path)
    except winding.UnreachableError:
        return UNREACHABLE_COST
    worst = margins(results, {name: rows[name] for name in SEARCH_ROWS})
    return -min(margin for margin, _ in worst.values())


_WORKER = {}


def _worker_start(design, fixture, rows, limits_path):
    _WORKER.update(design=design, fixture=fixture, rows=rows, limits_path=limits_path)


def _worker_cost(point):
    return search_cost(apply(_WORKER["design"], point), _WORKER["fixture"], _WORKER["rows"],
                       _WORKER["limits_path"])


def search(design, fixture, swarm_size, iterations, seed, jobs=1, limits_path=LIMITS_FILE, free_t1=False):
    """Particle swarm over SEARCH in log space from the design, for exactly swarm_size * iterations evaluations.

    With free_t1 the turn ratio and coupling of T1 are searched as well, as ideal scale
    factors (SEARCH_T1). Returns (best point, its cost, the start's cost). Particle 0
    starts at the design.
    """
    from concurrent.futures import ProcessPoolExecutor

    rows = limits(limits_path)
    ranges = dict(SEARCH, **SEARCH_T1) if free_t1 else SEARCH
    names = list(ranges)
    lows = numpy.log([ranges[name][0] for name in names])
    spans = numpy.log([ranges[name][1] for name in names]) - lows

    def start_value(key):
        name, _, dimension = key.partition("_")
        if dimension in ("width_um", "spacing_um"):
            return design["windings"][name][dimension]
        if key in SEARCH_T1:
            return design.get(key, 1.0)
        return design[key]

    start = (numpy.log([start_value(name) for name in names]) - lows) / spans
    if numpy.any(start < 0) or numpy.any(start > 1):
        outside = [name for name, value in zip(names, start) if not 0 <= value <= 1]
        raise AnalysisError(f"the design lies outside the search ranges in {', '.join(outside)}")

    def points(positions):
        return [dict(zip(names, (float(value) for value in numpy.exp(lows + row * spans)))) for row in positions]

    generator = numpy.random.default_rng(seed)
    position = generator.random((swarm_size, len(names)))
    position[0] = start
    velocity = generator.uniform(-0.1, 0.1, position.shape)
    with ProcessPoolExecutor(jobs, initializer=_worker_start,
                             initargs=(design, fixture, rows, str(limits_path))) as pool:
        def costs(positions):
            return numpy.array(list(pool.map(_worker_cost, points(positions))))

        cost = costs(position)
        start_cost = float(cost[0])
        best_position, best_cost = position.copy(), cost.copy()
        leader = int(numpy.argmin(best_cost))
        for _ in range(iterations - 1):
            pull_own, pull_leader = generator.random((2, *position.shape))
            velocity = (INERTIA * velocity + PULL * pull_own * (best_position - position)
                        + PULL * pull_leader * (best_position[leader] - position))
            velocity = numpy.clip(velocity, -STEP, STEP)
            position = numpy.clip(position + velocity, 0, 1)
            cost = costs(position)
            better = cost < best_cost
            best_position[better] = position[better]
            best_cost[better] = cost[better]
            leader = int(numpy.argmin(best_cost))
            print(f"search: best least margin {-best_cost[leader]:.3f} dB", file=sys.stderr, flush=True)
    return points(best_position[leader:leader + 1])[0], float(best_cost[leader]), start_cost


# ----------------------------------------------------------------------
# Specification faults
# ----------------------------------------------------------------------

FAULT_FIXTURE   = devices.ROOT / "tests/fixtures/device_values_half_input_width.json"
FAULT_GENERATOR = ("python3 -m russet.analysis.design_point --write-fault-devices "
                   "tests/fixtures/device_values_half_input_width.json")


def half_input_width(design):
    """M1 finger width halved; M3 shares the finger width, so the mirror ratio and current hold."""
    changed = dict(design, windings=design["windings"])
    changed["m1_finger_width_um"] = design["m1_finger_width_um"] / 2
    return changed


def short_degeneration_turn(design, technology=None):
    """LS drawn with one turn fewer at the same width, spacing and inner diameter."""
    item = spirals(design, technology)["ls"]
    if item.turns < 2:
        raise AnalysisError("LS has one turn, so it can't lose one")
    changed = dict(design)
    changed["windings"] = dict(design["windings"])
    changed["windings"]["ls"] = dict(design["windings"]["ls"], width_um=item.width_um,
                                     inner_um=item.inner_um, turns=item.turns - 1)
    changed["bias_windings"] = devices.bias_windings(changed["windings"], technology)
    return changed


def decap_removed(design):
    return dict(design, cdec=0.0)


# fault name, design change, and whether it needs the device values of its own fixture
FAULTS = {
    "half_input_width":        (half_input_width, True),
    "short_degeneration_turn": (short_degeneration_turn, False),
    "decap_removed_psr":       (decap_removed, False),
}


def fault_devices(design, limits_path=LIMITS_FILE):
    return devices.generate_values(half_input_width(design), limits_path, FAULT_GENERATOR)


def fault_stale(fixture, design, limits_path=LIMITS_FILE):
    """Differences between a fault fixture's header and the fault's bias-path values now."""
    fresh = devices.header(devices.check_design(half_input_width(design)), devices.corners(limits_path))
    return [f"{section}: fixture {fixture.get(section)!r}, now {fresh[section]!r}"
            for section in ("design", "resistors", "corners") if fixture.get(section) != fresh[section]]


def predict_faults(design, fixture, fault_fixture, nominal=None, limits_path=LIMITS_FILE, technology=None):
    """Figures of every fault at every corner, with the nominal ones, as {fault: {corner: Corner}}."""
    nominal = nominal or evaluate(design, fixture, limits_path, technology=technology)
    predicted = {}
    for name, (change, own_devices) in FAULTS.items():
        if name == "short_degeneration_turn":
            changed = change(design, technology)
        else:
            changed = change(design)
        predicted[name] = evaluate(changed, fault_fixture if own_devices else fixture, limits_path,
                                   technology=technology)
    return nominal, predicted


def fault_table(nominal, faulty, rows):
    """Per row, the corner of the faulty run's least margin: (corner, faulty figure, nominal figure, met)."""
    table = {}
    worst = margins(faulty, rows)
    for name, (margin, corner) in worst.items():
        table[name] = (corner, faulty[corner].figures[name], nominal[corner].figures[name], margin >= 0)
    return table


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def _format(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


GATE_FEEDS = (None, "both_ends", "one_end")


def gate_report(design, fixture, rows, limits_path=LIMITS_FILE, technology=None):
    """RG1 and RG2 at every corner, and the band rows at ss_wcs_125 and the least margin with no drawn
    gate, and with the gate fed at both ends and at one end."""
    technology = technology or tech.load()
    names = list(devices.corners(limits_path))
    lines = [f"drawn gate resistance of M1 and M2 in ohm, fed as gate_feed = {design['gate_feed']}",
             f"{'corner':<11} {'RG1':>6} {'RG2':>6}"]
    for name in names:
        found = gate_resistance(design, devices.locked_corner(name, limits_path).temperature, technology)
        lines.append(f"{name:<11} {found['rg1']:>6.3f} {found['rg2']:>6.3f}")
    lines += ["", "band rows at ss_wcs_125 and the least margin of the band rows over the corners, by feed",
              f"{'feed':<10} {'s21_2g4':>8} {'nf_5g2':>8} {'margin':>7} row"]
    windings = Windings(design, technology)
    band_rows = {key: limit for key, limit in rows.items() if key.startswith(("s11", "s21", "nf"))}
    for feed in GATE_FEEDS:
        changed = dict(design, gate_feed=feed or design["gate_feed"])
        results = {name: Model(changed, fixture, name, limits_path, technology, windings,
                               drawn_gate=feed is not None).evaluate(full=False) for name in names}
        margin, row = min((value[0], key) for key, value in margins(results, band_rows).items())
        hot = results["ss_wcs_125"].figures
        lines.append(f"{feed or 'none':<10} {hot['s21_2g4']:>8.2f} {hot['nf_5g2']:>8.2f} {margin:>7.2f} {row}")
    return lines


def report(design, fixture, fault_fixture=None, limits_path=LIMITS_FILE, technology=None):
    technology = technology or tech.load()
    rows = limits(limits_path)
    results = evaluate(design, fixture, limits_path, technology=technology)
    names = list(results)
    lines = [f"# {COMMAND}", f"# device values from {fixture['generator']}", ""]

    # windings
    # the hand model takes the model's substrate branches, where the secondary screens the primary
    lines.append("windings at 5.2 GHz in the spiral model: L of the summation over the drawn path, R of the "
                 "series branch at 27 C / 125 C, the current-sheet L and R for comparison; C is the oxide under "
                 "the whole winding, unscreened")
    lines.append(f"{'name':<5} {'layer':<10} {'turns':>5} {'w um':>6} {'s um':>5} {'d um':>7} {'outer':>6} "
                 f"{'L nH':>6} {'R 27':>6} {'R 125':>6} {'ohm/nH':>6} {'Lsheet':>6} {'Rsheet':>6} {'C fF':>6}")
    windings = Windings(design, technology)
    ports = {"ls": ("ls", 0, ""), "la": ("la", 0, ""), "ln": ("ln", 0, ""), "lp": ("lp", 0, "p"),
             "lsec": ("lp", 1, "s")}
    for name, item in spirals(design, technology).items():
        source, port, prefix = ports[name]
        found = windings.models[source]
        inductance = found.values[f"{prefix}lsum"]
        cold, hot = (found.reading(BANDS["5g2"], temp_c, False, port).resistance for temp_c in (27.0, 125.0))
        lines.append(f"{name:<5} {item.layer:<10} {item.turns:>5} {item.width_um:>6.2f} {item.spacing_um:>5.2f} "
                     f"{item.inner_um:>7.2f} {item.outer_um:>6.1f} {inductance * 1e9:>6.3f} {cold:>6.2f} "
                     f"{hot:>6.2f} {hot / (inductance * 1e9):>6.2f} {winding.inductance(item) * 1e9:>6.3f} "
                     f"{winding.resistance(item, BANDS['5g2'], 27.0):>6.2f} "
                     f"{inductors.shunt_capacitance(item, technology) * 1e15:>6.1f}")

    # figures per corner
    lines.append("")
    lines.append("binding rows per corner, and the margin at the worst corner")
    lines.append(f"{'row':<10} {'limit':>7} " + " ".join(f"{name:>11}" for name in names) + f" {'margin':>7} worst")
    worst = margins(results, rows)
    for name, limit in rows.items():
        bound = ("<= " if limit.upper else ">= ") + f"{limit.bound:g}"
        margin, corner = worst[name]
        lines.append(f"{name:<10} {bound:>7} " + " ".join(f"{results[c].figures[name]:>11.2f}" for c in names)
                     + f" {margin:>7.2f} {corner}")

    # noise breakdown
    lines.append("")
    lines.append("noise factor added by each source at ss_wcs_125 (F - 1 = sum)")
    breakdown = results["ss_wcs_125"].breakdown
    sources = [source for source in breakdown["2g4"] if max(breakdown[band][source] for band in BANDS) >= 1e-4]
    lines.append(f"{'band':<5} " + " ".join(f"{source:>8}" for source in sources) + f" {'NF dB':>6}")
    for band in BANDS:
        lines.append(f"{band:<5} " + " ".join(f"{breakdown[band][source]:>8.3f}" for source in sources)
                     + f" {results['ss_wcs_125'].figures['nf_' + band]:>6.2f}")

    # drawn gate resistance and its cost
    lines.append("")
    lines.extend(gate_report(design, fixture, rows, limits_path, technology))

    # supply, bias and stability
    lines.append("")
    lines.append("supply, bias filter and stability per corner")
    lines.append(f"{'corner':<11} {'Idd':>6} {'Idd+mm':>6} {'spice':>6} {'fres':>6} {'fres.9':>6} "
                 f"{'|div|.9':>7} {'filter':>6} {'K at':>6} {'mu_min':>6}")
    lines.append(f"{'':<11} {'mA':>6} {'mA':>6} {'mA':>6} {'GHz':>6} {'GHz':>6} {'':>7} {'MHz':>6} "
                 f"{'GHz':>6} {'':>6}")
    for name in names:
        extra = results[name].extras
        resonance = None if extra["resonance"] is None else extra["resonance"] / 1e9
        spread = None if extra["resonance_spread"] is None else extra["resonance_spread"] / 1e9
        lines.append(f"{name:<11} {extra['idd_nominal']:>6.2f} {results[name].figures['idd']:>6.2f} "
                     f"{extra['idd_spice']:>6.2f} {_format(resonance):>6} {_format(spread):>6} "
                     f"{extra['divider_spread']:>7.3f} {extra['filter_corner'] / 1e6:>6.2f} "
                     f"{extra['k_min_frequency'] / 1e9:>6.2f} {extra['mu_min']:>6.3f}")

    # faults
    if fault_fixture is not None:
        nominal, predicted = predict_faults(design, fixture, fault_fixture, results, limits_path, technology)
        for fault, faulty in predicted.items():
            lines.append("")
            lines.append(f"fault {fault}: figure at the corner of least margin, against the design point there")
            lines.append(f"{'row':<10} {'corner':<11} {'fault':>8} {'design':>8} {'change':>8}  verdict")
            for name, (corner, value, base, met) in fault_table(nominal, faulty, rows).items():
                lines.append(f"{name:<10} {corner:<11} {value:>8.2f} {base:>8.2f} {value - base:>+8.2f}  "
                             f"{'met' if met else 'MISSED'}")

    left = misses(results, rows)
    lines.append("")
    lines.append(last_line(left))
    return "\n".join(lines)


def last_line(left):
    """Closing line of the report, naming every missed row; the command exits with 1 when it does."""
    if not left:
        return "every binding row met at every corner"
    rows = list(dict.fromkeys(name for name, _, _ in left))
    return (f"missed: {len(rows)} binding rows ({', '.join(rows)}), so the command exits with status 1: "
            + ", ".join(f"{name} at {corner} ({value:.2f})" for name, corner, value in left))


def winding_table(design, technology=None):
    """Inner diameter of each drawn winding in the file beside the one solved for its inductance."""
    solved = spirals(dict(design, windings={name: {key: value for key, value in entry.items() if key != "inner_um"}
                                            for name, entry in design["windings"].items()}), technology)
    lines = [f"{'name':<5} {'w um':>6} {'n':>2} {'L nH':>7} {'d file':>8} {'d solved':>8}"]
    for name, entry in design["windings"].items():
        if "under" in entry:
            continue
        lines.append(f"{name:<5} {entry['width_um']:>6.2f} {entry['turns']:>2d} {design[name] * 1e9:>7.3f} "
                     f"{entry.get('inner_um', float('nan')):>8.2f} {solved[name].inner_um:>8.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Design point of the LNA at every locked corner.")
    parser.add_argument("--design", default=str(DESIGN_FILE))
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    parser.add_argument("--fixture", default=str(FIXTURE))
    parser.add_argument("--fault-fixture", default=str(FAULT_FIXTURE))
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--write-fault-devices", metavar="FIXTURE",
                        help="run the bias path of the half-width fault at every corner and write its fixture")
    action.add_argument("--search", nargs=3, type=int, metavar=("SWARM", "ITERATIONS", "SEED"),
                        help="particle swarm from the design, printing the best values found")
    action.add_argument("--windings", action="store_true",
                        help="solve each inner diameter for its inductance and print it beside the file's")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes of the search")
    parser.add_argument("--turns", action="append", default=[], metavar="NAME=TURNS",
                        help="search with a winding at this many turns, and a winding under it at its ratio")
    parser.add_argument("--start", metavar="FILE", help="search from the values that an earlier search printed")
    parser.add_argument("--free-t1", action="store_true",
                        help="search T1's turn ratio and coupling as ideal scale factors as well; a study, whose "
                             "point can't be drawn unless both come to 1")
    arguments = parser.parse_args(argv)
    try:
        design = read_design(arguments.design)
        if arguments.windings:
            print(winding_table(design))
            return 0
        if arguments.write_fault_devices:
            fixture = fault_devices(design, arguments.limits)
            Path(arguments.write_fault_devices).write_text(json.dumps(fixture, indent=1) + "\n")
            return 0
        fixture = devices.load_fixture(arguments.fixture)
        stale = devices.stale(fixture, arguments.design, arguments.limits)
        if stale:
            raise AnalysisError(f"device fixture is stale ({stale[0]}); regenerate with {devices.GENERATOR}")
        if (arguments.turns or arguments.start or arguments.free_t1) and not arguments.search:
            raise AnalysisError("--turns, --start and --free-t1 go with --search")
        if arguments.search:
            if arguments.start:
                design = apply(design, read_point(arguments.start))
            for text in arguments.turns:
                design = with_turns(design, *read_turns(text))
            swarm, iterations, seed = arguments.search
            best, cost, start = search(design, fixture, swarm, iterations, seed, arguments.jobs, arguments.limits,
                                       arguments.free_t1)
            print(f"# least margin {-start:.3f} dB at the start, {-cost:.3f} dB after {swarm * iterations} "
                  f"evaluations (seed {seed})")
            for key, value in best.items():
                print(f"{key:<12} = {value:.4g}")
            return 0
        fault_fixture = devices.load_fixture(arguments.fault_fixture)
        stale = fault_stale(fault_fixture, design, arguments.limits)
        if stale:
            raise AnalysisError(f"fault fixture is stale ({stale[0]}); regenerate with {FAULT_GENERATOR}")
        text = report(design, fixture, fault_fixture, arguments.limits)
        print(text)
        return 1 if text.splitlines()[-1].startswith("missed:") else 0
    except (AnalysisError, ModelError, LayoutError, tech.KitError) as error:
        print(f"design_point: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
