# ======================================================================
# test_review_cases.py  Second review cases shown in ngspice
# ======================================================================

import math
import re
import shutil
import subprocess

import pytest


def run_deck(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-400:]
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


def divider(rsup, cdec, lwire, frequency):
    omega = 2 * math.pi * frequency
    branch = 1 / (1j * omega * cdec) + 1j * omega * lwire
    return abs(branch / (rsup + branch))


def test_wire_inductance_to_cdec_triples_the_supply_gain(root, tmp_path):
    # case 2: 0.2 nH in series with CDEC of 20 pF, RSUP of 12 ohm, at 5.2 GHz
    values = run_deck(root / "tests/cases/supply_divider.cir", tmp_path)
    bare = divider(12, 20e-12, 0, 5.2e9)
    wired = divider(12, 20e-12, 0.2e-9, 5.2e9)
    assert values["bare"] == pytest.approx(bare, rel=0.01)
    assert values["wired"] == pytest.approx(wired, rel=0.01)
    assert bare == pytest.approx(0.127, abs=0.001)
    assert wired == pytest.approx(0.385, abs=0.001)
    assert 20 * math.log10(values["wired"] / values["bare"]) > 9.0


def test_missing_deck_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck(tmp_path / "none.cir", tmp_path)
