# ======================================================================
# test_analysis_input.py  Input network closed forms against the solver
# ======================================================================

import math

import numpy
import pytest

from russet.analysis import AnalysisError
from russet.analysis import input as inputs
from russet.analysis.network import Network

DEVICE = dict(gm=27e-3, cgs=140e-15, ls=1.65e-9)
WINDINGS = dict(lp=2.2e-9, lsec=9.5e-9, k=0.77)
LOSSES = dict(rlp=2.2, rlsec=11.4, rls=2.0)
SHUNTS = dict(c1=0.8e-12, c2=0.1e-12)
GATE = dict(cd=0.22e-12, cg=10e-12, rb=10e3)

SWEEP = numpy.linspace(1e9, 7e9, 61)


def solve(network, frequency, node):
    """Solutions for 1 A into node, one for each frequency."""
    return [network.solve(point, network.excitation(currents={node: 1.0})) for point in numpy.atleast_1d(frequency)]


def gate_network(network, gm, cgs, ls, cd=0.0, rls=0.0, gate="g1"):
    network.capacitor("cgs", gate, "s1", cgs)
    network.capacitor("cd", gate, "s1", cd)
    network.vccs("gm", "0", "s1", gate, "s1", gm)
    network.inductor("ls", "s1", "0", ls, rls)


def transformer_network(lp, lsec, k, gm, cgs, ls, cd=0.0, c1=0.0, c2=0.0, cg=math.inf, rb=math.inf,
                        rlp=0.0, rlsec=0.0, rls=0.0):
    network = Network()
    network.capacitor("c1", "rfin", "0", c1)
    network.inductor("lp", "rfin", "0", lp, rlp)
    network.inductor("lsec", "ns", "0", lsec, rlsec)
    network.coupling("k1", "lp", "lsec", k)
    network.capacitor("c2", "ns", "0", c2)
    gate = "ns"
    if not math.isinf(cg):
        network.capacitor("cg", "ns", "g1", cg)
        gate = "g1"
    if not math.isinf(rb):
        network.resistor("rb", gate, "0", rb)
    gate_network(network, gm, cgs, ls, cd, rls, gate)
    return network, gate


def nodal_input(frequency, **values):
    network, gate = transformer_network(**values)
    impedance, gain = [], []
    for solution in solve(network, frequency, "rfin"):
        vin = network.voltage(solution, "rfin")
        impedance.append(vin)
        gain.append((network.voltage(solution, gate) - network.voltage(solution, "s1")) / vin)
    return numpy.array(impedance), numpy.array(gain)


def printed_equation_11(frequency, lp, lsec, k, gm, cgs, ls, cd=0.0):
    s = 2j * math.pi * frequency
    ct, mutual = cgs + cd, k * math.sqrt(lp * lsec)
    rt = gm * ls / ct
    numerator = s * lp + s ** 2 * ct * lp * rt + s ** 3 * ct * (lp * ls + lp * lsec - mutual ** 2)
    return numerator / (1 + s ** 2 * ct * (lsec + ls) + s * ct * rt)


def printed_equation_14(frequency, lp, lsec, k, gm, cgs, ls, cd=0.0):
    s = 2j * math.pi * frequency
    ct = cgs + cd
    rt = gm * ls / ct
    return k * math.sqrt(lp * lsec) / (s ** 2 * lp * ct * (lsec * (1 - k ** 2) + ls) + s * rt * lp * ct + lp)


# degenerated device

def test_degenerated_impedance_matches_the_solver():
    network = Network()
    network.inductor("lg", "in", "g1", 4e-9, 0.0)
    gate_network(network, **DEVICE, cd=0.22e-12, rls=2.0)
    nodal = numpy.array([network.voltage(solution, "in") for solution in solve(network, SWEEP, "in")])
    closed = inputs.degenerated_impedance(SWEEP, **DEVICE, lg=4e-9, cd=0.22e-12, rls=2.0)
    assert numpy.allclose(closed, nodal, rtol=1e-6, atol=0)


def test_lossless_real_part_is_the_match_resistance():
    closed = inputs.degenerated_impedance(SWEEP, **DEVICE, cd=0.22e-12)
    rt = inputs.match_resistance(**DEVICE, cd=0.22e-12)
    assert rt == pytest.approx(27e-3 * 1.65e-9 / 360e-15)
    assert numpy.allclose(closed.real, rt, rtol=1e-9)


def test_resonance_cancels_the_reactance():
    frequency = inputs.resonance_frequency(140e-15, 1.65e-9, lg=4e-9, cd=0.22e-12)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(5.65e-9 * 360e-15)))
    impedance = inputs.degenerated_impedance(frequency, **DEVICE, lg=4e-9, cd=0.22e-12)
    assert abs(impedance.imag) < 1e-9 * abs(impedance)


def test_effective_transconductance_matches_the_solver_at_resonance():
    lg = 1 / ((2 * math.pi * 2.4e9) ** 2 * 360e-15) - 1.65e-9
    frequency = inputs.resonance_frequency(140e-15, 1.65e-9, lg=lg, cd=0.22e-12)
    assert frequency == pytest.approx(2.4e9)

    # 1 V behind 50 ohm, as its Norton equivalent
    network = Network()
    network.resistor("rs", "in", "0", 50.0)
    network.inductor("lg", "in", "g1", lg)
    gate_network(network, **DEVICE, cd=0.22e-12)
    solution = network.solve(frequency, network.excitation(currents={"in": 1 / 50.0}))
    vgs = network.voltage(solution, "g1") - network.voltage(solution, "s1")
    closed = inputs.effective_transconductance(frequency, **DEVICE, rs=50.0, cd=0.22e-12)
    assert closed == pytest.approx(27e-3 * abs(vgs), rel=1e-6)


# transformer-coupled input

def test_lossless_transformer_input_is_printed_equation_11():
    closed = inputs.transformer_impedance(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12)
    printed = printed_equation_11(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12)
    assert numpy.allclose(closed, printed, rtol=1e-9, atol=0)


def test_lossless_transformer_gain_is_printed_equation_14():
    closed = inputs.transformer_gain(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12)
    printed = printed_equation_14(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12)
    assert numpy.allclose(closed, printed, rtol=1e-9, atol=0)


def test_lossy_transformer_input_matches_the_solver():
    impedance, gain = nodal_input(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12, **LOSSES)
    closed = inputs.transformer_impedance(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12, **LOSSES)
    closed_gain = inputs.transformer_gain(SWEEP, **WINDINGS, **DEVICE, cd=0.22e-12, **LOSSES)
    assert numpy.allclose(closed, impedance, rtol=1e-6, atol=0)
    assert numpy.allclose(closed_gain, gain, rtol=1e-6, atol=0)


# input with shunt capacitors

def test_dual_band_input_matches_the_solver():
    values = dict(**WINDINGS, **SHUNTS, **DEVICE, **GATE, **LOSSES)
    impedance, gain = nodal_input(SWEEP, **values)
    assert numpy.allclose(inputs.dual_band_impedance(SWEEP, **values), impedance, rtol=1e-6, atol=0)
    assert numpy.allclose(inputs.dual_band_gain(SWEEP, **values), gain, rtol=1e-6, atol=0)


def test_dual_band_input_without_shunts_is_equation_11():
    values = dict(**WINDINGS, **DEVICE, cd=0.22e-12, **LOSSES)
    dual = inputs.dual_band_impedance(SWEEP, c1=0.0, c2=0.0, **values)
    single = inputs.transformer_impedance(SWEEP, **values)
    assert numpy.allclose(dual, single, rtol=1e-9, atol=0)
    assert numpy.allclose(inputs.dual_band_gain(SWEEP, c1=0.0, c2=0.0, **values),
                          inputs.transformer_gain(SWEEP, **values), rtol=1e-9, atol=0)


def test_scalar_frequency_gives_a_scalar():
    values = dict(**WINDINGS, **SHUNTS, **DEVICE, **GATE)
    assert isinstance(inputs.dual_band_impedance(2.4e9, **values), complex)
    assert isinstance(inputs.transformer_gain(2.4e9, **WINDINGS, **DEVICE), complex)
    assert isinstance(inputs.effective_transconductance(2.4e9, **DEVICE), float)
    assert inputs.dual_band_impedance(numpy.array([2.4e9, 5.2e9]), **values).shape == (2,)


# limits and refused inputs

FUNCTIONS = {
    "degenerated_impedance":      (inputs.degenerated_impedance, dict(frequency=2.4e9, **DEVICE, lg=1e-9)),
    "match_resistance":           (inputs.match_resistance, dict(**DEVICE)),
    "resonance_frequency":        (inputs.resonance_frequency, dict(cgs=140e-15, ls=1.65e-9)),
    "effective_transconductance": (inputs.effective_transconductance, dict(frequency=2.4e9, **DEVICE, rs=50.0)),
    "transformer_impedance":      (inputs.transformer_impedance, dict(frequency=2.4e9, **WINDINGS, **DEVICE)),
    "transformer_gain":           (inputs.transformer_gain, dict(frequency=2.4e9, **WINDINGS, **DEVICE)),
    "dual_band_impedance":        (inputs.dual_band_impedance, dict(frequency=2.4e9, **WINDINGS, **SHUNTS,
                                                                    **DEVICE, **GATE)),
    "dual_band_gain":             (inputs.dual_band_gain, dict(frequency=2.4e9, **WINDINGS, **SHUNTS,
                                                               **DEVICE, **GATE)),
}

# arguments that must be above zero, and those that may be zero
POSITIVE = ("frequency", "gm", "cgs", "ls", "lp", "lsec", "rs", "cg", "rb")
NON_NEGATIVE = ("lg", "cd", "c1", "c2", "rlp", "rlsec", "rls")


def cases(names):
    return [(function, name) for function, (_, values) in FUNCTIONS.items() for name in values if name in names]


@pytest.mark.parametrize("function, name", cases(POSITIVE))
def test_zero_is_refused_where_a_value_must_be_positive(function, name):
    call, values = FUNCTIONS[function]
    call(**{**values, name: 1e-30})
    with pytest.raises(AnalysisError, match=name):
        call(**{**values, name: 0.0})


@pytest.mark.parametrize("function, name", cases(NON_NEGATIVE))
def test_negative_is_refused_where_zero_is_allowed(function, name):
    call, values = FUNCTIONS[function]
    call(**{**values, name: 0.0})
    with pytest.raises(AnalysisError, match=name):
        call(**{**values, name: -1e-30})


@pytest.mark.parametrize("function", [name for name, (_, values) in FUNCTIONS.items() if "k" in values])
@pytest.mark.parametrize("k, accepted", [(1e-6, True), (0.999999, True), (0.0, False), (1.0, False),
                                         (-0.5, False), (1.2, False)])
def test_coupling_must_lie_between_zero_and_one(function, k, accepted):
    call, values = FUNCTIONS[function]
    if accepted:
        call(**{**values, "k": k})
    else:
        with pytest.raises(AnalysisError, match="k="):
            call(**{**values, "k": k})


@pytest.mark.parametrize("function, name", [(function, name) for function, (_, values) in FUNCTIONS.items()
                                            for name in values])
@pytest.mark.parametrize("bad", [None, "2n", float("nan"), True])
def test_missing_or_garbled_value_is_refused(function, name, bad):
    call, values = FUNCTIONS[function]
    with pytest.raises(AnalysisError):
        call(**{**values, name: bad})


@pytest.mark.parametrize("bad", [[], [2.4e9, -1.0], [2.4e9, float("inf")], ["2.4e9", "x"]])
def test_bad_frequency_array_is_refused(bad):
    with pytest.raises(AnalysisError, match="frequency"):
        inputs.dual_band_impedance(bad, **WINDINGS, **SHUNTS, **DEVICE, **GATE)


def test_infinite_value_is_refused_except_for_cg_and_rb():
    values = dict(frequency=2.4e9, **WINDINGS, **SHUNTS, **DEVICE)
    inputs.dual_band_impedance(**values, cg=math.inf, rb=math.inf)
    with pytest.raises(AnalysisError, match="lp"):
        inputs.dual_band_impedance(**{**values, "lp": math.inf})
