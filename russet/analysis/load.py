# ======================================================================
# load.py  Concurrent tank, its synthesis and swarm refinement
# ======================================================================

import argparse
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from russet.analysis import AnalysisError
from russet.analysis.network import frequencies as _frequencies

TAU = 2 * math.pi

ELEMENTS = ("la", "ca", "ln", "cn", "ct1", "ct2")

# Table II of the PSO paper states no Q, so the Q = 7.5 of its section IV is used
PAPER_BANDS = (1.8e9, 2.4e9)
PAPER_Q     = 7.5

PROJECT_BANDS = (2.4e9, 5.2e9)

# swarm constants, inertia form with the usual constriction values
INERTIA    = 0.72
PULL       = 1.49
STEP_MAX   = 0.2
PEAK_SCALE = 0.01


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _value(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise AnalysisError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise AnalysisError(f"{name} = {value} is not a finite number")
    if value < 0 or (value == 0 and not zero):
        raise AnalysisError(f"{name} = {value:g} must be {'zero or ' if zero else ''}positive")
    return value


def _bands(f1, f2):
    f1 = _value("f1", f1)
    f2 = _value("f2", f2)
    if f1 == f2:
        raise AnalysisError(f"both bands are at {f1 / 1e9:g} GHz; the synthesis needs two distinct bands")
    return f1, f2


def _pair(name, value):
    if value is None:
        return None, None
    if isinstance(value, (tuple, list)):
        if len(value) != 2:
            raise AnalysisError(f"{name} takes one value or a pair (LA, LN), not {value!r}")
        return tuple(None if item is None else _value(name, item) for item in value)
    value = _value(name, value)
    return value, value


def _losses(q, resistance):
    qa, qn = _pair("Q", q)
    ra, rn = _pair("series resistance", resistance)
    if (qa is not None and ra is not None) or (qn is not None and rn is not None):
        raise AnalysisError("give either Q or a series resistance for an inductor, not both")
    return qa, qn, ra, rn


def _series_loss(omega, inductance, q, resistance):
    if q is not None:
        return omega * inductance / q
    if resistance is not None:
        return resistance
    return 0.0


def _tank_values(la, ca, ln, cn):
    return (_value("LA", la), _value("CA", ca), _value("LN", ln), _value("CN", cn))


# ----------------------------------------------------------------------
# Tank impedance
# ----------------------------------------------------------------------

def tank_impedance(frequency, la, ca, ln, cn, q=None, resistance=None, c_node=0.0, r_node=None):
    """LA || CA || (LN + CN) at D against VDDI, in ohm.

    q or resistance is one value for both inductors or a pair (LA, LN).
    A Q gives a series resistance of omega L / Q."""
    frequencies = _frequencies(frequency)
    la, ca, ln, cn = _tank_values(la, ca, ln, cn)
    qa, qn, ra, rn = _losses(q, resistance)
    c_node = _value("node capacitance", c_node, zero=True)
    conductance = 0.0 if r_node is None else 1.0 / _value("node resistance", r_node)

    omega = TAU * frequencies
    s = 1j * omega
    branch_a = s * la + _series_loss(omega, la, qa, ra)
    branch_n = s * ln + _series_loss(omega, ln, qn, rn) + 1 / (s * cn)
    impedance = 1 / (1 / branch_a + s * (ca + c_node) + 1 / branch_n + conductance)
    return impedance if frequencies.ndim else complex(impedance)


def paper_impedance(frequency, la, ca, ln, cn, q=None):
    """Equation (12) of the PSO paper, equation (4) when q is None."""
    frequencies = _frequencies(frequency)
    la, ca, ln, cn = _tank_values(la, ca, ln, cn)
    loss = 1.0 if q is None else 1 - 1j / _value("Q", q)

    s = 1j * TAU * frequencies
    numerator = s * la * (1 + s**2 * ln * cn * loss) * loss
    denominator = (1 + s**2 * (la * ca + ln * cn + la * cn) * loss
                   + s**4 * la * ca * ln * cn * loss**2)
    impedance = numerator / denominator
    return impedance if frequencies.ndim else complex(impedance)


def dissertation_impedance(frequency, la, ca, ln, cn):
    """Equation (22) of the dissertation, with L4, C4, L3, C3 = LA, CA, LN, CN."""
    frequencies = _frequencies(frequency)
    la, ca, ln, cn = _tank_values(la, ca, ln, cn)

    s = 1j * TAU * frequencies
    numerator = (s**2 * ln * cn + 1) * s * la
    denominator = s**2 * ln * cn * (1 + s**2 * ca * la) + 1 + s**2 * la * ca + s**2 * cn * la
    impedance = numerator / denominator
    return impedance if frequencies.ndim else complex(impedance)


def band_frequencies(la, ca, ln, cn):
    """Parallel resonances of the lossless tank from equation (6), in Hz."""
    la, ca, ln, cn = _tank_values(la, ca, ln, cn)
    middle = ca / cn + ln / la + 1
    root = math.sqrt(middle**2 - 4 * ca * ln / (cn * la))
    low = math.sqrt((middle - root) / (2 * ca * ln))
    high = math.sqrt((middle + root) / (2 * ca * ln))
    return low / TAU, high / TAU


# ----------------------------------------------------------------------
# Ideal S-P synthesis
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Tank:
    la:    float
    ca:    float
    ln:    float
    cn:    float
    notch: float


def ideal_synthesis(f1, f2, cn, notch=None):
    """LA, CA and LN for two bands and a chosen CN, PSO paper equations (7) to (11).

    The notch defaults to the mean of the bands, equation (9)."""
    f1, f2 = _bands(f1, f2)
    cn = _value("CN", cn)
    omega_1, omega_2 = TAU * f1, TAU * f2

    product = omega_1**2 * omega_2**2
    omega_0 = (omega_1 + omega_2) / 2 if notch is None else TAU * _value("notch", notch)

    ln = 1 / (omega_0**2 * cn)
    inverse_la_ca = product / omega_0**2

    # (11) with (10) put in, factored so that a notch on a band gives exactly zero, not a rounding residue
    inverse_ln_ca = -(omega_0**2 - omega_1**2) * (omega_0**2 - omega_2**2) / omega_0**2
    if inverse_ln_ca <= 0:
        raise AnalysisError(f"notch at {omega_0 / TAU / 1e9:.4g} GHz is not between the bands "
                            f"({f1 / 1e9:g} and {f2 / 1e9:g} GHz): equation (11) gives "
                            f"1/(LN CA) = {inverse_ln_ca:.3g} s^-2, so CA has no positive value")

    ca = 1 / (ln * inverse_ln_ca)
    la = 1 / (ca * inverse_la_ca)
    return Tank(la, ca, ln, cn, omega_0 / TAU)


# ----------------------------------------------------------------------
# Finite-Q synthesis
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class FiniteQEquations:
    s1:       float
    p1:       float
    ln:       float
    la:       float
    notch_19: float
    notch_20: float


@dataclass(frozen=True)
class FiniteQSynthesis:
    la:       float
    ln:       float
    cn:       float
    ca_roots: tuple


def finite_q_equations(f1, f2, cn, q):
    """LN and LA exactly as PSO paper equations (17) to (20) give them.

    LA is returned with its sign, because (17) makes it negative for
    every pair of distinct bands and every Q."""
    f1, f2 = _bands(f1, f2)
    cn = _value("CN", cn)
    q = _value("Q", q)
    omega_1, omega_2 = TAU * f1, TAU * f2
    factor = 1 + 1 / q**2

    s1 = omega_1**2 + omega_2**2
    p1 = omega_1**2 * omega_2**2
    ln = (s1 / p1) / (2 * cn)
    la = (2 * ln * cn / (factor * s1) - ln**2 * cn**2) / (cn**2 * ln)
    return FiniteQEquations(s1, p1, ln, la, (f1 + f2) / 2, 1 / (TAU * math.sqrt(ln * cn)))


def _real_part_14(omega, la, ca, ln, cn, q, form):
    s = 1j * omega
    sum_lc = la * ca + ln * cn + la * cn
    product_lc = la * ca * ln * cn

    numerator = (s * la * (1 + s**2 * ln * cn * (1 - 1 / q**2))
                 - 1j / q * s * la * (1 + 2 * s**2 * ln * cn))
    denominator = (1 + s**2 * sum_lc + s**4 * product_lc * (1 - 1 / q**2)
                   - 1j / q * (s**2 * sum_lc + 2 * s**4 * product_lc))

    # (14) writes Z = (a - jb) / (c - jd) with a, b, c, d real
    a, b = numerator.real, -numerator.imag
    c, d = denominator.real, -denominator.imag
    if form == "paper":
        return (a * c - b * d) / (c**2 + d**2)
    return (a * c + b * d) / (c**2 + d**2)


def real_part_14(frequency, la, ca, ln, cn, q, form="paper"):
    """Real part of equation (14) on the parts of equation (13), in ohm.

    form "paper" takes (ac - bd) / (c^2 + d^2) as printed, form "exact"
    takes (ac + bd) / (c^2 + d^2), which is what (a - jb) / (c - jd) gives."""
    if form not in ("paper", "exact"):
        raise AnalysisError(f"form must be 'paper' or 'exact', not {form!r}")
    frequencies = _frequencies(frequency)
    la, ca, ln, cn = _tank_values(la, ca, ln, cn)
    result = _real_part_14(TAU * frequencies, la, ca, ln, cn, _value("Q", q), form)
    return result if frequencies.ndim else float(result)


def finite_q_ca(frequency, la, ln, cn, q, target=50.0, form="paper"):
    """Every CA from 1 fF to 1 nF that makes the real part of (14) equal target at one frequency."""
    if form not in ("paper", "exact"):
        raise AnalysisError(f"form must be 'paper' or 'exact', not {form!r}")
    frequency = _value("frequency", frequency)
    la, ln, cn = _value("LA", la), _value("LN", ln), _value("CN", cn)
    q = _value("Q", q)
    target = _value("target real part", target)
    omega = TAU * frequency

    def excess(ca):
        return _real_part_14(omega, la, ca, ln, cn, q, form) - target

    grid = np.logspace(-15, -9, 3001)
    values = excess(grid)
    roots = []
    for index in np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:])):
        low, high = math.log(grid[index]), math.log(grid[index + 1])
        low_sign = np.sign(values[index])
        for _ in range(80):
            middle = (low + high) / 2
            if np.sign(excess(math.exp(middle))) == low_sign:
                low = middle
            else:
                high = middle
        root = math.exp((low + high) / 2)
        if abs(excess(root)) < 1e-6 * target:
            roots.append(root)

    if not roots:
        raise AnalysisError(f"the real part of (14) ({form} form) at {frequency / 1e9:g} GHz stays between "
                            f"{values.min() + target:.4g} and {values.max() + target:.4g} ohm for CA "
                            f"from 1 fF to 1 nF, so no CA gives {target:g} ohm")
    return tuple(roots)


def finite_q_synthesis(f1, f2, cn, q, target=50.0, form="paper"):
    """PSO paper section III.B in order: LN from (20), LA from (17), CA from (14) at each band.

    (17) gives a negative LA for every pair of distinct bands, so this
    raises for every valid input. The CA step alone is finite_q_ca."""
    equations = finite_q_equations(f1, f2, cn, q)
    if equations.la <= 0:
        raise AnalysisError(f"equation (17) gives LA = {equations.la * 1e9:.4g} nH for bands "
                            f"{f1 / 1e9:g} and {f2 / 1e9:g} GHz, CN = {cn * 1e12:g} pF, Q = {q:g}, "
                            f"so the finite-Q synthesis has no positive solution")
    roots = tuple(finite_q_ca(frequency, equations.la, equations.ln, cn, q, target, form)
                  for frequency in (f1, f2))
    return FiniteQSynthesis(equations.la, equations.ln, cn, roots)


# ----------------------------------------------------------------------
# Drain node with the capacitive tap
# ----------------------------------------------------------------------

def _network(omega, values, c_dev, qa, qn, load):
    """Drain impedance and RFOUT reflection for rows of element values (n, 6) at omega (m)."""
    la, ca, ln, cn, ct1, ct2 = (values[:, index, None] for index in range(6))
    s = 1j * omega[None, :]
    branch_a = s * la + (0.0 if qa is None else omega * la / qa)
    branch_n = s * ln + (0.0 if qn is None else omega * ln / qn) + 1 / (s * cn)
    tank = 1 / (1 / branch_a + s * (ca + c_dev) + 1 / branch_n)

    tap = 1 / (s * ct1) + 1 / (1 / load + s * ct2)
    drain = 1 / (1 / tank + 1 / tap)
    output = 1 / (1 / (tank + 1 / (s * ct1)) + s * ct2)
    return drain, (output - load) / (output + load)


def _sweep(bands):
    return np.geomspace(0.5 * min(bands), 1.5 * max(bands), 401)


def _nearest_peaks(grid, magnitude, band):
    """Frequency of the local maximum of |Z| nearest to band, per row; nan where none."""
    logs = np.log(magnitude)
    inner = (logs[:, 1:-1] > logs[:, :-2]) & (logs[:, 1:-1] >= logs[:, 2:])
    distance = np.where(inner, np.abs(np.log(grid[None, 1:-1] / band)), np.inf)
    index = np.argmin(distance, axis=1)
    found = np.isfinite(distance[np.arange(len(index)), index])

    rows = np.arange(len(index))
    left, centre, right = (logs[rows, index + shift] for shift in (0, 1, 2))
    curvature = left - 2 * centre + right
    offset = np.where(curvature < 0, 0.5 * (left - right) / np.where(curvature < 0, curvature, -1), 0.0)
    step = math.log(grid[1] / grid[0])
    peak = grid[index + 1] * np.exp(offset * step)
    return np.where(found, peak, np.nan)


def _band_terms(values, bands, c_dev, q, load, r_ref):
    """Cost terms per band: phase, size, peak, match, each of shape (n, 2)."""
    qa, qn = _pair("Q", q)
    grid = _sweep(bands)
    band_omega = TAU * np.asarray(bands, dtype=float)

    drain, reflection = _network(band_omega, values, c_dev, qa, qn, load)
    sweep, _ = _network(TAU * grid, values, c_dev, qa, qn, load)

    magnitude = np.abs(drain)
    phase = (drain.imag / magnitude)**2
    size = r_ref / magnitude
    peaks = np.stack([_nearest_peaks(grid, np.abs(sweep), band) for band in bands], axis=1)
    miss = np.where(np.isnan(peaks), 1.0, np.abs(peaks / np.asarray(bands) - 1))
    peak = (miss / PEAK_SCALE)**2
    match = np.abs(reflection)**2
    return drain, peaks, reflection, phase, size, peak, match


def _costs(values, bands, c_dev, q, load, r_ref):
    _, _, _, phase, size, peak, match = _band_terms(values, bands, c_dev, q, load, r_ref)
    per_band = phase + size + peak + match
    cost = per_band.max(axis=1)
    return np.where(np.isfinite(cost), cost, np.inf)


def _row(elements):
    if not isinstance(elements, dict):
        raise AnalysisError(f"elements must be a dict of {', '.join(ELEMENTS)}, not {elements!r}")
    missing = [name for name in ELEMENTS if name not in elements]
    if missing:
        raise AnalysisError(f"elements lack {', '.join(missing)}")
    return np.array([[_value(name, elements[name]) for name in ELEMENTS]])


def _load_inputs(bands, c_dev, q, load, r_ref):
    if not isinstance(bands, (tuple, list)) or len(bands) != 2:
        raise AnalysisError(f"bands must be a pair of frequencies, not {bands!r}")
    bands = _bands(*bands)
    _pair("Q", q)
    return (bands, _value("device capacitance", c_dev, zero=True),
            _value("load", load), _value("reference resistance", r_ref))


def drain_impedance(frequency, elements, c_dev=0.0, q=None, load=50.0):
    """Impedance at D of the tank, the device capacitance and the tap into load, in ohm."""
    frequencies = _frequencies(frequency)
    values = _row(elements)
    qa, qn = _pair("Q", q)
    drain, _ = _network(TAU * np.atleast_1d(frequencies), values, _value("device capacitance", c_dev, zero=True),
                        qa, qn, _value("load", load))
    return drain[0] if frequencies.ndim else complex(drain[0, 0])


def output_reflection(frequency, elements, c_dev=0.0, q=None, load=50.0):
    """Reflection at RFOUT against load, looking back into the tap."""
    frequencies = _frequencies(frequency)
    values = _row(elements)
    qa, qn = _pair("Q", q)
    _, reflection = _network(TAU * np.atleast_1d(frequencies), values,
                             _value("device capacitance", c_dev, zero=True), qa, qn, _value("load", load))
    return reflection[0] if frequencies.ndim else complex(reflection[0, 0])


@dataclass(frozen=True)
class BandFigures:
    frequency:  float
    drain:      complex
    peak:       float
    reflection: complex
    cost:       float


def load_figures(elements, bands, c_dev=0.0, q=None, load=50.0, r_ref=100.0):
    """Figures and cost of each band for one set of elements."""
    bands, c_dev, load, r_ref = _load_inputs(bands, c_dev, q, load, r_ref)
    values = _row(elements)
    drain, peaks, reflection, phase, size, peak, match = _band_terms(values, bands, c_dev, q, load, r_ref)
    per_band = phase + size + peak + match
    return [BandFigures(bands[index], complex(drain[0, index]), float(peaks[0, index]),
                        complex(reflection[0, index]), float(per_band[0, index]))
            for index in range(2)]


def swarm_cost(elements, bands, c_dev=0.0, q=None, load=50.0, r_ref=100.0):
    """Cost of one set of elements, the worse of the two band costs.

    Each band costs sin^2 of the phase of Z at D, plus r_ref / |Z at D|,
    plus the squared miss of the nearest |Z| peak in units of 1 %,
    plus |reflection at RFOUT|^2."""
    bands, c_dev, load, r_ref = _load_inputs(bands, c_dev, q, load, r_ref)
    return float(_costs(_row(elements), bands, c_dev, q, load, r_ref)[0])


# ----------------------------------------------------------------------
# Particle swarm
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SwarmResult:
    elements:    dict
    cost:        float
    evaluations: int
    start_cost:  float | None


def swarm_start(bands, cn, c_dev, ct1, ct2):
    """Ideal S-P tank at CN with the device and tap capacitance taken out of CA.

    The tap counts with its shunt capacitance at the geometric mean of the bands."""
    if not isinstance(bands, (tuple, list)) or len(bands) != 2:
        raise AnalysisError(f"bands must be a pair of frequencies, not {bands!r}")
    tank = ideal_synthesis(bands[0], bands[1], cn)
    c_dev = _value("device capacitance", c_dev, zero=True)
    ct1, ct2 = _value("CT1", ct1), _value("CT2", ct2)

    omega = TAU * math.sqrt(bands[0] * bands[1])
    tap = 1 / (1 / (1j * omega * ct1) + 1 / (1 / 50.0 + 1j * omega * ct2))
    shunt = c_dev + tap.imag / omega
    if shunt >= tank.ca:
        raise AnalysisError(f"device and tap capacitance ({shunt * 1e12:.3g} pF) use up "
                            f"CA of {tank.ca * 1e12:.3g} pF")
    return {"la": tank.la, "ca": tank.ca - shunt, "ln": tank.ln, "cn": tank.cn, "ct1": ct1, "ct2": ct2}


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise AnalysisError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise AnalysisError(f"{name} = {value} must be at least {least}")
    return int(value)


def swarm_refine(bands, c_dev, q, bounds, swarm_size, iterations, seed, start=None, load=50.0, r_ref=100.0):
    """Particle swarm over LA, CA, LN, CN, CT1 and CT2 within bounds, minimising swarm_cost.

    Uses exactly swarm_size * iterations evaluations, the first iteration
    being the initial swarm. A start, when given, is particle 0."""
    bands, c_dev, load, r_ref = _load_inputs(bands, c_dev, q, load, r_ref)
    swarm_size = _count("swarm size", swarm_size, 2)
    iterations = _count("iterations", iterations, 1)
    seed = _count("seed", seed, 0)

    if not isinstance(bounds, dict):
        raise AnalysisError(f"bounds must be a dict of (low, high) per element, not {bounds!r}")
    lows, highs = [], []
    for name in ELEMENTS:
        if name not in bounds:
            raise AnalysisError(f"bounds lack {name}")
        pair = bounds[name]
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise AnalysisError(f"bounds of {name} must be (low, high), not {pair!r}")
        low, high = _value(f"lower bound of {name}", pair[0]), _value(f"upper bound of {name}", pair[1])
        if high <= low:
            raise AnalysisError(f"bounds of {name} are empty ({low:g} to {high:g})")
        lows.append(math.log(low))
        highs.append(math.log(high))
    lows, spans = np.array(lows), np.array(highs) - np.array(lows)

    def values(position):
        return np.exp(lows + position * spans)

    def evaluate(position):
        return _costs(values(position), bands, c_dev, q, load, r_ref)

    # initial swarm, in log space scaled to the bounds
    generator = np.random.default_rng(seed)
    position = generator.random((swarm_size, len(ELEMENTS)))
    velocity = generator.uniform(-0.1, 0.1, (swarm_size, len(ELEMENTS)))
    start_cost = None
    if start is not None:
        row = np.log(_row(start)[0])
        scaled = (row - lows) / spans
        if np.any(scaled < 0) or np.any(scaled > 1):
            outside = [name for name, value in zip(ELEMENTS, scaled) if not 0 <= value <= 1]
            raise AnalysisError(f"start lies outside the bounds in {', '.join(outside)}")
        position[0] = scaled

    cost = evaluate(position)
    evaluations = swarm_size
    if start is not None:
        start_cost = float(cost[0])
    best_position, best_cost = position.copy(), cost.copy()
    leader = int(np.argmin(best_cost))

    # flight
    for _ in range(iterations - 1):
        pull_own, pull_leader = generator.random((2, swarm_size, len(ELEMENTS)))
        velocity = (INERTIA * velocity
                    + PULL * pull_own * (best_position - position)
                    + PULL * pull_leader * (best_position[leader] - position))
        velocity = np.clip(velocity, -STEP_MAX, STEP_MAX)
        position = position + velocity
        outside = (position < 0) | (position > 1)
        position = np.clip(position, 0, 1)
        velocity[outside] = 0

        cost = evaluate(position)
        evaluations += swarm_size
        better = cost < best_cost
        best_position[better] = position[better]
        best_cost[better] = cost[better]
        leader = int(np.argmin(best_cost))

    best = values(best_position[leader])
    return SwarmResult(dict(zip(ELEMENTS, (float(value) for value in best))),
                       float(best_cost[leader]), evaluations, start_cost)


# ----------------------------------------------------------------------
# Paper tables
# ----------------------------------------------------------------------

def read_paper_table(path):
    """Rows of a transcribed paper table, values in F and H."""
    scale = {"pF": 1e-12, "nH": 1e-9}
    rows = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        entry = {}
        for key, text in row.items():
            name, _, unit = key.partition("_")
            entry[name] = float(text) * scale[unit] if unit in scale else text
        rows.append(entry)
    if not rows:
        raise AnalysisError(f"{path}: no rows")
    return rows


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# device capacitance and Q are inputs of this case until the device and spiral models exist
SWARM_CASE = {
    "bands":      PROJECT_BANDS,
    "cn":         0.4e-12,
    "c_dev":      0.15e-12,
    "q":          10.0,
    "ct1":        0.5e-12,
    "ct2":        1.0e-12,
    "bounds":     {"la":  (0.5e-9, 5e-9),   "ca":  (0.1e-12, 3e-12), "ln":  (1e-9, 8e-9),
                   "cn":  (0.2e-12, 1e-12), "ct1": (0.05e-12, 3e-12), "ct2": (0.1e-12, 5e-12)},
    "swarm_size": 40,
    "iterations": 100,
    "seed":       1,
}


def tank_peaks(tank, q, bands):
    """Every local maximum of |Z| of a tank dict from half the lower band to twice the upper, in Hz."""
    grid = np.geomspace(0.5 * min(bands), 2 * max(bands), 40001)
    magnitude = np.abs(tank_impedance(grid, tank["la"], tank["ca"], tank["ln"], tank["cn"], q=q))
    inner = np.flatnonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:])) + 1
    return [float(grid[index]) for index in inner]


def _error(value, reference):
    return 100 * (value / reference - 1)


def _ghz(values):
    return " ".join(f"{value / 1e9:7.3f}" for value in values)


def _roots_text(frequency, la, ln, cn, q, form):
    try:
        return " ".join(f"{root * 1e12:.3f}" for root in finite_q_ca(frequency, la, ln, cn, q, 50.0, form))
    except AnalysisError:
        most = _real_part_14(TAU * frequency, la, np.logspace(-15, -9, 3001), ln, cn, q, form).max()
        return f"none (max {most:.1f} ohm)"


def _report_table_one(table):
    low, high = PAPER_BANDS
    print("Table I against the ideal S-P synthesis, 1.8 and 2.4 GHz")
    print(f"{'CN pF':>7} {'LN nH':>8} {'paper':>7} {'err %':>6} {'CA pF':>8} {'paper':>7} {'err %':>6}"
          f" {'LA nH':>8} {'paper':>7} {'err %':>6}")
    for row in table:
        tank = ideal_synthesis(low, high, row["cn"])
        print(f"{row['cn'] * 1e12:7.2f}"
              f" {tank.ln * 1e9:8.3f} {row['ln'] * 1e9:7.2f} {_error(tank.ln, row['ln']):6.2f}"
              f" {tank.ca * 1e12:8.3f} {row['ca'] * 1e12:7.2f} {_error(tank.ca, row['ca']):6.2f}"
              f" {tank.la * 1e9:8.3f} {row['la'] * 1e9:7.2f} {_error(tank.la, row['la']):6.2f}")


def _report_table_two(table):
    low, high = PAPER_BANDS
    rows = [row for row in table if row["method"] == "non-ideal"]

    print(f"\nFinite-Q equations (17) to (20) on Table II inputs, Q = {PAPER_Q}")
    print(f"{'CN pF':>7} {'LN (20)':>8} {'Tab II':>7} {'ideal':>7} {'LA (17)':>8} {'Tab II':>7} {'ideal':>7}"
          f" {'f0 (19)':>8} {'f0 (20)':>8}")
    for row in rows:
        equations = finite_q_equations(low, high, row["cn"], PAPER_Q)
        tank = ideal_synthesis(low, high, row["cn"])
        print(f"{row['cn'] * 1e12:7.2f} {equations.ln * 1e9:8.3f} {row['ln'] * 1e9:7.2f} {tank.ln * 1e9:7.3f}"
              f" {equations.la * 1e9:8.3f} {row['la'] * 1e9:7.2f} {tank.la * 1e9:7.3f}"
              f" {equations.notch_19 / 1e9:8.3f} {equations.notch_20 / 1e9:8.3f}")

    print(f"\nCA from the real part of (14) = 50 ohm on Table II's own LA, LN, CN, Q = {PAPER_Q}")
    print(f"{'CN pF':>7} {'Tab II CA':>9}  {'band':>4}  {'paper form, CA pF':<26} {'exact form, CA pF':<26}")
    for row in rows:
        for frequency in PAPER_BANDS:
            values = (frequency, row["la"], row["ln"], row["cn"], PAPER_Q)
            print(f"{row['cn'] * 1e12:7.2f} {row['ca'] * 1e12:9.2f}  {frequency / 1e9:4.1f}"
                  f"  {_roots_text(*values, 'paper'):<26} {_roots_text(*values, 'exact'):<26}")

    print(f"\nReal part of (14) against the real part of (12) on Table II's values, Q = {PAPER_Q}, ohm")
    print(f"{'CN pF':>7} {'band':>5} {'(14)':>8} {'(12)':>8}")
    for row in rows:
        for frequency in PAPER_BANDS:
            values = (frequency, row["la"], row["ca"], row["ln"], row["cn"], PAPER_Q)
            print(f"{row['cn'] * 1e12:7.2f} {frequency / 1e9:5.1f} {real_part_14(*values):8.2f}"
                  f" {paper_impedance(*values).real:8.2f}")

    print(f"\nPeaks of |Z| of every Table II row, lossless and Q = {PAPER_Q}, GHz")
    print(f"{'method':>9} {'CN pF':>6} {'lossless':>15} {'Q = 7.5':>15}")
    for row in table:
        print(f"{row['method']:>9} {row['cn'] * 1e12:6.2f} {_ghz(tank_peaks(row, None, PAPER_BANDS)):>15}"
              f" {_ghz(tank_peaks(row, PAPER_Q, PAPER_BANDS)):>15}")


def _report_project():
    low, high = PROJECT_BANDS
    q = SWARM_CASE["q"]
    tank = ideal_synthesis(low, high, 0.5e-12)
    elements = {"la": tank.la, "ca": tank.ca, "ln": tank.ln, "cn": tank.cn}
    equations = finite_q_equations(low, high, 0.5e-12, q)

    print("\nProject bands 2.4 and 5.2 GHz, CN = 0.5 pF")
    print(f"ideal           LN {tank.ln * 1e9:.3f} nH  CA {tank.ca * 1e12:.4f} pF  LA {tank.la * 1e9:.3f} nH"
          f"  notch {tank.notch / 1e9:.3f} GHz")
    print(f"equation (6)    {_ghz(band_frequencies(**elements))} GHz")
    print(f"peaks, lossless {_ghz(tank_peaks(elements, None, PROJECT_BANDS))} GHz")
    print(f"peaks, Q = {q:g}     {_ghz(tank_peaks(elements, q, PROJECT_BANDS))} GHz")
    print(f"finite Q = {q:g}   LN (20) {equations.ln * 1e9:.3f} nH  LA (17) {equations.la * 1e9:.3f} nH"
          f"  notch (20) {equations.notch_20 / 1e9:.3f} GHz")
    for frequency in PROJECT_BANDS:
        values = (frequency, tank.la, tank.ln, tank.cn, q)
        print(f"CA from (14) on the ideal LA, LN at {frequency / 1e9:g} GHz, Q = {q:g}:"
              f" paper form {_roots_text(*values, 'paper')}, exact form {_roots_text(*values, 'exact')} pF")


def _report_swarm():
    case = SWARM_CASE
    start = swarm_start(case["bands"], case["cn"], case["c_dev"], case["ct1"], case["ct2"])
    result = swarm_refine(case["bands"], case["c_dev"], case["q"], case["bounds"], case["swarm_size"],
                          case["iterations"], case["seed"], start=start)

    print(f"\nSwarm: {case['swarm_size']} particles, {case['iterations']} iterations, seed {case['seed']},"
          f" {result.evaluations} evaluations, device capacitance {case['c_dev'] * 1e12:g} pF, Q = {case['q']:g}")
    print(f"{'':>6} {'LA nH':>7} {'CA pF':>7} {'LN nH':>7} {'CN pF':>7} {'CT1 pF':>7} {'CT2 pF':>7} {'cost':>9}")
    for name, elements, cost in (("start", start, result.start_cost), ("best", result.elements, result.cost)):
        print(f"{name:>6} {elements['la'] * 1e9:7.3f} {elements['ca'] * 1e12:7.3f} {elements['ln'] * 1e9:7.3f}"
              f" {elements['cn'] * 1e12:7.3f} {elements['ct1'] * 1e12:7.3f} {elements['ct2'] * 1e12:7.3f}"
              f" {cost:9.3f}")
    print(f"{'':>6} {'band':>5} {'|Z_D| ohm':>9} {'phase deg':>9} {'peak GHz':>8} {'S22 dB':>7} {'cost':>8}")
    for name, elements in (("start", start), ("best", result.elements)):
        for figures in load_figures(elements, case["bands"], case["c_dev"], case["q"]):
            print(f"{name:>6} {figures.frequency / 1e9:5.1f} {abs(figures.drain):9.1f}"
                  f" {math.degrees(np.angle(figures.drain)):9.2f} {figures.peak / 1e9:8.4f}"
                  f" {20 * math.log10(abs(figures.reflection)):7.2f} {figures.cost:8.3f}")


def main():
    parser = argparse.ArgumentParser(description="Load synthesis tables of the hand analysis")
    parser.add_argument("--fixtures", default=str(Path(__file__).resolve().parents[2] / "tests" / "fixtures"))
    fixtures = Path(parser.parse_args().fixtures)
    _report_table_one(read_paper_table(fixtures / "pso_table1.csv"))
    _report_table_two(read_paper_table(fixtures / "pso_table2.csv"))
    _report_project()
    _report_swarm()


if __name__ == "__main__":
    main()
