# ======================================================================
# tech.py  Layers, rules and metal stack of the kit
# ======================================================================

import functools
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field, replace
from pathlib import Path

KITS = ("ihp-sg13g2",)

LAYER_FILE    = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILES    = ("libs.tech/klayout/tech/drc/docs/main_rules.md",
                 "libs.tech/klayout/tech/drc/docs/extra_rules.md")
STACK_FILE    = "libs.tech/parasitics/itf/sg13g2_typ.itf"
PROCESS_FILE  = "libs.doc/doc/SG13G2_os_process_spec.pdf"

# temperature coefficient names of the process specification, section 2.13
TC_NAMES = {
    "Metal1":    "TC1RSMET1",
    "Metal2":    "TC1RSMET2",
    "Metal3":    "TC1RSMET3",
    "Metal4":    "TC1RSMET4",
    "Metal5":    "TC1RSMET5",
    "TopMetal1": "TC1RSTM1",
    "TopMetal2": "TC1RSTM2",
    "GatPoly":   "TC1NRSIL",
}
TC_REFERENCE_C = 27.0

# The gate poly is salicided n+ poly, the material of rsil (section 2.7), so it takes the
# second-order coefficient and the line width delta of rsil.
TC2_NAMES = {"GatPoly": "TC2NRSIL"}
WIDTH_DELTA_NAMES = {"Metal1": "DWMET1", "GatPoly": "DWRSIL"}

# contact on GatPoly, section 2.14; the process specification gives it no temperature coefficient
CONTACT_NAME = "RCM1NPLY"


class KitError(Exception):
    pass


# ----------------------------------------------------------------------
# Stack records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Dielectric:
    name:         str
    thickness_um: float
    permittivity: float


@dataclass(frozen=True)
class Conductor:
    name:          str
    thickness_um:  float
    width_min_um:  float
    space_min_um:  float
    sheet_ohm:      float
    tc1_per_k:      float = 0.0
    tc2_per_k2:     float = 0.0
    width_delta_um: float = 0.0

    def sheet_at(self, temp_c):
        step = temp_c - TC_REFERENCE_C
        return self.sheet_ohm * (1.0 + self.tc1_per_k * step + self.tc2_per_k2 * step * step)

    def resistance(self, length_um, width_um, temp_c=TC_REFERENCE_C):
        """Resistance of a drawn line, its width corrected by the layer's line width delta."""
        width = width_um + self.width_delta_um
        if not length_um >= 0 or not width > 0:
            raise KitError(f"{self.name} line of {length_um} x {width_um} um has no resistance")
        return self.sheet_at(temp_c) * length_um / width


@dataclass(frozen=True)
class Via:
    name:       str
    lower:      str
    upper:      str
    area_um2:   float
    ohm_each:   float


@dataclass
class Stack:
    dielectrics: list = field(default_factory=list)
    conductors:  dict = field(default_factory=dict)
    vias:        dict = field(default_factory=dict)
    sequence:    list = field(default_factory=list)

    def below(self, name):
        """Height (um) of a conductor's bottom face over the substrate and the series permittivity below it."""
        if name not in self.conductors:
            raise KitError(f"conductor {name!r} is not in the kit's stack")
        index = self.sequence.index(("conductor", name))
        layers = [item for kind, item in self.sequence[index + 1:] if kind == "dielectric"]
        if not layers:
            raise KitError(f"no dielectric below conductor {name}")
        height = sum(layer.thickness_um for layer in layers)
        return height, height / sum(layer.thickness_um / layer.permittivity for layer in layers)


# ----------------------------------------------------------------------
# Parsers
# ----------------------------------------------------------------------

def parse_layers(text, source="layer table"):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise KitError(f"{source}: not readable as XML ({error})") from None

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        where = entry.findtext("source")
        if name is None or where is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", where)
        if not match:
            raise KitError(f"{source}: layer {name!r} has source {where!r}, not LAYER/DATATYPE")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"{source}: no layer found")
    return layers


def parse_rules(text, source="rule table"):
    rules = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not line.startswith("|"):
            raise KitError(f"{source}:{number}: not a table row: {line.strip()[:60]!r}")
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 3:
            raise KitError(f"{source}:{number}: {len(cells)} cells where 3 are expected")
        name, _, value = cells
        if name == "Rule" or set(name) <= set("-"):
            continue
        try:
            rules[name] = float(value)
        except ValueError:
            rules[name] = value
    if not rules:
        raise KitError(f"{source}: no rule found")
    return rules


def _fields(body, source, number):
    values = {}
    for item in body.split():
        key, sign, value = item.partition("=")
        if not sign or not value:
            raise KitError(f"{source}:{number}: field {item!r} is not KEY=VALUE")
        values[key] = value
    return values


def _number(values, key, source, number):
    if key not in values:
        raise KitError(f"{source}:{number}: {key} missing")
    try:
        return float(values[key])
    except ValueError:
        raise KitError(f"{source}:{number}: {key}={values[key]!r} is no number") from None


def parse_stack(text, source="stack file"):
    stack = Stack()
    pattern = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\w+", line):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise KitError(f"{source}:{number}: unreadable line {line[:60]!r}")
        kind, name, body = match.groups()
        values = _fields(body, source, number)
        if kind == "DIELECTRIC":
            stack.dielectrics.append(Dielectric(name,
                                                _number(values, "THICKNESS", source, number),
                                                _number(values, "ER", source, number)))
            stack.sequence.append(("dielectric", stack.dielectrics[-1]))
        elif kind == "CONDUCTOR":
            stack.conductors[name] = Conductor(name,
                                               _number(values, "THICKNESS", source, number),
                                               _number(values, "WMIN", source, number),
                                               _number(values, "SMIN", source, number),
                                               _number(values, "RPSQ", source, number))
            stack.sequence.append(("conductor", name))
        else:
            for key in ("FROM", "TO"):
                if key not in values:
                    raise KitError(f"{source}:{number}: {key} missing")
            stack.vias[name] = Via(name, values["FROM"], values["TO"],
                                   _number(values, "AREA", source, number),
                                   _number(values, "RPV", source, number))
    if not stack.conductors:
        raise KitError(f"{source}: no conductor found")
    return stack


def parse_temperature_coefficients(text, source="process specification", names=TC_NAMES, unit="ppm/K"):
    coefficients = {}
    for layer, name in names.items():
        match = re.search(rf"\b{name}\s+{re.escape(unit)}\s+(-?\d+(?:\.\d+)?)(?![\d.])", text)
        if not match:
            raise KitError(f"{source}: {name} (temperature coefficient of {layer}) not found")
        coefficients[layer] = float(match.group(1)) * 1e-6
    return coefficients


def _target(match, name, unit, source):
    """Target of a row that holds min, target and max, refused when it lies outside them."""
    least, target, most = (float(value) for value in match.groups())
    if not least <= target <= most:
        raise KitError(f"{source}: {name} target {target:g} {unit} lies outside {least:g} to {most:g} {unit}")
    return target


def parse_width_deltas(text, source="process specification"):
    """Target line width delta of each layer in WIDTH_DELTA_NAMES, um; the row holds min, target and max in nm."""
    deltas = {}
    for layer, name in WIDTH_DELTA_NAMES.items():
        match = re.search(rf"\b{name}\s+nm\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\b", text)
        if not match:
            raise KitError(f"{source}: {name} (line width delta of {layer}) not found")
        deltas[layer] = _target(match, name, "nm", source) * 1e-3
    return deltas


def parse_contact(text, source="process specification"):
    """Target resistance of one contact on GatPoly, ohm; the row holds min, target and max."""
    match = re.search(rf"\b{CONTACT_NAME}\s+\S*/CNT\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\b", text)
    if not match:
        raise KitError(f"{source}: {CONTACT_NAME} (contact on GatPoly) not found")
    return _target(match, CONTACT_NAME, "ohm", source)


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def kit_root(kit="ihp-sg13g2", pdk_root=None):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known: {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} not found")
    return root


def _read(root, relative):
    path = root / relative
    if not path.is_file():
        raise KitError(f"kit file {path} not found")
    return path.read_text(errors="replace")


def pdf_text(path):
    tool = shutil.which("pdftotext")
    if tool is None:
        raise KitError("pdftotext not found (Debian package poppler-utils)")
    if not Path(path).is_file():
        raise KitError(f"kit file {path} not found")
    result = subprocess.run([tool, "-layout", str(path), "-"], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise KitError(f"pdftotext failed on {path}: {result.stderr.strip()[:200]}")
    return result.stdout


# ----------------------------------------------------------------------
# Technology
# ----------------------------------------------------------------------

class Technology:

    def __init__(self, kit="ihp-sg13g2", pdk_root=None):
        self.kit = kit
        self.root = kit_root(kit, pdk_root)
        self.layers = parse_layers(_read(self.root, LAYER_FILE), LAYER_FILE)
        self.rules = {}
        for name in RULE_FILES:
            self.rules.update(parse_rules(_read(self.root, name), name))
        self._stack = None
        self._process = None

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        if name not in self.layers:
            raise KitError(f"layer {name!r} is not in the kit's layer table")
        return self.layers[name]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"rule {name!r} is not in the kit's rule documentation")
        value = self.rules[name]
        if not isinstance(value, float):
            raise KitError(f"rule {name!r} has no numeric value ({value!r})")
        return value

    @property
    def stack(self):
        if self._stack is None:
            stack = parse_stack(_read(self.root, STACK_FILE), STACK_FILE)
            text = self.process_text
            first = parse_temperature_coefficients(text, PROCESS_FILE)
            second = parse_temperature_coefficients(text, PROCESS_FILE, TC2_NAMES, "ppm/K2")
            deltas = parse_width_deltas(text, PROCESS_FILE)
            for layer, tc1 in first.items():
                if layer not in stack.conductors:
                    raise KitError(f"{STACK_FILE}: conductor {layer} missing")
                stack.conductors[layer] = replace(stack.conductors[layer], tc1_per_k=tc1,
                                                  tc2_per_k2=second.get(layer, 0.0),
                                                  width_delta_um=deltas.get(layer, 0.0))
            self._stack = stack
        return self._stack

    @property
    def process_text(self):
        if self._process is None:
            self._process = pdf_text(self.root / PROCESS_FILE)
        return self._process

    def contact_ohm(self):
        """One contact on GatPoly, ohm: the stack's value, which must agree with the process specification."""
        via = self.stack.vias.get("Cont")
        if via is None or via.lower != "GatPoly":
            raise KitError(f"{STACK_FILE}: no Cont from GatPoly to Metal1")
        specified = parse_contact(self.process_text, PROCESS_FILE)
        if abs(via.ohm_each - specified) > 1e-9 * specified:
            raise KitError(f"contact on GatPoly: {via.ohm_each:g} ohm in {STACK_FILE}, {specified:g} ohm "
                           f"in {PROCESS_FILE}")
        return via.ohm_each

    def conductor(self, name):
        if name not in self.stack.conductors:
            raise KitError(f"conductor {name!r} is not in the kit's stack")
        return self.stack.conductors[name]


@functools.lru_cache(maxsize=None)
def load(kit="ihp-sg13g2", pdk_root=None):
    return Technology(kit, pdk_root)
