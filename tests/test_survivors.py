# ======================================================================
# test_survivors.py  Checks for mutants the other tests let through
# ======================================================================

import json
import os
import tomllib

import pytest

from geometry import region
from russet import design as designs
from russet.analysis import AnalysisError, amplifier, devices
from russet.layout import inductor, mim
from russet.layout.canvas import LayoutError, new_layout
from russet.models import ModelError
from russet.models import spiral as model_library

CASES = os.path.join(os.path.dirname(__file__), "cases")
with open(os.path.join(CASES, "lna_hand_model.toml"), "rb") as handle:
    ELEMENTS = tomllib.load(handle)["elements"]

DEVICE  = dict(gm=27e-3, gmb=3e-3, gds=1.6e-3, cgs=140e-15, cgd=81e-15, cgb=8.5e-15, csb=50e-15, cdb=39e-15)
DEVICES = {"m1": dict(DEVICE), "m2": dict(DEVICE)}


@pytest.fixture(scope="module")
def fixture():
    return devices.load_fixture()


# ----------------------------------------------------------------------
# Shunt elements of the amplifier
# ----------------------------------------------------------------------

BAD_SHUNTS = [0.0, 0j, float("nan"), complex(float("nan"), 1.0), float("inf"), complex(0.0, float("-inf")),
              "50", True, False]


@pytest.mark.parametrize("bad", BAD_SHUNTS, ids=repr)
def test_bad_shunt_element_is_refused(bad):
    # harness_resonance builds no network, so only the element check stands in the way here
    elements = {**ELEMENTS, "lharness": 1e-9, "cdec": 20e-12}
    assert amplifier.harness_resonance(elements) > 0
    with pytest.raises(AnalysisError, match="elements: shunt_d"):
        amplifier.harness_resonance({**elements, "shunt_d": bad})
    with pytest.raises(AnalysisError, match="elements: shunt_d"):
        amplifier.analyse(2.4e9, {**ELEMENTS, "shunt_d": bad}, DEVICES)


# ----------------------------------------------------------------------
# Report of the bias path
# ----------------------------------------------------------------------

def test_report_prints_the_hand_figures_of_each_corner(fixture, capsys):
    assert devices.main(["--report", str(devices.FIXTURE)]) == 0
    printed = capsys.readouterr().out

    # the current table comes first, so the first row of each corner is its own
    rows = {}
    for line in printed.splitlines():
        fields = line.split()
        if fields and fields[0] in fixture["values"]:
            rows.setdefault(fields[0], [float(field) for field in fields[1:]])
    assert set(rows) == set(devices.corners())

    for name, row in rows.items():
        hand = devices.hand_corner(fixture, name)
        spice = fixture["values"][name]
        expected = [hand["reference_current"] * 1e3, spice["reference_current"] * 1e3,
                    hand["m1_current"] * 1e3, spice["m1_current"] * 1e3,
                    hand["supply_current"] * 1e3, hand["worst_current"] * 1e3, spice["supply_current"] * 1e3]
        assert row[:7] == pytest.approx(expected, abs=0.0006), name
        assert row[7] == pytest.approx(hand["filter_corner"] / 1e6, abs=0.006), name


# ----------------------------------------------------------------------
# Fixture missing a locked corner
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125"])
def test_locked_corner_missing_from_the_fixture_is_refused(fixture, name):
    partial = json.loads(json.dumps(fixture))
    del partial["values"][name]
    assert name in devices.corners()
    with pytest.raises(AnalysisError, match=f"fixture has no corner '{name}'"):
        devices.hand_corner(partial, name)
    with pytest.raises(AnalysisError, match=f"fixture has no corner '{name}'"):
        devices.small_signal(partial, name)
    with pytest.raises(AnalysisError, match=f"fixture has no corner '{name}'"):
        devices.report(partial)


# ----------------------------------------------------------------------
# Bias filter limit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner_hz, flagged", [(4.99e6, False), (5.01e6, True)])
def test_bias_filter_limit_is_5_mhz(fixture, corner_hz, flagged):
    assert devices.FILTER_LIMIT == 5e6
    hand = {name: dict(entry, filter_corner=corner_hz) for name, entry in devices.hand_model(fixture).items()}
    notes = devices.bias_notes(fixture, hand)
    assert len(notes) == (len(hand) if flagged else 0)
    assert all("not below 5 MHz" in note for note in notes)


# ----------------------------------------------------------------------
# Pitch of the MIM units
# ----------------------------------------------------------------------

def test_mim_units_sit_two_mim_c_apart(technology):
    # MIM.c = 0.6 um sets the gap of 1.2 um, because twice it is above MIM.b = 0.6 um
    assert technology.rule("MIM.c") == pytest.approx(0.6)
    assert technology.rule("MIM.b") == pytest.approx(0.6)
    width, length, gap = 10.0, 8.0, 1.2

    layout = new_layout()
    cell, record = mim.mim_array(layout, rows=2, columns=3, unit_width=width, unit_length=length)
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(cell, technology, "MIM").merged().each()]
    assert len(boxes) == 6
    assert all(box.width() == pytest.approx(width) and box.height() == pytest.approx(length) for box in boxes)

    lefts = sorted({round(box.left, 6) for box in boxes})
    bottoms = sorted({round(box.bottom, 6) for box in boxes})
    assert len(lefts) == 3 and len(bottoms) == 2
    assert [right - left for left, right in zip(lefts, lefts[1:])] == pytest.approx([width + gap] * 2)
    assert bottoms[1] - bottoms[0] == pytest.approx(length + gap)


# ----------------------------------------------------------------------
# Windings stacked twice
# ----------------------------------------------------------------------

def test_winding_under_a_stacked_winding_is_refused():
    table = {"lp":   {"layer": "TopMetal2", "width_um": 14.9, "spacing_um": 2.1, "turns": 2},
             "lsec": {"layer": "TopMetal1", "turns": 4, "under": "lp"},
             "ls":   {"layer": "TopMetal1", "turns": 8, "under": "lsec"},
             "la":   {"layer": "TopMetal2", "width_um": 14.1, "spacing_um": 2.1, "turns": 3},
             "ln":   {"layer": "TopMetal2", "width_um": 15.2, "spacing_um": 2.1, "turns": 3}}
    with pytest.raises(designs.DesignError, match="ls lies under lsec, which is stacked itself"):
        designs.check_windings(table)
    table["ls"] = {"layer": "TopMetal2", "width_um": 12.3, "spacing_um": 2.1, "turns": 2}
    assert designs.check_windings(table)["lsec"]["under"] == "lp"


# ----------------------------------------------------------------------
# Spacing of the model at the rule
# ----------------------------------------------------------------------

def test_model_takes_a_spacing_exactly_at_the_rule(technology):
    least = technology.rule("TM2.b")
    assert least == 2.0
    found = model_library.values("inductor2", technology, w=8e-6, s=least * 1e-6, d=150e-6, nr_r=2)
    assert found["lsum"] > 0
    with pytest.raises(ModelError, match="s below TM2.b"):
        model_library.values("inductor2", technology, w=8e-6, s=(least - 0.005) * 1e-6, d=150e-6, nr_r=2)


# ----------------------------------------------------------------------
# Drawn winding of refused parameters
# ----------------------------------------------------------------------

@pytest.mark.parametrize("w, s, d, nr_r, match", [(8.0, 2.1, 20.0, 2, "below the kit's minimum"),
                                                  (1.0, 2.1, 150.0, 2, "below TM2.a"),
                                                  (8.0, 2.1, 150.0, 0, "at least 1")])
def test_drawn_refuses_what_the_generator_cannot_draw(w, s, d, nr_r, match):
    with pytest.raises(LayoutError, match=match):
        inductor.drawn(w, s, d, nr_r)
