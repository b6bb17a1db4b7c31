# ======================================================================
# test_analysis_amplifier.py  Amplifier hand model against solver and ngspice
# ======================================================================

import math
import os
import tomllib

import numpy
import pytest

import decks
from russet.analysis import AnalysisError, amplifier
from russet.analysis import input as inputs
from russet.analysis.network import Network

CASES = os.path.join(os.path.dirname(__file__), "cases")
DECK = os.path.join(CASES, "lna_hand_model.cir")
with open(os.path.join(CASES, "lna_hand_model.toml"), "rb") as handle:
    CASE = tomllib.load(handle)
ELEMENTS = CASE["elements"]

BANDS = {"2g4": (2.3e9, 2.5e9), "5g2": (5.1e9, 5.3e9)}
BOLTZMANN = 1.380649e-23

# round values of the same order as the kit transistors of the deck
DEVICE = dict(gm=27e-3, gmb=3e-3, gds=1.6e-3, cgs=140e-15, cgd=81e-15, cgb=8.5e-15, csb=50e-15, cdb=39e-15)
DEVICES = {"m1": dict(DEVICE), "m2": dict(DEVICE)}




def tank(frequency, values):
    s = 2j * math.pi * frequency
    admittance = 1 / (s * values["la"] + values["rla"]) + s * values["ca"]
    admittance += 1 / (s * values["ln"] + values["rln"] + 1 / (s * values["cn"]))
    return 1 / admittance


# ----------------------------------------------------------------------
# Nodal solver
# ----------------------------------------------------------------------

def test_series_resonance_current():
    network = Network()
    network.resistor("r1", "a", "b", 10.0)
    network.inductor("l1", "b", "c", 2e-9, 1.5)
    network.capacitor("c1", "c", "0", 1e-12)
    network.resistor("r2", "a", "0", 1e6)
    frequency = 3e9
    solution = network.solve(frequency, network.excitation(currents={"a": 1e-3}))
    s = 2j * math.pi * frequency
    series = 10.0 + 1.5 + s * 2e-9 + 1 / (s * 1e-12)
    expected = 1e-3 * (series * 1e6 / (series + 1e6))
    assert network.voltage(solution, "a") == pytest.approx(expected, rel=1e-9)
    assert solution[network.branch_index("l1")] == pytest.approx(expected / series, rel=1e-9)


def test_coupled_windings_give_their_open_circuit_impedances():
    network = Network()
    network.inductor("lp", "p", "0", 2e-9, 1.0)
    network.inductor("lsec", "q", "0", 8e-9, 3.0)
    network.coupling("k1", "lp", "lsec", 0.8)
    network.resistor("rq", "q", "0", 1e12)
    frequency = 2.4e9
    solution = network.solve(frequency, network.excitation(currents={"p": 1.0}))
    omega = 2 * math.pi * frequency
    assert network.voltage(solution, "p") == pytest.approx(1.0 + 1j * omega * 2e-9, rel=1e-6)
    assert network.voltage(solution, "q") == pytest.approx(1j * omega * 0.8 * 4e-9, rel=1e-6)


def test_vccs_and_series_emf_signs():
    network = Network()
    network.resistor("rc", "c", "0", 1.0)
    network.resistor("ro", "o", "0", 100.0)
    network.vccs("g1", "o", "0", "c", "0", 0.01)
    network.inductor("l1", "e", "0", 1e-9)
    network.resistor("re", "e", "0", 50.0)
    solution = network.solve(1e9, numpy.column_stack([network.excitation(currents={"c": 1.0}),
                                                      network.excitation(voltages={"l1": 1.0})]))
    assert network.voltage(solution[:, 0], "o") == pytest.approx(-1.0)
    inductive = 2j * math.pi * 1e9 * 1e-9
    assert network.voltage(solution[:, 1], "e") == pytest.approx(50 / (50 + inductive))


@pytest.mark.parametrize("add, message", [
    (lambda network: network.resistor("r", "a", "0", 0.0), "above 0"),
    (lambda network: network.resistor("r", "a", "0", "1k"), "not a number"),
    (lambda network: network.capacitor("c", "a", "0", -1e-18), "at least 0"),
    (lambda network: network.capacitor("c", "a", "0", None), "missing"),
    (lambda network: network.inductor("l", "a", "0", 0.0), "above 0"),
    (lambda network: network.inductor("l", "a", "0", 1e-9, -0.1), "at least 0"),
    (lambda network: network.vccs("g", "a", "0", "b", "0", float("nan")), "finite"),
    (lambda network: network.impedance("z", "a", "0", 0j), "non-zero"),
    (lambda network: network.impedance("z", "a", "0", "50"), "non-zero"),
    (lambda network: network.resistor("r", 3, "0", 50.0), "not a string"),
])
def test_refused_elements(add, message):
    with pytest.raises(AnalysisError, match=message):
        add(Network())


@pytest.mark.parametrize("k, accepted", [(0.999999, True), (-0.5, True), (1.0, False), (0.0, False), ("x", False)])
def test_coupling_limits(k, accepted):
    network = Network()
    network.inductor("l1", "a", "0", 1e-9)
    network.inductor("l2", "b", "0", 1e-9)
    if accepted:
        network.coupling("k1", "l1", "l2", k)
    else:
        with pytest.raises(AnalysisError):
            network.coupling("k1", "l1", "l2", k)


def test_coupling_to_an_unknown_winding_and_a_twice_named_element_are_refused():
    network = Network()
    network.inductor("l1", "a", "0", 1e-9)
    with pytest.raises(AnalysisError, match="l9 is not defined"):
        network.coupling("k1", "l1", "l9", 0.5)
    with pytest.raises(AnalysisError, match="defined twice"):
        network.capacitor("l1", "a", "0", 1e-12)


def test_floating_node_and_bad_frequency_are_refused():
    network = Network()
    network.resistor("r1", "a", "0", 50.0)
    network.vccs("g1", "b", "0", "a", "0", 0.01)
    with pytest.raises(AnalysisError, match="singular"):
        network.solve(1e9, network.excitation(currents={"a": 1.0}))
    with pytest.raises(AnalysisError, match="frequency"):
        network.matrix(0.0)
    with pytest.raises(AnalysisError, match="frequency"):
        network.matrix("1e9")


def test_impedance_function_that_returns_no_number_is_refused():
    network = Network()
    network.impedance("z", "a", "0", lambda frequency: "open")
    with pytest.raises(AnalysisError, match="no complex number"):
        network.matrix(1e9)


# ----------------------------------------------------------------------
# Amplifier against the closed forms
# ----------------------------------------------------------------------

def simple_devices():
    """Only gm and Cgs, so that the input sees no feedback and all of i(M1) reaches D."""
    m1 = dict(gm=27e-3, cgs=140e-15, cgd=0.0, gds=0.0)
    m2 = dict(gm=27e-3, cgs=1e-21, cgd=0.0, gds=0.0)
    return {"m1": m1, "m2": m2}


def input_values():
    keys = ("lp", "lsec", "k", "c1", "c2", "cd", "cg", "rb", "ls", "rlp", "rlsec", "rls")
    return {key: ELEMENTS[key] for key in keys}


def test_amplifier_input_and_gain_follow_the_closed_forms():
    frequency = numpy.linspace(1.5e9, 6.5e9, 41)
    result = amplifier.analyse(frequency, ELEMENTS, simple_devices())
    zin = inputs.dual_band_impedance(frequency, gm=27e-3, cgs=140e-15, **input_values())
    vgs = inputs.dual_band_gain(frequency, gm=27e-3, cgs=140e-15, **input_values())

    s = 2j * math.pi * frequency
    shunt = 1 / (s * ELEMENTS["ct2"] + 1 / 50.0)
    tap = 1 / (s * ELEMENTS["ct1"]) + shunt
    drain = 1 / (1 / tank(frequency, ELEMENTS) + 1 / tap)

    # equations 15 and 16, with the tap divider to RFOUT
    gain = -vgs * 27e-3 * drain
    s21 = 2 * zin / (zin + 50) * gain * shunt / tap

    assert numpy.allclose(result.zin, zin, rtol=1e-6, atol=0)
    assert numpy.allclose(result.s11, (zin - 50) / (zin + 50), rtol=1e-6, atol=1e-9)
    assert numpy.allclose(result.gain, gain, rtol=1e-6, atol=0)
    assert numpy.allclose(result.s21, s21, rtol=1e-6, atol=0)


def test_tank_given_as_an_impedance_gives_the_same_figures_and_noise():
    frequency = numpy.array([2.4e9, 5.2e9])
    given = {key: value for key, value in ELEMENTS.items() if key not in ("la", "ca", "ln", "cn", "rla", "rln")}
    given["zload"] = lambda point: tank(point, ELEMENTS)
    drawn = amplifier.analyse(frequency, ELEMENTS, DEVICES)
    impedance = amplifier.analyse(frequency, given, DEVICES)
    assert numpy.allclose(impedance.s21, drawn.s21, rtol=1e-9)
    assert numpy.allclose(impedance.s11, drawn.s11, rtol=1e-9, atol=1e-12)

    # the thermal noise of a passive one-port is that of its real part
    assert numpy.allclose(impedance.nf_db, drawn.nf_db, rtol=1e-9)
    assert numpy.allclose(impedance.noise["load"], drawn.noise["la"] + drawn.noise["ln"], rtol=1e-9)


def test_noise_breakdown_adds_up_to_the_noise_factor():
    result = amplifier.analyse(numpy.array([2.4e9, 5.2e9]), ELEMENTS, DEVICES)
    assert set(result.noise) == {"m1", "m2", "rb", "lp", "lsec", "ls", "la", "ln"}
    total = sum(result.noise.values())
    assert numpy.allclose(10 ** (result.nf_db / 10) - 1, total, rtol=1e-12)


def test_noise_scales_with_temperature_and_gamma():
    frequency = numpy.array([2.4e9, 5.2e9])
    room = amplifier.analyse(frequency, ELEMENTS, DEVICES, temperature=27.0)
    hot = amplifier.analyse(frequency, ELEMENTS, DEVICES, temperature=125.0)
    for name in room.noise:
        assert numpy.allclose(hot.noise[name] / room.noise[name], 398.15 / 300.15, rtol=1e-9)

    double = amplifier.analyse(frequency, ELEMENTS, DEVICES, gamma={"m1": 2.0, "m2": 1.0})
    assert numpy.allclose(double.noise["m1"], 2 * room.noise["m1"], rtol=1e-9)
    assert numpy.allclose(double.noise["lsec"], room.noise["lsec"], rtol=1e-9)


def test_gate_resistance_lies_in_series_with_each_gate():
    frequency = numpy.array([2.4e9, 5.2e9])
    plain = amplifier.analyse(frequency, ELEMENTS, DEVICES)
    zero = amplifier.analyse(frequency, {**ELEMENTS, "rg1": 0.0, "rg2": 0.0}, DEVICES)
    drawn = amplifier.analyse(frequency, {**ELEMENTS, "rg1": 3.0, "rg2": 2.0}, DEVICES)
    assert numpy.allclose(zero.s21, plain.s21, rtol=1e-12)
    assert set(drawn.noise) == set(plain.noise) | {"rg1", "rg2"}
    assert numpy.all(drawn.nf_db > plain.nf_db)
    assert numpy.all(numpy.abs(drawn.s21) < numpy.abs(plain.s21))

    # M2's gate is AC ground through VDDI, so its resistance costs far less than M1's
    assert numpy.all(drawn.noise["rg2"] < drawn.noise["rg1"])
    with pytest.raises(AnalysisError, match="rg1"):
        amplifier.analyse(frequency, {**ELEMENTS, "rg1": -1.0}, DEVICES)


def test_scalar_frequency_gives_scalars():
    result = amplifier.analyse(2.4e9, ELEMENTS, DEVICES)
    assert numpy.ndim(result.s21_db) == 0 and numpy.ndim(result.nf_db) == 0
    assert numpy.ndim(result.noise["m1"]) == 0


# ----------------------------------------------------------------------
# Worse of two bands
# ----------------------------------------------------------------------

LOW = {"s11_db": -14.0, "s21_db": 9.0, "nf_db": 2.1}
HIGH = {"s11_db": -11.0, "s21_db": 6.5, "nf_db": 3.9}


def test_worse_band_in_both_orders():
    worst = amplifier.worse_band(LOW, HIGH, names=("2g4", "5g2"))
    assert worst == {"s11_db": (-11.0, "5g2"), "s21_db": (6.5, "5g2"), "nf_db": (3.9, "5g2")}
    worst = amplifier.worse_band(HIGH, LOW, names=("5g2", "2g4"))
    assert worst == {"s11_db": (-11.0, "5g2"), "s21_db": (6.5, "5g2"), "nf_db": (3.9, "5g2")}


def test_worse_band_picks_each_figure_on_its_own():
    first = {"s11_db": [-20.0, -9.5], "s21_db": [8.0, 7.0], "nf_db": [2.0, 2.2]}
    second = {"s11_db": [-12.0, -15.0], "s21_db": [6.0, 9.0], "nf_db": [4.0, 3.0]}
    expected = {"s11_db": (-9.5, "a"), "s21_db": (6.0, "b"), "nf_db": (4.0, "b")}
    assert amplifier.worse_band(first, second, names=("a", "b")) == expected
    swapped = amplifier.worse_band(second, first, names=("b", "a"))
    assert swapped == expected


def test_worse_band_takes_performance_results():
    low = amplifier.analyse(numpy.linspace(*BANDS["2g4"], 5), ELEMENTS, DEVICES)
    high = amplifier.analyse(numpy.linspace(*BANDS["5g2"], 5), ELEMENTS, DEVICES)
    worst = amplifier.worse_band(low, high, names=("2g4", "5g2"))
    assert worst["nf_db"] == (pytest.approx(float(high.nf_db.max())), "5g2")
    assert worst["s11_db"][0] == pytest.approx(max(low.s11_db.max(), high.s11_db.max()))


@pytest.mark.parametrize("band", [{"s21_db": 9.0, "nf_db": 2.1}, {**LOW, "nf_db": "x"},
                                  {**LOW, "s11_db": float("nan")}, {**LOW, "s21_db": []}, None])
def test_worse_band_refuses_a_missing_or_garbled_figure(band):
    with pytest.raises(AnalysisError, match="band b"):
        amplifier.worse_band(LOW, band, names=("a", "b"))


def test_worse_band_refuses_equal_names():
    with pytest.raises(AnalysisError, match="two different names"):
        amplifier.worse_band(LOW, HIGH, names=("2g4", "2g4"))


# ----------------------------------------------------------------------
# Refused amplifier inputs
# ----------------------------------------------------------------------

REQUIRED = ("lp", "lsec", "k", "ls", "cg", "rb", "ct1", "la", "ca", "ln", "cn")


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_element_is_refused(key):
    values = {name: value for name, value in ELEMENTS.items() if name != key}
    with pytest.raises(AnalysisError, match=f"{key} is missing"):
        amplifier.analyse(2.4e9, values, DEVICES)


@pytest.mark.parametrize("key", sorted(ELEMENTS))
@pytest.mark.parametrize("bad", ["3n", float("nan"), float("inf"), None, False])
def test_garbled_element_is_refused(key, bad):
    with pytest.raises(AnalysisError, match=key):
        amplifier.analyse(2.4e9, {**ELEMENTS, key: bad}, DEVICES)


@pytest.mark.parametrize("key", REQUIRED)
def test_element_at_zero_is_refused(key):
    amplifier.analyse(2.4e9, {**ELEMENTS, key: 1e-6 if key == "k" else 1e-18}, DEVICES)
    with pytest.raises(AnalysisError, match=key):
        amplifier.analyse(2.4e9, {**ELEMENTS, key: 0.0}, DEVICES)


@pytest.mark.parametrize("key", ["c1", "c2", "cd", "ct2", "rlp", "rlsec", "rls", "rla", "rln"])
def test_element_below_zero_is_refused_where_zero_is_allowed(key):
    amplifier.analyse(2.4e9, {**ELEMENTS, key: 0.0}, DEVICES)
    with pytest.raises(AnalysisError, match=key):
        amplifier.analyse(2.4e9, {**ELEMENTS, key: -1e-18}, DEVICES)


def test_coupling_of_one_is_refused():
    amplifier.analyse(2.4e9, {**ELEMENTS, "k": 0.999999}, DEVICES)
    with pytest.raises(AnalysisError, match="k=1 must be below 1"):
        amplifier.analyse(2.4e9, {**ELEMENTS, "k": 1.0}, DEVICES)


@pytest.mark.parametrize("change, message", [
    ({"lsc": 9.5e-9}, "unknown key 'lsc'"),
    ({"zload": 50 + 20j}, "not both"),
    ({"zload": "50"}, "zload"),
])
def test_unknown_or_conflicting_element_is_refused(change, message):
    with pytest.raises(AnalysisError, match=message):
        amplifier.analyse(2.4e9, {**ELEMENTS, **change}, DEVICES)


def test_elements_that_are_no_mapping_are_refused():
    with pytest.raises(AnalysisError, match="mapping"):
        amplifier.analyse(2.4e9, list(ELEMENTS.items()), DEVICES)


@pytest.mark.parametrize("devices", [
    {"m1": DEVICE},
    {"m1": DEVICE, "m2": {**DEVICE, "gm": "27m"}},
    {"m1": {key: value for key, value in DEVICE.items() if key != "cgs"}, "m2": DEVICE},
    {"m1": {**DEVICE, "cgs": 0.0}, "m2": DEVICE},
    {"m1": {**DEVICE, "gm": 0.0}, "m2": DEVICE},
    {"m1": {**DEVICE, "cgd": -1e-18}, "m2": DEVICE},
    {"m1": {**DEVICE, "cdb": float("nan")}, "m2": DEVICE},
    {"m1": {**DEVICE, "vth": 0.4}, "m2": DEVICE},
])
def test_missing_or_garbled_device_value_is_refused(devices):
    with pytest.raises(AnalysisError, match="devices"):
        amplifier.analyse(2.4e9, ELEMENTS, devices)


@pytest.mark.parametrize("change, message", [
    ({"temperature": -273.15}, "temperature"),
    ({"temperature": "hot"}, "temperature"),
    ({"gamma": 0.0}, "gamma"),
    ({"gamma": {"m1": 1.0}}, "gamma"),
    ({"z0": 0.0}, "z0"),
    ({"frequency": 0.0}, "frequency"),
    ({"frequency": None}, "frequency"),
])
def test_refused_analysis_settings(change, message):
    settings = {"frequency": 2.4e9, **change}
    frequency = settings.pop("frequency")
    with pytest.raises(AnalysisError, match=message):
        amplifier.analyse(frequency, ELEMENTS, DEVICES, **settings)


def test_settings_just_inside_their_limits_are_accepted():
    amplifier.analyse(2.4e9, ELEMENTS, DEVICES, temperature=-273.0, gamma=1e-3, z0=1e-3)


# ----------------------------------------------------------------------
# Hand model against ngspice
# ----------------------------------------------------------------------

def deck_values():
    return decks.deck_values(DECK, ELEMENTS)


def test_deck_holds_the_element_values_of_its_table():
    values = deck_values()
    assert set(values) == set(ELEMENTS)
    for key, value in ELEMENTS.items():
        assert values[key] == pytest.approx(value, rel=1e-9), key


@pytest.fixture(scope="module")
def simulation(kit_folder, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_hand_model")
    printed = decks.run_case(DECK, folder, kit_folder)
    bands = {band: numpy.genfromtxt(folder / f"band_{band}.txt", names=True) for band in BANDS}
    return printed, bands


def operating_point(printed):
    """Small-signal values of M1 and M2, overlap and junction capacitance added to the intrinsic."""
    devices, gamma = {}, {}
    for name, instance in (("m1", "xm1"), ("m2", "xm2")):
        def value(key):
            return printed[f"@n.{instance}.nsg13_lv_nmos[{key}]"]
        devices[name] = dict(gm=value("gm"), gmb=value("gmb"), gds=value("gds"),
                             cgs=value("cgs") + value("cgsol"), cgd=value("cgd") + value("cgdol"),
                             cgb=value("cgb"), csb=value("csb") + value("cjs"), cdb=value("cdb") + value("cjd"))
        gamma[name] = value("sid") / (4 * BOLTZMANN * 300.15 * value("gm"))
    return devices, gamma


def test_deck_bias_is_in_range(simulation):
    printed, _ = simulation
    assert 2e-3 < -printed["i(vdd)"] < 3e-3


@pytest.mark.parametrize("band", BANDS)
@pytest.mark.parametrize("figure", ["s11_db", "s21_db", "gain_db"])
def test_hand_model_follows_ngspice_over_each_band(simulation, band, figure):
    printed, bands = simulation
    devices, _ = operating_point(printed)
    spice = bands[band]
    assert spice["frequency"].min() == pytest.approx(BANDS[band][0])
    assert spice["frequency"].max() == pytest.approx(BANDS[band][1])
    hand = amplifier.analyse(spice["frequency"], ELEMENTS, devices)
    difference = numpy.abs(getattr(hand, figure) - spice[figure])
    assert difference.max() < 1.5, f"{figure} at {band}: worst difference {difference.max():.2f} dB"


def test_hand_noise_figure_follows_ngspice(simulation):
    # The tolerance of 0.2 dB covers what the hand model leaves out: induced gate noise,
    # its correlation with the channel noise, and the transcapacitances of the kit model.
    printed, _ = simulation
    devices, gamma = operating_point(printed)
    hand = amplifier.analyse(numpy.array([2.4e9, 5.2e9]), ELEMENTS, devices, temperature=27.0, gamma=gamma)
    spice = numpy.array([printed["nf_2g4_db"], printed["nf_5g2_db"]])
    assert numpy.abs(hand.nf_db - spice).max() < 0.2


def test_default_gamma_reads_the_noise_figure_high(simulation):
    printed, _ = simulation
    devices, _ = operating_point(printed)
    hand = amplifier.analyse(numpy.array([2.4e9, 5.2e9]), ELEMENTS, devices)
    assert numpy.all(hand.nf_db > numpy.array([printed["nf_2g4_db"], printed["nf_5g2_db"]]))
