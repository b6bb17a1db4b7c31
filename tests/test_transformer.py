# ======================================================================
# test_transformer.py  Arrangements of T1 and their loss
# ======================================================================

import pytest

from russet.analysis import AnalysisError
from russet.analysis import transformer as study

# Secondary of T1 at 5.2 GHz and 125 C as the generator drew it before Metal4 was tied
# under its dives (Metal5 alone, pads of half a turn): python3 -m russet.analysis.inductors
# at commit c26f5ea, design point study, section 1
SINGLE_METAL5_OHM = 31.24


@pytest.fixture(scope="module")
def found(technology):
    return {item.name.split(",")[0]: item for item in study.arrangements(technology=technology)}


def test_drawn_arrangement_comes_first(found):
    first = next(iter(found.values()))
    assert first.drawn and first.name.startswith("Metal4 tied under")
    assert sum(item.drawn for item in found.values()) == 1


def test_metal5_alone_rebuilds_the_earlier_drawing(found):
    item = found["Metal5 alone"]
    assert item.secondary == pytest.approx(SINGLE_METAL5_OHM, abs=0.02)


def test_tied_metal4_lowers_the_secondary_loss(found):
    drawn_item, single = found["Metal4 tied under the Metal5 dives and crossings"], found["Metal5 alone"]
    assert drawn_item.primary == single.primary
    assert 0.85 < drawn_item.secondary / single.secondary < 0.95


def test_exchanged_layers_move_the_loss_onto_the_primary(found):
    drawn_item, exchanged = found["Metal4 tied under the Metal5 dives and crossings"], found["Layers exchanged"]
    assert exchanged.secondary < drawn_item.secondary
    assert exchanged.primary > drawn_item.primary
    assert exchanged.referred > drawn_item.referred


def test_referred_loss_against_a_hand_calculation():
    item = study.Arrangement("hand", True, primary=5.0, secondary=30.0, lp=2e-9, ls=8e-9, coupling=0.88,
                             capacitance=3e-13)
    # (30 + 4 x 5) ohm over 8 nH
    assert item.referred == pytest.approx(6.25)
    assert item.primary_loss == pytest.approx(2.5)
    assert item.secondary_loss == pytest.approx(3.75)


def test_wider_secondary_follows_the_least_spacing(technology):
    # four turns in a band of 2 x 14.9 + 2.1 um with three gaps of TM1.b
    assert study.secondary_at_least_spacing((14.9, 2.1, 241.78, 2), technology) == \
        pytest.approx((2 * 14.9 + 2.1 - 3 * technology.rule("TM1.b")) / 4)


def test_geometry_the_generator_refuses_fails(technology):
    with pytest.raises(AnalysisError, match="can't be drawn"):
        study.arrangements((14.9, 2.1, 20.0, 2), technology)


def test_command_prints_one_row_an_arrangement(capsys):
    assert study.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| Arrangement | Rp (ohm)")
    assert len(lines) == 2 + 4


@pytest.mark.parametrize("argv", [["--geometry", "14.9", "2.1", "241.78", "2.5"],
                                  ["--geometry", "14.9", "2.1", "20", "2"]])
def test_command_fails_on_a_garbled_geometry(argv, capsys):
    assert study.main(argv) == 1
    assert capsys.readouterr().err.startswith("transformer: ")
