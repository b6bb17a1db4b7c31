# ======================================================================
# test_analysis_supply.py  Stability and supply rejection of the hand model
# ======================================================================

import math
import os
import tomllib

import numpy
import pytest

import decks
from russet.analysis import AnalysisError, amplifier

CASES = os.path.join(os.path.dirname(__file__), "cases")
DECK = os.path.join(CASES, "lna_supply_model.cir")
with open(os.path.join(CASES, "lna_supply_model.toml"), "rb") as handle:
    ELEMENTS = tomllib.load(handle)["elements"]
with open(os.path.join(CASES, "lna_hand_model.toml"), "rb") as handle:
    PLAIN = tomllib.load(handle)["elements"]

SUPPLY_KEYS = ("rsup", "cdec", "lharness", "rharness")
BIAS_KEYS   = ("rref", "rm", "cb")

# round values of the order of the deck's operating point
DEVICE  = dict(gm=27e-3, gmb=3e-3, gds=1.6e-3, cgs=140e-15, cgd=81e-15, cgb=8.5e-15, csb=50e-15, cdb=39e-15)
MIRROR  = dict(gm=2.7e-3, gds=0.17e-3, cgs=15e-15, cgb=0.8e-15, cdb=4.5e-15)
DEVICES = {"m1": dict(DEVICE), "m2": dict(DEVICE), "m3": dict(MIRROR)}
CASCODE = {"m1": dict(DEVICE), "m2": dict(DEVICE)}




def without(mapping, *keys):
    return {key: value for key, value in mapping.items() if key not in keys}


def closed_divider(frequency, rsup, cdec):
    capacitor = 1 / (2j * math.pi * frequency * cdec)
    return capacitor / (rsup + capacitor)


# ----------------------------------------------------------------------
# Supply path in the network
# ----------------------------------------------------------------------

def test_defaults_keep_vddi_on_ac_ground():
    frequency = numpy.array([0.1e9, 2.4e9, 5.2e9])
    plain = amplifier.analyse(frequency, PLAIN, CASCODE)
    zeros = amplifier.analyse(frequency, {**PLAIN, **dict.fromkeys(SUPPLY_KEYS, 0.0)}, CASCODE)
    assert numpy.array_equal(plain.s21, zeros.s21)
    assert numpy.array_equal(plain.nf_db, zeros.nf_db)

    # a vanishing RSUP makes VDDI a node of its own that sits on the grounded pin
    shorted = amplifier.analyse(frequency, {**PLAIN, "rsup": 1e-9}, CASCODE)
    assert numpy.allclose(shorted.s21, plain.s21, rtol=1e-6)
    assert numpy.allclose(shorted.s11, plain.s11, rtol=1e-6, atol=1e-9)


def test_two_port_agrees_with_analyse():
    frequency = numpy.linspace(1e9, 7e9, 13)
    response = amplifier.two_port(frequency, ELEMENTS, DEVICES)
    performance = amplifier.analyse(frequency, ELEMENTS, DEVICES)
    assert numpy.allclose(response.s11, performance.s11, rtol=1e-9, atol=1e-12)
    assert numpy.allclose(response.s21, performance.s21, rtol=1e-9, atol=1e-12)


def test_unilateral_model_has_no_reverse_gain():
    # with neither Cgd nor gds and no shared supply, nothing carries RFOUT back to RFIN
    unilateral = {name: {**DEVICE, "cgd": 0.0, "gds": 0.0} for name in ("m1", "m2")}
    frequency = amplifier.sweep_points()
    response = amplifier.two_port(frequency, PLAIN, unilateral)
    assert numpy.abs(response.s12).max() < 1e-12
    assert response.k.min() > 1e9

    feedback = amplifier.stability(PLAIN, CASCODE)
    assert 1 < feedback.k_min < 100


def test_supply_and_bias_add_their_noise_sources():
    result = amplifier.analyse(numpy.array([2.4e9, 5.2e9]), ELEMENTS, DEVICES)
    assert {"rsup", "rharness", "rref", "rm", "m3"} <= set(result.noise)
    total = sum(result.noise.values())
    assert numpy.allclose(10 ** (result.nf_db / 10) - 1, total, rtol=1e-12)


def test_harness_given_as_a_resistor_alone():
    result = amplifier.analyse(2.4e9, {**ELEMENTS, "lharness": 0.0}, DEVICES)
    assert "rharness" in result.noise
    response = amplifier.two_port(2.4e9, {**ELEMENTS, "lharness": 0.0}, DEVICES)
    assert numpy.isfinite(response.k)


def test_tank_given_as_an_impedance_hangs_from_vddi():
    frequency = numpy.array([0.1e9, 2.4e9, 5.2e9])

    def tank(point):
        s = 2j * math.pi * point
        admittance = 1 / (s * ELEMENTS["la"] + ELEMENTS["rla"]) + s * ELEMENTS["ca"]
        admittance += 1 / (s * ELEMENTS["ln"] + ELEMENTS["rln"] + 1 / (s * ELEMENTS["cn"]))
        return 1 / admittance

    given = {**without(ELEMENTS, "la", "ca", "ln", "cn", "rla", "rln"), "zload": tank}
    drawn = amplifier.supply(frequency, ELEMENTS, DEVICES)
    impedance = amplifier.supply(frequency, given, DEVICES)
    assert numpy.allclose(impedance.gain, drawn.gain, rtol=1e-9)
    assert numpy.allclose(impedance.divider, drawn.divider, rtol=1e-9)


# ----------------------------------------------------------------------
# Rollett K, mu and the least value
# ----------------------------------------------------------------------

def test_k_and_mu_of_a_matched_attenuator():
    # 6 dB matched pad: K = (1 + |S21|^4) / (2 |S21|^2), mu = 1 / |S21|^2
    pad = amplifier.TwoPort(numpy.array([1e9]), numpy.array([0j]), numpy.array([0.5 + 0j]),
                            numpy.array([0.5 + 0j]), numpy.array([0j]))
    assert pad.k[0] == pytest.approx(2.125)
    assert pad.mu[0] == pytest.approx(4.0)


def test_k_and_mu_of_a_potentially_unstable_two_port():
    s11, s21, s12, s22 = 0.9 * numpy.exp(-0.5j), 5.0 * numpy.exp(2.0j), 0.08 * numpy.exp(1.0j), 0.8 * numpy.exp(-0.7j)
    response = amplifier.TwoPort(numpy.array([1e9]), *(numpy.array([value]) for value in (s11, s21, s12, s22)))
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - numpy.conj(s11) * delta) + abs(s12 * s21))
    assert response.k[0] == pytest.approx(k, rel=1e-12)
    assert response.mu[0] == pytest.approx(mu, rel=1e-12)
    assert response.k[0] < 1 and response.mu[0] < 1


def test_sweep_points_cover_the_range_at_the_density():
    points = amplifier.sweep_points()
    assert points.size == 81
    assert points[0] == pytest.approx(0.1e9) and points[-1] == pytest.approx(10e9)
    assert numpy.allclose(numpy.diff(numpy.log10(points)), 1 / 40)
    assert amplifier.sweep_points(1e9, 3e9, 41).size == math.ceil(math.log10(3) * 41) + 1


@pytest.mark.parametrize("change, message", [
    ({"points_per_decade": 39}, "at least 40"),
    ({"points_per_decade": 40.5}, "whole number"),
    ({"points_per_decade": "40"}, "not a number"),
    ({"start": 0.0}, "above 0"),
    ({"stop": 0.1e9}, "above 1e"),
    ({"stop": None}, "missing"),
])
def test_sweep_past_its_limits_is_refused(change, message):
    with pytest.raises(AnalysisError, match=message):
        amplifier.sweep_points(**change)


@pytest.mark.parametrize("values, expected", [
    ([1.20, 1.05, 1.30], (1.05, 2e9)),
    ([1.30, 1.05, 1.20], (1.05, 2e9)),
    ([1.05, 1.20, 1.30], (1.05, 1e9)),
    ([1.30, 1.20, 1.05], (1.05, 3e9)),
    ([numpy.inf, 2.0, numpy.inf], (2.0, 2e9)),
])
def test_lowest_picks_the_least_value_in_either_order(values, expected):
    assert amplifier.lowest([1e9, 2e9, 3e9], values) == expected
    assert amplifier.lowest([3e9, 2e9, 1e9], values[::-1]) == expected


def test_lowest_gives_a_tie_to_the_lower_frequency():
    assert amplifier.lowest([1e9, 2e9, 3e9], [1.5, 1.1, 1.1]) == (1.1, 2e9)
    assert amplifier.lowest([3e9, 2e9, 1e9], [1.1, 1.1, 1.5]) == (1.1, 2e9)


@pytest.mark.parametrize("frequency, values, message", [
    ([1e9, 2e9], [1.0, float("nan")], "not a number"),
    ([1e9, 2e9], [1.0], "against 2 frequencies"),
    ([1e9, 2e9], "1.0 2.0", "not a number"),
    ([1e9, 2e9], None, "not a number"),
    ([1e9, 2e9], [1.0, "x"], "not a number"),
    ([0.0, 2e9], [1.0, 2.0], "frequency"),
])
def test_lowest_refuses_garbled_input(frequency, values, message):
    with pytest.raises(AnalysisError, match=message):
        amplifier.lowest(frequency, values, "K")


def test_stability_reports_the_least_k_and_mu_of_its_sweep():
    result = amplifier.stability(ELEMENTS, DEVICES)
    sweep = result.sweep
    assert sweep.frequency.size == 81
    assert result.k_min == pytest.approx(sweep.k.min())
    assert result.k_min_frequency == sweep.frequency[numpy.argmin(sweep.k)]
    assert result.mu_min == pytest.approx(sweep.mu.min())
    assert result.mu_min_frequency == sweep.frequency[numpy.argmin(sweep.mu)]

    # a denser sweep may only find a lower minimum
    denser = amplifier.stability(ELEMENTS, DEVICES, points_per_decade=160)
    assert denser.k_min <= result.k_min + 1e-12


# ----------------------------------------------------------------------
# Supply divider and harness resonance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("scale", [1.0, 0.9])
def test_divider_at_2g4_follows_rsup_into_cdec(scale):
    # The block loads VDDI with several hundred ohm against 3 ohm of CDEC, which the 1 %
    # tolerance allows for.
    frequency = 2.4e9
    divider = amplifier.supply_divider(frequency, ELEMENTS, DEVICES, cdec_scale=scale)
    expected = closed_divider(frequency, ELEMENTS["rsup"], ELEMENTS["cdec"] * scale)
    assert abs(divider) == pytest.approx(abs(expected), rel=0.01)


def test_smaller_cdec_passes_more_ripple():
    full = abs(amplifier.supply_divider(2.4e9, ELEMENTS, DEVICES))
    spread = abs(amplifier.supply_divider(2.4e9, ELEMENTS, DEVICES, cdec_scale=0.9))
    assert full == pytest.approx(0.315, abs=0.002)
    assert spread == pytest.approx(0.344, abs=0.002)


@pytest.mark.parametrize("scale", [1.0, 0.9])
def test_pin_behind_the_harness_follows_the_closed_form(scale):
    # the closed form leaves out the block's load at VDDI, about 1 % at 2.4 GHz
    frequency = 2.4e9
    result = amplifier.supply(frequency, ELEMENTS, DEVICES, cdec_scale=scale)
    capacitor = 1 / (2j * math.pi * frequency * ELEMENTS["cdec"] * scale)
    harness = ELEMENTS["rharness"] + 2j * math.pi * frequency * ELEMENTS["lharness"]
    network = ELEMENTS["rsup"] + capacitor
    assert abs(result.pin) == pytest.approx(abs(network / (harness + network)), rel=0.02)
    assert abs(result.pin * result.divider) == pytest.approx(abs(capacitor / (harness + network)), rel=0.02)


def test_harness_resonance_with_cdec():
    assert amplifier.harness_resonance(ELEMENTS) == pytest.approx(1.1254e9, rel=1e-4)
    assert amplifier.harness_resonance(ELEMENTS, 0.9) == pytest.approx(1.1254e9 / math.sqrt(0.9), rel=1e-4)

    # 10 pF resonates with the 1 nH near 1.6 GHz
    assert amplifier.harness_resonance({**ELEMENTS, "cdec": 10e-12}) == pytest.approx(1.5915e9, rel=1e-4)


@pytest.mark.parametrize("change", [{"lharness": 0.0}, {"cdec": 0.0}])
def test_harness_resonance_needs_both_elements(change):
    with pytest.raises(AnalysisError, match="needs"):
        amplifier.harness_resonance({**ELEMENTS, **change})


def test_supply_gain_from_the_pin_does_not_see_the_harness():
    # drive the ideal source behind the harness in the full network and read from the pin
    frequency = numpy.array([0.1e9, 2.4e9, 5.2e9])
    network, _ = amplifier.build(ELEMENTS, DEVICES)
    network.resistor("port1", "rfin", "0", 50.0)
    network.resistor("port2", "rfout", "0", 50.0)
    for index, point in enumerate(frequency):
        solution = network.solve(point, network.excitation(voltages={"lharness": 1.0}))
        pin = network.voltage(solution, "vdd")
        driven = amplifier.supply(point, ELEMENTS, DEVICES)
        assert network.voltage(solution, "rfout") / pin == pytest.approx(driven.gain, rel=1e-9)
        assert network.voltage(solution, "vddi") / pin == pytest.approx(driven.divider, rel=1e-9)

    doubled = amplifier.supply(frequency, {**ELEMENTS, "lharness": 2e-9, "rharness": 1.0}, DEVICES)
    assert numpy.allclose(doubled.gain, amplifier.supply(frequency, ELEMENTS, DEVICES).gain, rtol=1e-12)


def test_supply_gain_without_a_supply_path_is_read_at_vddi():
    result = amplifier.supply(2.4e9, PLAIN, CASCODE)
    assert result.divider == pytest.approx(1.0)
    assert result.pin == pytest.approx(1.0)
    assert numpy.isfinite(result.gain_db)


@pytest.mark.parametrize("scale", [0.0, -0.9, "0.9", None, float("nan")])
def test_cdec_scale_past_its_limit_is_refused(scale):
    with pytest.raises(AnalysisError, match="cdec scale"):
        amplifier.supply_divider(2.4e9, ELEMENTS, DEVICES, cdec_scale=scale)


# ----------------------------------------------------------------------
# Supply rejection figures
# ----------------------------------------------------------------------

S21_DB  = {"2g4": 9.6, "5g2": 6.6, "100m": -72.1}
GAIN_DB = {"2g4": -16.5, "5g2": -15.8, "100m": -40.8}


def test_rejection_figures():
    figures = amplifier.rejection(S21_DB, GAIN_DB)
    assert figures["psr_2g4_db"] == pytest.approx(26.1)
    assert figures["psr_5g2_db"] == pytest.approx(22.4)
    assert figures["psr_100m_db"] == pytest.approx(47.4)
    assert figures["psr_100m_samefreq_db"] == pytest.approx(-31.3)
    assert figures["psr_100m_band"] == "5g2"


@pytest.mark.parametrize("low, high, band", [(6.6, 9.6, "2g4"), (9.6, 6.6, "5g2")])
def test_rejection_at_100m_takes_the_lower_band_in_either_order(low, high, band):
    figures = amplifier.rejection({**S21_DB, "2g4": low, "5g2": high}, GAIN_DB)
    assert figures["psr_100m_db"] == pytest.approx(6.6 + 40.8)
    assert figures["psr_100m_band"] == band


def test_rejection_at_100m_with_equal_bands_goes_to_2g4():
    figures = amplifier.rejection({**S21_DB, "2g4": 7.0, "5g2": 7.0}, GAIN_DB)
    assert figures["psr_100m_db"] == pytest.approx(47.8)
    assert figures["psr_100m_band"] == "2g4"


@pytest.mark.parametrize("s21_db, gain_db, message", [
    (without(S21_DB, "5g2"), GAIN_DB, "s21_db 5g2 is missing"),
    (S21_DB, without(GAIN_DB, "100m"), "gain_db 100m is missing"),
    ({**S21_DB, "2g4": "9.6"}, GAIN_DB, "not a number"),
    ({**S21_DB, "2g4": float("nan")}, GAIN_DB, "finite"),
    (S21_DB, {**GAIN_DB, "5g2": float("-inf")}, "finite"),
    (S21_DB, {**GAIN_DB, "1g": -20.0}, "unknown key '1g'"),
    (list(S21_DB.values()), GAIN_DB, "s21_db must map"),
    (S21_DB, None, "gain_db must map"),
])
def test_rejection_refuses_missing_or_garbled_figures(s21_db, gain_db, message):
    with pytest.raises(AnalysisError, match=message):
        amplifier.rejection(s21_db, gain_db)


def test_supply_rejection_of_the_model():
    figures = amplifier.supply_rejection(ELEMENTS, DEVICES)
    response = amplifier.two_port(numpy.array([2.4e9, 5.2e9, 0.1e9]), ELEMENTS, DEVICES)
    ripple = amplifier.supply(numpy.array([2.4e9, 5.2e9, 0.1e9]), ELEMENTS, DEVICES)
    assert figures["s21_db"]["2g4"] == pytest.approx(response.s21_db[0])
    assert figures["psr_2g4_db"] == pytest.approx(response.s21_db[0] - ripple.gain_db[0])
    assert figures["psr_5g2_db"] == pytest.approx(response.s21_db[1] - ripple.gain_db[1])
    assert figures["psr_100m_samefreq_db"] == pytest.approx(response.s21_db[2] - ripple.gain_db[2])
    assert figures["psr_100m_db"] == pytest.approx(min(response.s21_db[:2]) - ripple.gain_db[2])

    # less CDEC lets more ripple into VDDI at both bands
    spread = amplifier.supply_rejection(ELEMENTS, DEVICES, cdec_scale=0.9)
    assert spread["psr_2g4_db"] < figures["psr_2g4_db"]
    assert spread["psr_5g2_db"] < figures["psr_5g2_db"]


# ----------------------------------------------------------------------
# Refused supply and bias inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("key", SUPPLY_KEYS)
def test_supply_element_below_zero_is_refused(key):
    amplifier.two_port(2.4e9, {**ELEMENTS, key: 0.0}, DEVICES)
    with pytest.raises(AnalysisError, match=key):
        amplifier.two_port(2.4e9, {**ELEMENTS, key: -1e-18}, DEVICES)


@pytest.mark.parametrize("key", BIAS_KEYS)
def test_bias_element_at_zero_is_refused(key):
    amplifier.two_port(2.4e9, {**ELEMENTS, key: 1e-18}, DEVICES)
    with pytest.raises(AnalysisError, match=key):
        amplifier.two_port(2.4e9, {**ELEMENTS, key: 0.0}, DEVICES)


@pytest.mark.parametrize("key", SUPPLY_KEYS + BIAS_KEYS)
@pytest.mark.parametrize("bad", ["20p", float("nan"), float("inf"), None, True])
def test_garbled_supply_or_bias_element_is_refused(key, bad):
    with pytest.raises(AnalysisError, match=key):
        amplifier.supply(2.4e9, {**ELEMENTS, key: bad}, DEVICES)


@pytest.mark.parametrize("elements, devices, missing", [
    (without(ELEMENTS, "rref"), DEVICES, "rref is missing"),
    (without(ELEMENTS, "rm"), DEVICES, "rm is missing"),
    (without(ELEMENTS, "cb"), DEVICES, "cb is missing"),
    (ELEMENTS, CASCODE, "devices m3 is missing"),
    (PLAIN, DEVICES, "rref is missing"),
])
def test_partial_bias_branch_is_refused(elements, devices, missing):
    with pytest.raises(AnalysisError, match=f"bias branch.*{missing}"):
        amplifier.two_port(2.4e9, elements, devices)


@pytest.mark.parametrize("mirror", [
    without(MIRROR, "gm"),
    without(MIRROR, "cgs"),
    {**MIRROR, "gm": 0.0},
    {**MIRROR, "gm": "2.7m"},
    {**MIRROR, "cdb": -1e-18},
    {**MIRROR, "vth": 0.4},
])
def test_missing_or_garbled_mirror_device_is_refused(mirror):
    with pytest.raises(AnalysisError, match="devices m3"):
        amplifier.two_port(2.4e9, ELEMENTS, {**CASCODE, "m3": mirror})


def test_unknown_device_is_refused():
    with pytest.raises(AnalysisError, match="devices must map"):
        amplifier.two_port(2.4e9, ELEMENTS, {**DEVICES, "m4": MIRROR})


def test_gamma_of_the_mirror_defaults_to_that_of_m1():
    frequency = numpy.array([2.4e9, 5.2e9])
    given = amplifier.analyse(frequency, ELEMENTS, DEVICES, gamma={"m1": 0.8, "m2": 0.9, "m3": 0.8})
    taken = amplifier.analyse(frequency, ELEMENTS, DEVICES, gamma={"m1": 0.8, "m2": 0.9})
    assert numpy.allclose(given.noise["m3"], taken.noise["m3"], rtol=1e-12)
    with pytest.raises(AnalysisError, match="gamma"):
        amplifier.analyse(frequency, ELEMENTS, DEVICES, gamma={"m1": 0.8, "m2": 0.9, "m4": 1.0})


@pytest.mark.parametrize("call", [
    lambda: amplifier.two_port(0.0, ELEMENTS, DEVICES),
    lambda: amplifier.two_port(2.4e9, ELEMENTS, DEVICES, z0=0.0),
    lambda: amplifier.supply([], ELEMENTS, DEVICES),
    lambda: amplifier.supply(2.4e9, ELEMENTS, DEVICES, z0="50"),
    lambda: amplifier.stability(ELEMENTS, DEVICES, points_per_decade=39),
])
def test_refused_settings(call):
    with pytest.raises(AnalysisError):
        call()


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
    folder = tmp_path_factory.mktemp("lna_supply_model")
    printed = decks.run_case(DECK, folder, kit_folder)
    return printed, numpy.genfromtxt(folder / "two_port.txt", names=True)


def operating_point(printed):
    devices = {}
    for name in ("m1", "m2", "m3"):
        def value(key):
            return printed[f"@n.x{name}.nsg13_lv_nmos[{key}]"]
        devices[name] = dict(gm=value("gm"), gmb=value("gmb"), gds=value("gds"),
                             cgs=value("cgs") + value("cgsol"), cgd=value("cgd") + value("cgdol"),
                             cgb=value("cgb"), csb=value("csb") + value("cjs"), cdb=value("cdb") + value("cjd"))
    return devices


def test_mirror_sets_the_deck_bias(simulation):
    printed, _ = simulation
    assert printed["v(vb)"] == pytest.approx(0.53, abs=0.01)
    assert 2e-3 < -printed["i(vsupply)"] < 3e-3
    assert printed["@n.xm3.nsg13_lv_nmos[gm]"] == pytest.approx(printed["@n.xm1.nsg13_lv_nmos[gm]"] / 10, rel=0.1)


@pytest.mark.parametrize("figure", ["s11_db", "s21_db", "s12_db", "s22_db"])
def test_scattering_follows_ngspice(simulation, figure):
    # 1.5 dB as for S11 and S21 in the plain deck: the hand model leaves out the kit
    # model's transcapacitances and gate resistance, which show most near a deep null.
    printed, spice = simulation
    hand = amplifier.two_port(spice["frequency"], ELEMENTS, operating_point(printed))
    difference = numpy.abs(getattr(hand, figure) - spice[figure])
    worst = numpy.argmax(difference)
    assert difference[worst] < 1.5, f"{figure}: {difference[worst]:.2f} dB at {spice['frequency'][worst]:.4g} Hz"


def test_rollett_k_follows_ngspice(simulation):
    # K divides a small difference of near-unity terms by |S12 S21|, so an error of 0.5 dB
    # in S12 alone moves it by 6 %. Above 10 the verdict does not hang on its value.
    printed, spice = simulation
    hand = amplifier.two_port(spice["frequency"], ELEMENTS, operating_point(printed))
    judged = spice["k"] < 10
    assert judged.sum() >= 5
    error = numpy.abs(hand.k[judged] / spice["k"][judged] - 1)
    assert error.max() < 0.10, f"K: {error.max():.1%} at {spice['frequency'][judged][numpy.argmax(error)]:.4g} Hz"
    assert numpy.allclose(hand.mu, spice["mu"], rtol=0.10)

    result = amplifier.stability(ELEMENTS, operating_point(printed))
    assert result.k_min == pytest.approx(spice["k"].min(), rel=0.10)


@pytest.mark.parametrize("band, frequency", [("100m", 0.1e9), ("2g4", 2.4e9), ("5g2", 5.2e9)])
def test_supply_gain_follows_ngspice(simulation, band, frequency):
    # 2 dB because the ripple reaches RFOUT along several paths (the tank, the M2 gate and
    # the mirror into G1) that partly cancel, so the sum is more sensitive than S21.
    printed, _ = simulation
    hand = amplifier.supply(frequency, ELEMENTS, operating_point(printed))
    assert abs(hand.gain_db - printed[f"supply_gain_{band}_db"]) < 2.0


def test_supply_divider_follows_ngspice(simulation):
    printed, _ = simulation
    hand = amplifier.supply_divider(2.4e9, ELEMENTS, operating_point(printed))
    assert abs(hand) == pytest.approx(printed["supply_divider_2g4"], rel=0.01)


def test_figures_of_the_deck_values(simulation):
    printed, _ = simulation
    devices = operating_point(printed)
    result = amplifier.stability(ELEMENTS, devices)
    assert result.k_min == pytest.approx(3.73, abs=0.01)
    assert result.k_min_frequency == pytest.approx(9.44e9, rel=0.01)
    assert result.mu_min == pytest.approx(1.0000, abs=1e-4)

    figures = {scale: amplifier.supply_rejection(ELEMENTS, devices, cdec_scale=scale) for scale in (1.0, 0.9)}
    expected = {1.0: (26.17, 22.39, 47.38, -31.37), 0.9: (25.35, 21.49, 47.36, -31.36)}
    names = ("psr_2g4_db", "psr_5g2_db", "psr_100m_db", "psr_100m_samefreq_db")
    for scale, values in expected.items():
        for name, value in zip(names, values):
            assert figures[scale][name] == pytest.approx(value, abs=0.02), (scale, name)
        assert figures[scale]["psr_100m_band"] == "5g2"
