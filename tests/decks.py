# ======================================================================
# decks.py  Reading and running the ngspice case decks
# ======================================================================

import os
import re
import shutil
import subprocess

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_values(deck, names):
    """Values of the named two-terminal elements of a deck, k1 read as k."""
    values = {}
    for line in open(deck):
        fields = line.split()
        if len(fields) != 4:
            continue
        key = "k" if fields[0] == "k1" else fields[0]
        if key in names:
            values[key] = spice_number(fields[3])
    return values


def run_case(deck, folder, kit_folder):
    """Run a case deck in batch mode in folder and return what it printed as name = number."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    shutil.copy(kit_folder / "libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-400:]
    return {name: float(value) for name, value in
            re.findall(r"^(\S+)\s*=\s*([-+\d.eE]+)\s*$", result.stdout, re.M)}
