# ======================================================================
# test_model_modes.py  Model cards and the RF mode of M1
# ======================================================================

import pytest

from russet import design as designs
from russet.analysis import AnalysisError
from russet.analysis import design_point as point
from russet.analysis import model_modes as modes

CASES = designs.ROOT / "tests/cases"
SMALL = ("first_card", "second_card")
SIZE  = {"ng": 60, "w": 240e-6, "l": 0.13e-6}


@pytest.fixture(scope="module")
def cards():
    return modes.kit_cards()


@pytest.fixture(scope="module")
def defaults():
    return modes.model_defaults()[0]


# ----------------------------------------------------------------------
# Card parser on the kit's file
# ----------------------------------------------------------------------

def test_kit_file_holds_both_cards_of_their_model_types(cards):
    assert cards["default"].name == "sg13g2_lv_nmos_psp"
    assert cards["default"].kind == "psp103va"
    assert cards["rf"].name == "sg13g2_lv_nmos_psp_rf"
    assert cards["rf"].kind == "pspnqs103va"
    assert cards["default"].parameters["type"] == "+1"


def test_gate_terms_are_among_the_differences(cards, defaults):
    found = {difference.name: difference
             for difference in modes.differences(cards["default"], cards["rf"], {"m1": SIZE}, defaults=defaults)}
    assert found["rshg"].values["m1"] == (0.0, 3.0)
    assert found["rgo"].values["m1"] == (0.0, 40.0)
    assert found["rgo"].written["first"] is None
    assert "rint" not in found


def test_every_difference_falls_in_one_group(cards, defaults):
    found = modes.differences(cards["default"], cards["rf"], {"m1": SIZE}, defaults=defaults)
    labels = [label for label, _ in modes.moves(found)]
    assert set(modes.GROUPS) <= set(labels)


# ----------------------------------------------------------------------
# Card parser on small cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("model_cards_missing.lib", "no card second_card"),
    ("model_cards_twice.lib", "read twice"),
    ("model_cards_garbled.lib", "unreadable model line"),
])
def test_parser_refuses_a_bad_file(case, message):
    with pytest.raises(AnalysisError, match=message):
        modes.read_cards(CASES / case, SMALL)


def test_parser_refuses_a_parameter_written_twice(tmp_path):
    path = tmp_path / "cards.lib"
    text = (CASES / "model_cards_unequal.lib").read_text()
    path.write_text(text.replace("+ dwq           = -1e-08", "+ dwq           = -1e-08  rgo = 0"))
    with pytest.raises(AnalysisError, match="rgo is written twice"):
        modes.read_cards(path, SMALL)


def test_parser_refuses_a_card_line_without_its_plus(tmp_path):
    path = tmp_path / "cards.lib"
    text = (CASES / "model_cards_unequal.lib").read_text()
    path.write_text(text.replace("+ dwq           = -1e-08", "dwq = -1e-08"))
    with pytest.raises(AnalysisError, match="unreadable line in card first_card"):
        modes.read_cards(path, SMALL)


def test_parser_refuses_a_missing_file(tmp_path):
    with pytest.raises(AnalysisError, match="not found"):
        modes.read_cards(tmp_path / "nokit" / "cards.lib", SMALL)


@pytest.mark.parametrize("order", [SMALL, SMALL[::-1]])
def test_unequal_values_are_found_in_both_orders(order, defaults):
    cards = modes.read_cards(CASES / "model_cards_unequal.lib", SMALL)
    first, second = (cards[name] for name in order)
    modes_of = {"first_card": 0, "second_card": 1}
    found = {difference.name: difference
             for difference in modes.differences(first, second, {"m1": SIZE},
                                                 modes=(modes_of[order[0]], modes_of[order[1]]), defaults=defaults)}
    assert set(found) == {"dwq", "cfrw", "swnqs", "rbulko"}
    values = {"dwq": (-1e-08, 4.7062e-07), "cfrw": (2e-16, 0.0), "swnqs": (0.0, 5.0), "rbulko": (0.0, 500.0)}
    for name, pair in values.items():
        expected = pair if order == SMALL else pair[::-1]
        assert found[name].values["m1"] == pytest.approx(expected), name
    # written with other spacing only, so not a difference
    assert "rgo" not in found


@pytest.mark.parametrize("text, variables, value", [
    ("'-1.3721e-08 -((1-pre_layout)*2e-08 )+rfmode*(-1.5368e-08 +(ng<3 ? 4e-08 : 0) )'",
     {"pre_layout": 1, "rfmode": 1, "ng": 60}, -2.9089e-08),
    ("'-1.3721e-08 -((1-pre_layout)*2e-08 )+rfmode*(-1.5368e-08 +(ng<3 ? 4e-08 : 0) )'",
     {"pre_layout": 1, "rfmode": 1, "ng": 2}, 1.0911e-08),
    ("'rfmode * 5000.0 * l/w'", {"rfmode": 1, "l": 0.13e-6, "w": 240e-6}, 2.708333),
    ("+1", {}, 1.0),
])
def test_expression_evaluates(text, variables, value):
    assert modes.evaluate(text, variables) == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("'rfmode * sg13g2_lv_nmos_vfbo'", "not known"),
    ("'(rfmode * 3.0'", "expected"),
    ("'3.0 3.0'", "left over"),
    ("'3.0 $ 2'", "unreadable"),
])
def test_expression_refuses_what_it_cannot_read(text, message):
    with pytest.raises(AnalysisError, match=message):
        modes.evaluate(text, {"rfmode": 1})


# ----------------------------------------------------------------------
# Override and the gate of M1
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def gate(cards, tmp_path_factory):
    """Gate of M1 with the kit's RF card, and patched with rgo, or rgo and rshg, at 0."""
    size = modes.device_sizes(point.read_design())["m1"]
    folder = tmp_path_factory.mktemp("gate")
    runs = {
        "kit": None,
        "no rgo": dict(cards["rf"].parameters, rgo="0"),
        "neither": modes.without_gate_terms(cards),
    }
    return size, {name: modes.gate_impedance(folder / name.replace(" ", "_"), size,
                                             None if parameters is None else tuple(parameters.items()), cards)
                  for name, parameters in runs.items()}


def test_patched_card_takes_effect(gate):
    _, runs = gate
    assert runs["kit"]["rg"] > 40
    assert runs["neither"]["rg"] < 1
    assert runs["kit"]["real"] - runs["neither"]["real"] > 39


def test_gate_resistance_of_m1_follows_the_psp_card(gate):
    # rgo plus the sheet term of PSP for fingers fed at both ends, for the whole device
    size, runs = gate
    assert size == {"ng": 60, "w": pytest.approx(240e-6), "l": pytest.approx(0.13e-6)}
    finger = 4e-6
    sheet = 3.0 * (finger / (3 * 2) + 0.1e-6) / (2 * 0.13e-6) / 60
    assert runs["kit"]["real"] - runs["neither"]["real"] == pytest.approx(40.0 + sheet, rel=0.01)
    assert runs["no rgo"]["real"] - runs["neither"]["real"] == pytest.approx(sheet, rel=0.05)


def test_hand_gate_resistance_reads_the_run(gate, cards, defaults):
    size, runs = gate
    assert modes.hand_gate_resistance(cards["rf"], 1, size, defaults) == pytest.approx(runs["kit"]["rg"], rel=1e-4)


# ----------------------------------------------------------------------
# Committed point
# ----------------------------------------------------------------------

def test_rf_card_at_the_default_values_reproduces_the_default_mode(cards, defaults, tmp_path):
    # the difference list is whole only if this holds, since every move starts from it
    study = modes.Study(tmp_path, ("ss_wcs_125",), cards, defaults)
    found = modes.differences(cards["default"], cards["rf"], study.sizes, defaults=defaults)
    forward, _ = modes.one_at_a_time_cases(cards, found)
    default = modes.variant_cases(cards)["a"]
    study.run([default, forward["a'"]])
    study.check_gate(forward["a'"])
    study.check_same("a'", "a")


def test_run_folder_refuses_the_repository():
    with pytest.raises(AnalysisError, match="inside the repository"):
        modes.run_folder(designs.ROOT / "build" / "model_modes")
