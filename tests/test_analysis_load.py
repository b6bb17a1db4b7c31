# ======================================================================
# test_analysis_load.py  Concurrent tank, synthesis and swarm
# ======================================================================

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from russet.analysis import AnalysisError
from russet.analysis import load

PAPER_LOW, PAPER_HIGH = load.PAPER_BANDS
PROJECT_LOW, PROJECT_HIGH = load.PROJECT_BANDS


@pytest.fixture(scope="module")
def table_one(root):
    return load.read_paper_table(root / "tests/fixtures/pso_table1.csv")


@pytest.fixture(scope="module")
def table_two(root):
    return [row for row in load.read_paper_table(root / "tests/fixtures/pso_table2.csv")
            if row["method"] == "non-ideal"]


def near(expected, rel):
    """pytest.approx without its absolute floor of 1e-12, which would swallow pF and nH values."""
    return pytest.approx(expected, rel=rel, abs=0)


def project_tank():
    tank = load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, 0.5e-12)
    return {"la": tank.la, "ca": tank.ca, "ln": tank.ln, "cn": tank.cn}


def swarm_case(**changes):
    case = dict(load.SWARM_CASE, **changes)
    start = load.swarm_start(case["bands"], case["cn"], case["c_dev"], case["ct1"], case["ct2"])
    result = load.swarm_refine(case["bands"], case["c_dev"], case["q"], case["bounds"], case["swarm_size"],
                               case["iterations"], case["seed"], start=start)
    return start, result


def run_deck(text, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    deck = folder / "deck.cir"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-400:]
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


# ----------------------------------------------------------------------
# Ideal synthesis against Table I
# ----------------------------------------------------------------------

@pytest.mark.parametrize("index", range(4))
def test_ideal_synthesis_reproduces_table_one(table_one, index):
    row = table_one[index]
    tank = load.ideal_synthesis(PAPER_LOW, PAPER_HIGH, row["cn"])
    assert tank.ln == near(row["ln"], 0.02)
    assert tank.ca == near(row["ca"], 0.02)
    assert tank.la == near(row["la"], 0.02)


def test_ideal_synthesis_puts_the_resonances_of_equation_6_on_the_bands():
    tank = load.ideal_synthesis(PAPER_LOW, PAPER_HIGH, 0.6e-12)
    low, high = load.band_frequencies(tank.la, tank.ca, tank.ln, tank.cn)
    assert low == near(PAPER_LOW, 1e-9)
    assert high == near(PAPER_HIGH, 1e-9)
    assert tank.notch == pytest.approx(2.1e9)
    assert 1 / (2 * math.pi * math.sqrt(tank.ln * tank.cn)) == pytest.approx(2.1e9)


def test_ideal_synthesis_does_not_depend_on_band_order():
    forward = load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, 0.5e-12)
    backward = load.ideal_synthesis(PROJECT_HIGH, PROJECT_LOW, 0.5e-12)
    for name in ("la", "ca", "ln", "notch"):
        assert getattr(forward, name) == near(getattr(backward, name), 1e-12)


# ----------------------------------------------------------------------
# Project bands
# ----------------------------------------------------------------------

def test_project_bands_give_the_design_review_values():
    tank = load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, 0.5e-12)
    assert tank.ln == near(3.51e-9, 0.02)
    assert tank.ca == near(0.953e-12, 0.02)
    assert tank.la == near(2.46e-9, 0.02)


@pytest.mark.parametrize("q", [None, 10.0])
def test_project_tank_peaks_on_both_bands(q):
    peaks = load.tank_peaks(project_tank(), q, load.PROJECT_BANDS)
    assert len(peaks) == 2
    assert peaks[0] == near(PROJECT_LOW, 0.01)
    assert peaks[1] == near(PROJECT_HIGH, 0.01)


def test_project_tank_has_zero_phase_on_both_bands():
    tank = project_tank()
    for band in load.PROJECT_BANDS:
        grid = np.linspace(0.99 * band, 1.01 * band, 201)
        phase = np.angle(load.tank_impedance(grid, q=10.0, **tank))
        assert phase[0] > 0 > phase[-1]


# ----------------------------------------------------------------------
# Impedance forms against each other
# ----------------------------------------------------------------------

def test_tank_agrees_with_equations_4_12_and_22():
    tank = project_tank()
    grid = np.linspace(1e9, 8e9, 57)
    ideal = load.tank_impedance(grid, **tank)
    assert np.allclose(load.paper_impedance(grid, **tank), ideal, rtol=1e-9)
    assert np.allclose(load.dissertation_impedance(grid, **tank), ideal, rtol=1e-9)
    lossy = load.tank_impedance(grid, q=7.5, **tank)
    assert np.allclose(load.paper_impedance(grid, q=7.5, **tank), lossy, rtol=1e-9)


def test_scalar_frequency_gives_a_complex_number():
    value = load.tank_impedance(2.4e9, **project_tank())
    assert isinstance(value, complex)
    assert load.tank_impedance([2.4e9], **project_tank()).shape == (1,)


def test_series_resistance_equals_q_at_one_frequency():
    tank = project_tank()
    omega = 2 * math.pi * 5.2e9
    by_q = load.tank_impedance(5.2e9, q=(12.0, 8.0), **tank)
    by_resistance = load.tank_impedance(5.2e9, resistance=(omega * tank["la"] / 12, omega * tank["ln"] / 8), **tank)
    assert by_q == near(by_resistance, 1e-12)


def test_node_capacitance_moves_both_peaks_down():
    plain = load.tank_peaks(project_tank(), 10.0, load.PROJECT_BANDS)
    grid = np.geomspace(1.2e9, 10.4e9, 40001)
    loaded = np.abs(load.tank_impedance(grid, q=10.0, c_node=0.15e-12, **project_tank()))
    inner = np.flatnonzero((loaded[1:-1] > loaded[:-2]) & (loaded[1:-1] >= loaded[2:])) + 1
    assert len(inner) == 2
    assert grid[inner[0]] < plain[0] and grid[inner[1]] < plain[1]


# ----------------------------------------------------------------------
# Second computation in ngspice
# ----------------------------------------------------------------------

def test_tank_agrees_with_ngspice(tmp_path):
    tank = project_tank()
    ra, rn, c_node, r_node = 1.6, 2.3, 0.12e-12, 2000.0
    frequencies = (1.5e9, 2.4e9, 3.8e9, 5.2e9, 7.0e9)
    lines = ["* tank impedance of LA || CA || (LN + CN) with series resistors",
             "i1 0 d ac 1",
             f"la d a {tank['la']:.9e}", f"ra a 0 {ra}",
             f"ca d 0 {tank['ca']:.9e}", f"cnode d 0 {c_node:.9e}", f"rnode d 0 {r_node}",
             f"ln d n1 {tank['ln']:.9e}", f"rn n1 n2 {rn}", f"cn n2 0 {tank['cn']:.9e}",
             ".control", "set num_threads=1"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:.6e} {frequency:.6e}", f"let z{index} = mag(v(d))", f"print z{index}"]
    lines += [".endc", ".end", ""]
    values = run_deck("\n".join(lines), tmp_path)

    expected = load.tank_impedance(np.array(frequencies), resistance=(ra, rn), c_node=c_node, r_node=r_node, **tank)
    for index in range(len(frequencies)):
        assert values[f"z{index}"] == near(abs(expected[index]), 0.01)


@pytest.mark.parametrize("frequency", load.PROJECT_BANDS)
def test_drain_and_output_agree_with_ngspice(tmp_path, frequency):
    elements = {"la": 2.7e-9, "ca": 0.23e-12, "ln": 4.6e-9, "cn": 0.44e-12, "ct1": 0.53e-12, "ct2": 0.8e-12}
    c_dev, q = 0.15e-12, 10.0
    omega = 2 * math.pi * frequency
    ra, rn = omega * elements["la"] / q, omega * elements["ln"] / q

    def tank(suffix):
        return [f"la{suffix} d{suffix} a{suffix} {elements['la']:.9e}", f"ra{suffix} a{suffix} 0 {ra:.9e}",
                f"ca{suffix} d{suffix} 0 {elements['ca'] + c_dev:.9e}",
                f"ln{suffix} d{suffix} n{suffix} {elements['ln']:.9e}", f"rn{suffix} n{suffix} m{suffix} {rn:.9e}",
                f"cn{suffix} m{suffix} 0 {elements['cn']:.9e}",
                f"ct1{suffix} d{suffix} out{suffix} {elements['ct1']:.9e}",
                f"ct2{suffix} out{suffix} 0 {elements['ct2']:.9e}"]

    lines = ["* drain impedance with the tap into 50 ohm, and the impedance back into RFOUT",
             "i1 0 d1 ac 1", *tank("1"), "rl1 out1 0 50",
             "i2 0 out2 ac 1", *tank("2"),
             ".control", "set num_threads=1",
             f"ac lin 1 {frequency:.6e} {frequency:.6e}",
             "let drain = mag(v(d1))", "let back = mag(v(out2))", "print drain back",
             ".endc", ".end", ""]
    values = run_deck("\n".join(lines), tmp_path)

    drain = load.drain_impedance(frequency, elements, c_dev=c_dev, q=q)
    reflection = load.output_reflection(frequency, elements, c_dev=c_dev, q=q)
    assert values["drain"] == near(abs(drain), 0.01)
    assert values["back"] == near(abs(50 * (1 + reflection) / (1 - reflection)), 0.01)


# ----------------------------------------------------------------------
# Finite-Q equations against Table II
# ----------------------------------------------------------------------

# LN from (20) and LA from (17) at Q = 7.5, in nH, with Table II's values beside them
FINITE_Q_ROWS = [
    # CN pF   LN (20)   LA (17)    LN Table II  LA Table II
    (0.40,    15.2695,  -1.44294,  15.20,       1.50),
    (0.60,    10.1797,  -0.96196,  10.18,       1.16),
    (1.00,     6.1078,  -0.57717,   8.30,       0.70),
    (2.00,     3.0539,  -0.28859,   6.60,       0.35),
]


@pytest.mark.parametrize("cn, ln, la, table_ln, table_la", FINITE_Q_ROWS)
def test_finite_q_equations_on_table_two_inputs(table_two, cn, ln, la, table_ln, table_la):
    row = next(row for row in table_two if row["cn"] == near(cn * 1e-12, 1e-9))
    assert row["ln"] == near(table_ln * 1e-9, 1e-9) and row["la"] == near(table_la * 1e-9, 1e-9)

    equations = load.finite_q_equations(PAPER_LOW, PAPER_HIGH, cn * 1e-12, load.PAPER_Q)
    assert equations.ln == near(ln * 1e-9, 1e-4)
    assert equations.la == near(la * 1e-9, 1e-4)
    assert equations.notch_19 == pytest.approx(2.1e9)
    assert equations.notch_20 == near(2.03647e9, 1e-5)

    # rows 1 and 2 follow (20), rows 3 and 4 do not, and (17) never gives Table II's sign
    agrees = abs(equations.ln / row["ln"] - 1) < 0.005
    assert agrees == (cn < 1.0)
    assert equations.la < 0 < row["la"]


def test_equation_17_gives_a_negative_la_for_every_band_pair():
    for f1, f2 in ((1.8e9, 2.4e9), (2.4e9, 5.2e9), (1e9, 1.001e9), (5.2e9, 2.4e9), (1e8, 1e10)):
        for q in (1.0, 7.5, 100.0, 1e6):
            assert load.finite_q_equations(f1, f2, 0.5e-12, q).la < 0


@pytest.mark.parametrize("f1, f2", [(1.8e9, 2.4e9), (2.4e9, 5.2e9)])
def test_finite_q_synthesis_has_no_positive_solution(f1, f2):
    with pytest.raises(AnalysisError, match=r"equation \(17\) gives LA = -"):
        load.finite_q_synthesis(f1, f2, 0.5e-12, 7.5)


def test_finite_q_notch_differs_from_equation_19_on_the_project_bands():
    equations = load.finite_q_equations(PROJECT_LOW, PROJECT_HIGH, 0.5e-12, 10.0)
    assert equations.ln == near(5.3344e-9, 1e-4)
    assert equations.la == near(-2.2759e-9, 1e-4)
    assert equations.notch_20 == near(3.0817e9, 1e-4)
    assert equations.notch_19 == pytest.approx(3.8e9)


def test_real_part_of_14_as_printed_differs_from_equation_12(table_two):
    row = table_two[1]
    values = (row["la"], row["ca"], row["ln"], row["cn"], load.PAPER_Q)
    exact = load.real_part_14(2.4e9, *values, form="exact")
    assert exact == near(load.paper_impedance(2.4e9, *values).real, 1e-9)
    assert exact == pytest.approx(9.022, abs=0.001)
    assert load.real_part_14(2.4e9, *values) == pytest.approx(-23.365, abs=0.001)


# CA in pF that makes the real part of (14) 50 ohm on Table II's own LA, LN, CN at Q = 7.5
CA_ROOTS = [
    # CN pF  band GHz  exact form
    (0.40,   1.8,      (2.9058, 4.3806)),
    (0.40,   2.4,      (3.0788, 4.3794)),
    (0.60,   1.8,      None),
    (0.60,   2.4,      (4.4795, 5.4853)),
    (1.00,   1.8,      None),
    (1.00,   2.4,      (6.7338, 7.6974)),
    (2.00,   1.8,      None),
    (2.00,   2.4,      None),
]


@pytest.mark.parametrize("cn, band, roots", CA_ROOTS)
def test_ca_step_on_table_two_values(table_two, cn, band, roots):
    row = next(row for row in table_two if row["cn"] == near(cn * 1e-12, 1e-9))
    values = (band * 1e9, row["la"], row["ln"], row["cn"], load.PAPER_Q)
    with pytest.raises(AnalysisError, match="paper form"):
        load.finite_q_ca(*values)
    if roots is None:
        with pytest.raises(AnalysisError, match="no CA gives 50 ohm"):
            load.finite_q_ca(*values, form="exact")
    else:
        found = load.finite_q_ca(*values, form="exact")
        assert found == near(tuple(root * 1e-12 for root in roots), 1e-4)
        assert all(abs(root / row["ca"] - 1) > 0.1 for root in found)


def test_ca_step_just_inside_and_past_the_largest_real_part(table_two):
    row = table_two[1]
    grid = np.logspace(-15, -9, 200001)
    largest = load._real_part_14(2 * math.pi * 2.4e9, row["la"], grid, row["ln"], row["cn"], load.PAPER_Q,
                                 "exact").max()
    values = (2.4e9, row["la"], row["ln"], row["cn"], load.PAPER_Q)
    assert len(load.finite_q_ca(*values, target=0.99 * largest, form="exact")) == 2
    with pytest.raises(AnalysisError, match="no CA gives"):
        load.finite_q_ca(*values, target=1.01 * largest, form="exact")


# ----------------------------------------------------------------------
# Swarm
# ----------------------------------------------------------------------

def test_swarm_improves_on_the_ideal_start():
    start, result = swarm_case()
    case = load.SWARM_CASE
    assert result.evaluations == case["swarm_size"] * case["iterations"] == 4000
    assert result.start_cost == pytest.approx(load.swarm_cost(start, case["bands"], case["c_dev"], case["q"]),
                                              rel=1e-9)
    assert result.start_cost == pytest.approx(2.8135, abs=1e-3)
    assert result.cost == pytest.approx(0.6622, abs=1e-3)
    assert result.cost < 0.25 * result.start_cost
    assert result.cost == pytest.approx(load.swarm_cost(result.elements, case["bands"], case["c_dev"], case["q"]),
                                        rel=1e-9)
    for name, (low, high) in case["bounds"].items():
        assert low <= result.elements[name] <= high


def test_swarm_is_deterministic_for_a_seed():
    _, first = swarm_case(swarm_size=12, iterations=20)
    _, second = swarm_case(swarm_size=12, iterations=20)
    _, other = swarm_case(swarm_size=12, iterations=20, seed=2)
    assert first == second
    assert first.evaluations == 240
    assert other.elements != first.elements


def test_swarm_of_one_iteration_is_the_initial_swarm():
    start, result = swarm_case(swarm_size=2, iterations=1)
    assert result.evaluations == 2
    assert result.cost <= result.start_cost


def test_worse_band_sets_the_cost_in_either_order():
    case = load.SWARM_CASE
    elements = load.swarm_start(case["bands"], case["cn"], case["c_dev"], case["ct1"], case["ct2"])

    # the start peaks near 2.366 and 5.275 GHz, so each pair misses on one band only
    for bands, worse in (((2.366e9, 5.2e9), 5.2e9), ((2.4e9, 5.275e9), 2.4e9)):
        for order in (bands, bands[::-1]):
            figures = load.load_figures(elements, order, c_dev=case["c_dev"], q=case["q"])
            costs = {figure.frequency: figure.cost for figure in figures}
            assert max(costs, key=costs.get) == worse
            assert costs[worse] > 2 * min(costs.values())
            assert load.swarm_cost(elements, order, c_dev=case["c_dev"], q=case["q"]) == near(costs[worse], 1e-12)


def test_each_band_takes_its_own_nearest_peak_in_either_order():
    elements = dict(project_tank(), ct1=0.5e-12, ct2=1.0e-12)
    forward = load.load_figures(elements, (2.4e9, 5.2e9), c_dev=0.1e-12, q=10.0)
    backward = load.load_figures(elements, (5.2e9, 2.4e9), c_dev=0.1e-12, q=10.0)
    assert forward[0].peak == pytest.approx(backward[1].peak)
    assert forward[1].peak == pytest.approx(backward[0].peak)
    assert forward[0].peak < 2.4e9 < 5.2e9 and 2.4e9 < forward[1].peak < 5.2e9


# ----------------------------------------------------------------------
# Limits and garbled inputs
# ----------------------------------------------------------------------

def test_cn_just_above_zero_works_and_zero_raises():
    tank = load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, 1e-18)
    assert all(math.isfinite(value) and value > 0 for value in (tank.la, tank.ca, tank.ln))
    for cn in (0.0, -0.5e-12):
        with pytest.raises(AnalysisError, match="CN"):
            load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, cn)
        with pytest.raises(AnalysisError, match="CN"):
            load.finite_q_equations(PROJECT_LOW, PROJECT_HIGH, cn, 10.0)


def test_equal_bands_raise_and_close_bands_work():
    tank = load.ideal_synthesis(2.4e9, 2.4e9 * (1 + 1e-6), 0.5e-12)
    assert all(math.isfinite(value) and value > 0 for value in (tank.la, tank.ca, tank.ln))
    with pytest.raises(AnalysisError, match="distinct"):
        load.ideal_synthesis(2.4e9, 2.4e9, 0.5e-12)
    with pytest.raises(AnalysisError, match="distinct"):
        load.finite_q_equations(2.4e9, 2.4e9, 0.5e-12, 10.0)


def test_notch_just_inside_the_bands_works_and_outside_raises():
    for notch in (PROJECT_LOW * (1 + 1e-6), PROJECT_HIGH * (1 - 1e-6)):
        tank = load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, 0.5e-12, notch=notch)
        assert tank.ca > 0 and tank.la > 0
    for notch in (PROJECT_LOW, PROJECT_HIGH, 2e9, 6e9):
        with pytest.raises(AnalysisError, match=r"not between the bands.*equation \(11\)"):
            load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH, 0.5e-12, notch=notch)


@pytest.mark.parametrize("q", [0.0, -7.5, float("nan"), float("inf"), "7.5", None, True])
def test_garbled_q_is_refused(q):
    with pytest.raises(AnalysisError, match="Q"):
        load.finite_q_equations(PAPER_LOW, PAPER_HIGH, 0.6e-12, q)


def test_tiny_q_still_gives_numbers():
    equations = load.finite_q_equations(PAPER_LOW, PAPER_HIGH, 0.6e-12, 1e-3)
    assert math.isfinite(equations.la) and equations.la < 0


@pytest.mark.parametrize("frequency", [0.0, -2.4e9, float("nan"), "2.4 GHz", None, [], [2.4e9, 0.0]])
def test_garbled_frequency_is_refused(frequency):
    with pytest.raises(AnalysisError, match="frequenc"):
        load.tank_impedance(frequency, **project_tank())


@pytest.mark.parametrize("name, value", [("la", 0.0), ("ca", -1e-12), ("ln", float("nan")), ("cn", "0.5p")])
def test_garbled_element_is_refused(name, value):
    tank = dict(project_tank(), **{name: value})
    with pytest.raises(AnalysisError, match=name.upper()):
        load.tank_impedance(2.4e9, **tank)


def test_missing_arguments_fail():
    with pytest.raises(TypeError):
        load.ideal_synthesis(PROJECT_LOW, PROJECT_HIGH)
    with pytest.raises(TypeError):
        load.tank_impedance(2.4e9, 2.4e-9, 0.95e-12, 3.5e-9)
    with pytest.raises(TypeError):
        load.finite_q_equations(PROJECT_LOW, PROJECT_HIGH, 0.5e-12)


def test_loss_inputs_are_checked():
    tank = project_tank()
    with pytest.raises(AnalysisError, match="not both"):
        load.tank_impedance(2.4e9, q=10.0, resistance=1.0, **tank)
    with pytest.raises(AnalysisError, match="pair"):
        load.tank_impedance(2.4e9, q=(10.0, 8.0, 6.0), **tank)
    with pytest.raises(AnalysisError, match="Q"):
        load.tank_impedance(2.4e9, q=-10.0, **tank)
    with pytest.raises(AnalysisError, match="node capacitance"):
        load.tank_impedance(2.4e9, c_node=-1e-15, **tank)
    mixed = load.tank_impedance(2.4e9, q=(10.0, None), resistance=(None, 2.0), c_node=0.0, **tank)
    omega = 2 * math.pi * 2.4e9
    assert mixed == near(load.tank_impedance(2.4e9, resistance=(omega * tank["la"] / 10, 2.0), **tank), 1e-12)


def test_unknown_form_of_14_is_refused():
    with pytest.raises(AnalysisError, match="form"):
        load.real_part_14(2.4e9, 1e-9, 1e-12, 1e-9, 1e-12, 7.5, form="corrected")
    with pytest.raises(AnalysisError, match="form"):
        load.finite_q_ca(2.4e9, 1e-9, 1e-9, 1e-12, 7.5, form="")


def test_ca_step_refuses_a_negative_la():
    with pytest.raises(AnalysisError, match="LA"):
        load.finite_q_ca(2.4e9, -0.96e-9, 10.18e-9, 0.6e-12, 7.5)


def test_swarm_inputs_are_checked():
    case = load.SWARM_CASE
    arguments = (case["bands"], case["c_dev"], case["q"])
    start = load.swarm_start(case["bands"], case["cn"], case["c_dev"], case["ct1"], case["ct2"])
    with pytest.raises(AnalysisError, match="bounds lack ct2"):
        load.swarm_refine(*arguments, {name: case["bounds"][name] for name in load.ELEMENTS[:5]}, 4, 2, 1)
    with pytest.raises(AnalysisError, match="empty"):
        load.swarm_refine(*arguments, dict(case["bounds"], cn=(1e-12, 1e-12)), 4, 2, 1)
    with pytest.raises(AnalysisError, match="outside the bounds in la"):
        load.swarm_refine(*arguments, case["bounds"], 4, 2, 1, start=dict(start, la=6e-9))
    with pytest.raises(AnalysisError, match="swarm size"):
        load.swarm_refine(*arguments, case["bounds"], 1, 2, 1)
    with pytest.raises(AnalysisError, match="swarm size"):
        load.swarm_refine(*arguments, case["bounds"], 4.0, 2, 1)
    with pytest.raises(AnalysisError, match="iterations"):
        load.swarm_refine(*arguments, case["bounds"], 4, 0, 1)
    with pytest.raises(AnalysisError, match="seed"):
        load.swarm_refine(*arguments, case["bounds"], 4, 2, "one")
    with pytest.raises(AnalysisError, match="bands"):
        load.swarm_refine((2.4e9,), case["c_dev"], case["q"], case["bounds"], 4, 2, 1)
    with pytest.raises(AnalysisError, match="elements lack ct1"):
        load.swarm_cost({name: start[name] for name in ("la", "ca", "ln", "cn", "ct2")}, case["bands"])


def test_swarm_start_refuses_a_device_capacitance_that_uses_up_ca():
    assert load.swarm_start(load.PROJECT_BANDS, 0.4e-12, 0.3e-12, 0.2e-12, 1e-12)["ca"] > 0
    with pytest.raises(AnalysisError, match="use up"):
        load.swarm_start(load.PROJECT_BANDS, 0.4e-12, 1.5e-12, 0.5e-12, 1e-12)


def test_paper_table_without_rows_is_an_error(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("# nothing\ncn_pF,ln_nH,ca_pF,la_nH\n")
    with pytest.raises(AnalysisError, match="no rows"):
        load.read_paper_table(path)
