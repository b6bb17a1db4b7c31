# ======================================================================
# kit.py  Device model values from the kit's ngspice library
# ======================================================================

import re
from dataclasses import dataclass

from russet import tech, values
from russet.tech import KitError

KIT       = "ihp-sg13g2"
MODELS    = "libs.tech/ngspice/models"
RPPD_GRID = 0.005


@dataclass(frozen=True)
class Conditions:
    """Resistor corner section and temperature (C) at which a resistor is evaluated."""
    res:         str
    temperature: float


TYPICAL = Conditions("res_typ", 27.0)


def _real(name, value, **limits):
    return values.real(name, value, error=KitError, **limits)


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def kit_folder():
    return tech.kit_root(KIT)


def kit_text(name):
    path = kit_folder() / MODELS / name
    if not path.is_file():
        raise KitError(f"kit file {path} not found")
    return path.read_text(errors="replace")


def section(text, name, file):
    match = re.search(rf"^\.LIB\s+{re.escape(name)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{file} has no section {name}")
    return match.group(1)


def parameter(text, name, where):
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE*]+)", text)
    if not match:
        raise KitError(f"{where}: {name} not found")
    product = 1.0
    for factor in match.group(1).split("*"):
        try:
            product *= float(factor)
        except ValueError:
            raise KitError(f"{where}: {name}={match.group(1)} is not a number") from None
    return product


# ----------------------------------------------------------------------
# rppd and MIM
# ----------------------------------------------------------------------

def rppd_model(res):
    """Sheet resistance of the res corner and the temperature terms of the kit's rppd."""
    sheet = parameter(section(kit_text("cornerRES.lib"), res, "cornerRES.lib"), "rsh_rppd", f"cornerRES.lib {res}")
    text = kit_text("resistors_mod.lib")
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise KitError("resistors_mod.lib has no rppd subcircuit")
    body = match.group(1)
    where = "resistors_mod.lib rppd"
    offset = re.search(r"\bweff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body)
    if not offset:
        raise KitError(f"{where}: weff not found")
    return {
        "sheet":   sheet,
        # the subcircuit widens w by weff and the r3_cmc model again by xw (um)
        "delta_w": float(offset.group(1)) + parameter(body, "xw", where) * 1e-6,
        "contact": parameter(body, "rzspec", where),
        "tc1":     parameter(body, "tc1", where),
        "tc2":     parameter(body, "tc2", where),
        "tc1rc":   parameter(body, "tc1rc", where),
    }


def rppd_resistance(width_um, length_um, corner=TYPICAL, model=None):
    """rppd resistance (ohm) at the corner's res section and temperature, both end contacts included."""
    width = _real("rppd width", width_um, above=0.0) * 1e-6
    length = _real("rppd length", length_um, above=0.0) * 1e-6
    model = model or rppd_model(corner.res)
    rise = corner.temperature - 27.0
    body = model["sheet"] * length / (width + model["delta_w"]) * (1 + model["tc1"] * rise + model["tc2"] * rise ** 2)
    contacts = 2 * model["contact"] / width * (1 + model["tc1rc"] * rise)
    return body + contacts


def rppd_size(resistance, width_um, model=None):
    """rppd length (um, on the drawing grid) that gives the resistance at res_typ and 27 C."""
    resistance = _real("rppd resistance", resistance, above=0.0)
    width = _real("rppd width", width_um, above=0.0) * 1e-6
    model = model or rppd_model(TYPICAL.res)
    body = resistance - 2 * model["contact"] / width
    if body <= 0:
        raise KitError(f"rppd of {resistance:g} ohm is below its contact resistance at w = {width_um:g} um")
    length = body * (width + model["delta_w"]) / model["sheet"] * 1e6
    return round(round(length / RPPD_GRID) * RPPD_GRID, 6)


def cap_factor(cap):
    """MIM capacitance per area of the cap corner relative to cap_typ."""
    text = kit_text("cornerCAP.lib")
    typical = parameter(section(text, "cap_typ", "cornerCAP.lib"), "cap_carea", "cornerCAP.lib cap_typ")
    return parameter(section(text, cap, "cornerCAP.lib"), "cap_carea", f"cornerCAP.lib {cap}") / typical
