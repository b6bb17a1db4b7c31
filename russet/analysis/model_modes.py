# ======================================================================
# model_modes.py  Default and RF mode of the kit's nmos
# ======================================================================

import argparse
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from russet import design as designs
from russet import kit
from russet.analysis import AnalysisError, devices, lna_deck
from russet.analysis import design_point as point
from russet.models import spiral as model_library

COMMAND = "python3 -m russet.analysis.model_modes"

MODELS     = Path("libs.tech/ngspice/models")
PARAMETERS = MODELS / "sg13g2_moslv_parm.lib"
CORNER_LIB = "cornerMOSlv.lib"
PSP_SOURCE = Path("libs.tech/verilog-a/psp103/PSP103_module.include")

CARDS  = {"default": "sg13g2_lv_nmos_psp", "rf": "sg13g2_lv_nmos_psp_rf"}
RFMODE = {"default": 0, "rf": 1}

# the subcircuit's own defaults, and the gate contacts it passes to the card
PRE_LAYOUT = 1
NGCON      = 2

GATE_TERMS = ("rgo", "rshg")
GROUPS = {
    "NQS switch":            ("swnqs", "munqso"),
    "charge-model offsets":  ("dlq", "dwq"),
    "fringe capacitance":    ("cfrw",),
    "gate resistance":       ("rgo", "rshg"),
    "substrate resistances": ("rbulko", "rwello", "rjunso", "rjundo"),
}

VARIANTS = {
    "a": "default mode",
    "b": "default mode, drawn gate resistance",
    "c": "RF mode",
    "d": "RF mode, rgo = rshg = 0",
}

PAIR       = ("m1", "m2")
GATE       = {name: f"@n.x{name}.n{devices.DEVICE}[rg]" for name in PAIR}
DRAWN_GATE = {"m1": ("rg1", "g1", "gate1"), "m2": ("rg2", "vddi", "gate2")}
FIGURES    = lna_deck.FIGURES
BAND_LABEL = {band: f"{frequency / 1e9:g}" for band, frequency in point.BANDS.items()}

# a variant that must reproduce another, in dB and relative current
SAME_DB      = 0.01
SAME_CURRENT = 1e-3
SAME_GATE    = 1e-3

MAX_RUNS = 2


# ----------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------

@dataclass
class Card:
    name:       str
    kind:       str
    parameters: dict
    first:      int
    last:       int


MODEL_LINE = re.compile(r"^\.model\s+(\S+)\s+(\S+)(.*)$", re.I)
PAIR_TEXT  = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s'=]+)")


def _pairs(text, where):
    pairs = []
    position = 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = PAIR_TEXT.match(text, position)
        if not match:
            raise AnalysisError(f"{where}: unreadable model line at {text[position:].strip()[:40]!r}")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    return pairs


def read_cards(path, names):
    """The named .model cards of a SPICE file, each with its parameters as written, by name."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"model file {path} not found")
    wanted = {name.lower() for name in names}
    lines = path.read_text(errors="replace").splitlines()
    cards = {}
    card = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if card is not None:
            if stripped.startswith("+"):
                for name, value in _pairs(stripped[1:], f"{path}:{number}"):
                    if name in card.parameters:
                        raise AnalysisError(f"{path}:{number}: {name} is written twice in card {card.name}")
                    card.parameters[name] = value
                card.last = number
                continue
            if not stripped or stripped.startswith("*"):
                continue
            if not stripped.startswith("."):
                raise AnalysisError(f"{path}:{number}: unreadable line in card {card.name}: {stripped[:40]!r}")
            card = None
        match = MODEL_LINE.match(stripped)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in cards:
            raise AnalysisError(f"{path}:{number}: card {name} is read twice (first at line {cards[name].first})")
        card = Card(name, match.group(2).lower(), {}, number, number)
        for key, value in _pairs(match.group(3), f"{path}:{number}"):
            card.parameters[key] = value
        cards[name] = card
    missing = sorted(wanted - set(cards))
    if missing:
        raise AnalysisError(f"{path}: no card {', '.join(missing)}")
    return cards


def kit_cards(path=None):
    """The default and the RF card of the kit's lv nmos, by mode."""
    cards = read_cards(path or kit.kit_folder() / PARAMETERS, CARDS.values())
    return {mode: cards[name] for mode, name in CARDS.items()}


def model_defaults(path=None):
    """Default of every parameter in the kit's PSP source, with the names that only the NQS model has."""
    path = Path(path or kit.kit_folder() / PSP_SOURCE)
    if not path.is_file():
        raise AnalysisError(f"PSP source {path} not found")
    defaults, nqs_only = {}, set()
    nqs = False
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        if stripped.startswith("`ifdef NQSmodel"):
            nqs = True
        elif stripped.startswith("`endif") and nqs:
            nqs = False
        match = re.match(r"`[MI]P[RI]\w\w\(\s*(\w+)\s*,\s*([^,]+?)\s*,", stripped)
        if match:
            try:
                defaults[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
            if nqs:
                nqs_only.add(match.group(1).lower())
    if not defaults:
        raise AnalysisError(f"PSP source {path} holds no parameter definition")
    return defaults, nqs_only


# ----------------------------------------------------------------------
# Expressions of the cards
# ----------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)|([A-Za-z_]\w*)|(<=|>=|==|!=|[-+*/()<>?:]))")


def evaluate(text, variables):
    """Value of a card's number or quoted expression, with the named variables."""
    source = text.strip()
    if source.startswith("'") and source.endswith("'") and len(source) > 1:
        source = source[1:-1]
    tokens = []
    position = 0
    while position < len(source):
        if not source[position:].strip():
            break
        match = TOKEN.match(source, position)
        if not match:
            raise AnalysisError(f"expression {text!r}: unreadable at {source[position:]!r}")
        tokens.append(match.group(1) and ("number", float(match.group(1)))
                      or match.group(2) and ("name", match.group(2).lower())
                      or ("operator", match.group(3)))
        position = match.end()
    tokens.append(("end", None))
    index = 0

    def peek():
        return tokens[index]

    def take(expected=None):
        nonlocal index
        token = tokens[index]
        if expected is not None and token != ("operator", expected):
            raise AnalysisError(f"expression {text!r}: expected {expected!r}")
        index += 1
        return token

    def condition():
        value = compare()
        if peek() == ("operator", "?"):
            take("?")
            first = condition()
            take(":")
            second = condition()
            return first if value else second
        return value

    def compare():
        value = total()
        kind, operator = peek()
        if kind == "operator" and operator in ("<", ">", "<=", ">=", "==", "!="):
            take()
            other = total()
            return float({"<": value < other, ">": value > other, "<=": value <= other,
                          ">=": value >= other, "==": value == other, "!=": value != other}[operator])
        return value

    def total():
        value = product()
        while peek() in (("operator", "+"), ("operator", "-")):
            sign = take()[1]
            value = value + product() if sign == "+" else value - product()
        return value

    def product():
        value = unary()
        while peek() in (("operator", "*"), ("operator", "/")):
            operator = take()[1]
            value = value * unary() if operator == "*" else value / unary()
        return value

    def unary():
        if peek() in (("operator", "+"), ("operator", "-")):
            sign = take()[1]
            return unary() if sign == "+" else -unary()
        kind, value = take()
        if kind == "number":
            return value
        if kind == "name":
            if value not in variables:
                raise AnalysisError(f"expression {text!r}: {value} is not known here")
            return variables[value]
        if (kind, value) == ("operator", "("):
            inner = condition()
            take(")")
            return inner
        raise AnalysisError(f"expression {text!r}: unexpected {value!r}")

    result = condition()
    if peek()[0] != "end":
        raise AnalysisError(f"expression {text!r}: left over from {peek()[1]!r}")
    return result


def device_sizes(design):
    """Subcircuit parameters of M1 and M2 in SI, as the committed-point deck writes them."""
    return {name: {"ng": design[f"{name}_fingers"],
                   "w": design[f"{name}_fingers"] * design[f"{name}_finger_width_um"] * 1e-6,
                   "l": design["length_um"] * 1e-6}
            for name in PAIR}


def card_value(card, name, mode, size, defaults):
    """A parameter of a card at one device and rfmode, the model default where it is not written."""
    if name in card.parameters:
        return evaluate(card.parameters[name], dict(size, rfmode=mode, pre_layout=PRE_LAYOUT))
    if name not in defaults:
        raise AnalysisError(f"{name} is neither in card {card.name} nor in the PSP source")
    return defaults[name]


@dataclass
class Difference:
    name:    str
    written: dict
    values:  dict


def differences(first, second, sizes, modes=(0, 1), defaults=None):
    """Every parameter whose text differs between two cards, with its value in each at every device."""
    defaults = defaults if defaults is not None else model_defaults()[0]
    found = []
    names = list(first.parameters) + [name for name in second.parameters if name not in first.parameters]
    for name in names:
        texts = (first.parameters.get(name), second.parameters.get(name))
        if texts[0] is not None and texts[1] is not None and _normal(texts[0]) == _normal(texts[1]):
            continue
        values = {device: tuple(card_value(card, name, mode, size, defaults)
                                for card, mode in zip((first, second), modes))
                  for device, size in sizes.items()}
        found.append(Difference(name, dict(zip(("first", "second"), texts)), values))
    return found


def _normal(text):
    return re.sub(r"\s+", "", text.strip("'")).lower()


def hand_gate_resistance(card, mode, size, defaults):
    """Gate resistance of one device as the PSP card writes it, ohm, for NGCON gate contacts."""
    value = {name: card_value(card, name, mode, size, defaults)
             for name in ("rgo", "rshg", "rint", "rvpoly", "dlsil", "lvaro", "wvaro", "xgw")}
    if value["lvaro"] or value["wvaro"]:
        raise AnalysisError(f"card {card.name}: the hand gate resistance takes lvaro = wvaro = 0")
    finger = size["w"] / size["ng"]
    sheet = value["rshg"] * (finger / (3 * NGCON) + value["xgw"]) / (NGCON * (size["l"] + value["dlsil"]))
    contact = (value["rint"] + value["rvpoly"]) / (finger * size["l"])
    return value["rgo"] + (sheet + contact) / size["ng"]


# ----------------------------------------------------------------------
# Patched copy of the kit's models
# ----------------------------------------------------------------------

def write_card(card, parameters):
    lines = [f".model {card.name} {card.kind}"]
    lines += [f"+ {name:<13} = {value}" for name, value in parameters.items()]
    return lines


INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.I | re.M)


def patched_models(folder, card, parameters):
    """A copy of the kit's ngspice models in folder, with card written from parameters."""
    folder = Path(folder)
    if folder.exists():
        raise AnalysisError(f"patched model folder {folder} exists already")
    shutil.copytree(kit.kit_folder() / MODELS, folder)

    # The kit's .spiceinit puts its own models folder on the sourcepath, and ngspice takes that ahead
    # of the including file's folder, so every include of the copy is made absolute.
    for library in folder.glob("*.lib"):
        text = library.read_text(errors="replace")
        absolute = INCLUDE.sub(lambda match: match.group(1) + str((folder / match.group(2)).resolve())
                               if (folder / match.group(2)).is_file() else match.group(0), text)
        if absolute != text:
            library.write_text(absolute)

    path = folder / PARAMETERS.name
    lines = path.read_text(errors="replace").splitlines()
    lines[card.first - 1:card.last] = write_card(card, parameters)
    path.write_text("\n".join(lines) + "\n")
    if read_cards(path, [card.name])[card.name].parameters != parameters:
        raise AnalysisError(f"patched card {card.name} in {path} does not read back")
    return folder


def fixed_mode(text, mode):
    return re.sub(r"\brfmode\b", str(mode), text)


def toward(cards, names, side):
    """RF-card parameters with the named ones taken from one side's card, unwritten where it has none."""
    parameters = dict(cards["rf"].parameters)
    for name in names:
        source = cards[side].parameters.get(name)
        if source is None:
            parameters.pop(name, None)
        else:
            parameters[name] = fixed_mode(source, RFMODE[side])
    return parameters


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    label:      str
    drawn_gate: bool
    rf:         tuple
    parameters: tuple = None


def prepare(path, case, models=None):
    """A written committed-point deck turned into one case: rfmode on M1 and M2, patched models, gate probes."""
    lines = Path(path).read_text().splitlines()

    def only(test, what):
        found = [index for index, line in enumerate(lines) if test(line)]
        if len(found) != 1:
            raise AnalysisError(f"{path}: {len(found)} lines of {what}, not one")
        return found[0]

    for name in PAIR:
        index = only(lambda line: line.split()[:1] == [f"x{name}"], f"x{name}")
        fields = lines[index].split()
        if len(fields) < 6 or fields[5] != devices.DEVICE or any(field.startswith("rfmode=") for field in fields):
            raise AnalysisError(f"{path}: x{name} is not a plain {devices.DEVICE} line: {lines[index]!r}")
        if name in case.rf:
            lines[index] += " rfmode=1"

    for name, (resistor, first, second) in DRAWN_GATE.items():
        held = [line for line in lines if line.split()[:1] == [resistor]]
        if case.drawn_gate and (len(held) != 1 or held[0].split()[1:3] != [first, second]):
            raise AnalysisError(f"{path}: the drawn gate resistance of {name} is not {resistor} {first} {second}")
        if not case.drawn_gate and held:
            raise AnalysisError(f"{path}: {resistor} is written, though the case has no drawn gate resistance")

    if models is not None:
        index = only(lambda line: line.lower().startswith(f".lib {CORNER_LIB.lower()} "), f".lib {CORNER_LIB}")
        lines[index] = f".lib {Path(models).resolve() / CORNER_LIB} {lines[index].split()[2]}"

    index = only(lambda line: line.strip() == "op", "op")
    lines.insert(index + 1, "print " + " ".join(GATE.values()))
    lines[0] += f", model case {case.label}"
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_run(text):
    figures = lna_deck.read_figures(text)
    figures.update(devices.parse_printed(text, tuple(GATE.values())))
    return {**{name: figures[name] for name in FIGURES},
            "idd": -figures["i(vsupply)"] * 1e3,
            **{f"rg_{name}": figures[GATE[name]] for name in PAIR}}


def drawn_values(path):
    values = lna_deck.deck_values(Path(path))
    return {name: values[resistor] for name, (resistor, _, _) in DRAWN_GATE.items() if resistor in values}


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

class Study:
    """Every case at every corner and band, each deck in a run folder of its own."""

    def __init__(self, folder, corners=lna_deck.CORNERS, cards=None, defaults=None):
        self.folder = Path(folder)
        self.corners = tuple(corners)
        self.cards = cards or kit_cards()
        self.defaults = defaults or model_defaults()[0]
        self.fixture = devices.load_fixture()
        self.design = point.read_design()
        self.sizes = device_sizes(self.design)
        self.library = self.folder / "inductors.lib"
        model_library.write_library(self.library)
        self.models = {}
        self.patched = {}
        self.results = {}
        self.drawn = {}
        self.runs = 0

    def model(self, corner, drawn_gate):
        key = (corner, drawn_gate)
        if key not in self.models:
            self.models[key] = point.Model(self.design, self.fixture, corner, drawn_gate=drawn_gate)
        return self.models[key]

    def models_for(self, case):
        if case.parameters is None:
            return None
        if case.parameters not in self.patched:
            index = len(self.patched) + 1
            self.patched[case.parameters] = patched_models(self.folder / f"models_{index:02d}", self.cards["rf"],
                                                           dict(case.parameters))
        return self.patched[case.parameters]

    def _write(self, case, corner, band):
        folder = self.folder / f"{case.label}_{corner}_{band}"
        folder.mkdir()
        model = self.model(corner, case.drawn_gate)
        deck = lna_deck.write_deck(model, self.fixture["resistors"], band, folder, self.library)
        if case.drawn_gate:
            self.drawn[corner] = drawn_values(deck)
        return prepare(deck, case, self.models_for(case)), folder

    def run(self, cases):
        """Figures of every case at every corner and band, at most MAX_RUNS ngspice runs at once."""
        jobs = []
        for case in cases:
            for corner in self.corners:
                for band in point.BANDS:
                    if (case.label, corner, band) not in self.results:
                        jobs.append(((case.label, corner, band), *self._write(case, corner, band)))

        def one(job):
            key, deck, folder = job
            return key, read_run(devices.run_deck(deck, folder))

        with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
            for key, figures in pool.map(one, jobs):
                self.results[key] = figures
        self.runs += len(jobs)
        return self.results

    def expected_gate(self, case):
        """Hand gate resistance of M1 and M2 for a case, from the card each runs."""
        rf = self.cards["rf"]
        if case.parameters is not None:
            rf = Card(rf.name, rf.kind, dict(case.parameters), rf.first, rf.last)
        return {name: hand_gate_resistance(rf, 1, self.sizes[name], self.defaults) if name in case.rf
                else hand_gate_resistance(self.cards["default"], 0, self.sizes[name], self.defaults)
                for name in PAIR}

    def check_gate(self, case):
        """The gate resistance each run printed against the card it was meant to run."""
        expected = self.expected_gate(case)
        for corner in self.corners:
            for band in point.BANDS:
                figures = self.results[(case.label, corner, band)]
                for name in PAIR:
                    printed = figures[f"rg_{name}"]
                    if abs(printed - expected[name]) > SAME_GATE * max(expected[name], 1.0):
                        raise AnalysisError(f"{case.label} at {corner} {band}: {name} runs a gate resistance of "
                                            f"{printed:.4g} ohm, its card gives {expected[name]:.4g}")

    def check_same(self, label, reference):
        """A case that must reproduce another at every corner and band."""
        for corner in self.corners:
            for band in point.BANDS:
                first, second = self.results[(label, corner, band)], self.results[(reference, corner, band)]
                for name in FIGURES:
                    if abs(first[name] - second[name]) > SAME_DB:
                        raise AnalysisError(f"{label} does not reproduce {reference} at {corner} {band}: "
                                            f"{name} {first[name]:.3f} against {second[name]:.3f}")
                if abs(first["idd"] - second["idd"]) > SAME_CURRENT * second["idd"]:
                    raise AnalysisError(f"{label} does not reproduce the current of {reference} at {corner}")

    def change(self, label, reference, corner):
        return {(band, name): self.results[(label, corner, band)][name] - self.results[(reference, corner, band)][name]
                for band in point.BANDS for name in FIGURES}


def without_gate_terms(cards):
    return dict(cards["rf"].parameters, **{name: "0" for name in GATE_TERMS})


def variant_cases(cards):
    zero = without_gate_terms(cards)
    return {
        "a": Case("a", False, ()),
        "b": Case("b", True, ()),
        "c": Case("c", False, PAIR),
        "d": Case("d", False, PAIR, tuple(zero.items())),
    }


def moves(found):
    """Groups of the differing parameters, and each parameter alone where its group holds more."""
    names = {difference.name for difference in found}
    grouped = {name for group in GROUPS.values() for name in group}
    if names != grouped:
        raise AnalysisError(f"the cards differ in {', '.join(sorted(names - grouped)) or 'nothing new'} outside "
                            f"the groups, and the groups name {', '.join(sorted(grouped - names)) or 'nothing more'} "
                            "in which they do not differ")
    changed = {difference.name for difference in found
               if any(first != second for first, second in difference.values.values())}
    entries = []
    for group, members in GROUPS.items():
        entries.append((group, members))
        if len(members) > 1:
            entries += [(name, (name,)) for name in members if name in changed]
    return entries


def one_at_a_time_cases(cards, found):
    """The RF card at the default card's values with one move to the RF values, and the way back from (d)."""
    every = [difference.name for difference in found]
    start = toward(cards, every, "default")
    forward = {"a'": Case("a'", False, PAIR, tuple(start.items()))}
    backward = {}
    for index, (label, names) in enumerate(moves(found), 1):
        moved = toward(cards, [name for name in every if name not in names], "default")
        forward[label] = Case(f"up{index:02d}", False, PAIR, tuple(moved.items()))
        if set(names) & set(GATE_TERMS):
            continue
        back = dict(toward(cards, names, "default"), **{name: "0" for name in GATE_TERMS})
        backward[label] = Case(f"down{index:02d}", False, PAIR, tuple(back.items()))
    return forward, backward


# ----------------------------------------------------------------------
# Gate of M1 alone
# ----------------------------------------------------------------------

GATE_FREQUENCY = 100e6
GATE_BIAS      = {"vgs": 0.55, "vds": 0.6}
GATE_REAL      = "zgate_real"


def write_gate_deck(folder, size, models=None, corner="mos_tt", temperature=27.0):
    """M1 alone in the RF mode, fed by a 1 A AC current at its gate, so v(g) is the gate impedance."""
    folder = Path(folder)
    library = f"{Path(models).resolve() / CORNER_LIB}" if models is not None else CORNER_LIB
    lines = [
        "* gate_m1.cir  Gate impedance of M1 in the RF mode",
        f".lib {library} {corner}",
        f".temp {temperature:g}",
        "",
        f"vd d 0 dc {GATE_BIAS['vds']:g}",
        f"vg bias 0 dc {GATE_BIAS['vgs']:g}",
        "rbias bias g 1e12",
        "ig 0 g dc 0 ac 1",
        f"xm1 d g 0 0 {devices.DEVICE} w={size['w'] * 1e6:.6g}u l={size['l'] * 1e6:.6g}u ng={size['ng']} rfmode=1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"print {GATE['m1']}",
        f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
        f"let {GATE_REAL} = real(v(g))",
        f"print {GATE_REAL}",
        ".endc",
        ".end",
    ]
    path = folder / "gate_m1.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def gate_impedance(folder, size, parameters=None, cards=None):
    """Real part of M1's gate impedance and the card's gate resistance as ngspice ran them, ohm."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = None
    if parameters is not None:
        card = (cards or kit_cards())["rf"]
        models = patched_models(folder / "models", card, dict(parameters))
    deck = write_gate_deck(folder, size, models)
    printed = devices.parse_printed(devices.run_deck(deck, folder), (GATE["m1"], GATE_REAL))
    return {"real": printed[GATE_REAL], "rg": printed[GATE["m1"]]}


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def _number(value):
    if value == 0:
        return "0"
    return f"{value:.5g}"


def difference_table(cards, found, nqs_only, study_sizes):
    first, second = cards["default"], cards["rf"]
    sizes = ", ".join(f"{name.upper()} at ng = {size['ng']}, w = {size['w'] * 1e6:g} um, l = {size['l'] * 1e6:g} um"
                      for name, size in study_sizes.items())
    lines = [f"model type: {first.name} {first.kind} (rfmode = 0), {second.name} {second.kind} (rfmode = 1)",
             f"values at {sizes}, pre_layout = {PRE_LAYOUT}; a parameter not written takes the PSP default",
             f"{'parameter':<10} {'default card as written':<44} {'RF card as written':<44} "
             f"{'default M1':>11} {'RF M1':>11} {'default M2':>11} {'RF M2':>11}"]
    for difference in found:
        texts = []
        for side, card in (("first", first), ("second", second)):
            text = difference.written[side]
            if text is None:
                text = "not in psp103va" if difference.name in nqs_only and card.kind == "psp103va" else "not written"
            texts.append(text if len(text) <= 44 else text[:41] + "...")
        values = [_number(value) for name in PAIR for value in difference.values[name]]
        lines.append(f"{difference.name:<10} {texts[0]:<44} {texts[1]:<44} "
                     + " ".join(f"{value:>11}" for value in values))
    return "\n".join(lines)


def variant_table(study, variants):
    header = (f"{'corner':<11} {'variant':<38} "
              + " ".join(f"{lna_deck.LABELS[name] + ' ' + BAND_LABEL[band]:>8}"
                         for band in point.BANDS for name in FIGURES)
              + f" {'Idd mA':>7} {'card M1':>8} {'card M2':>8} {'drawn M1':>8} {'drawn M2':>8}")
    lines = [header]
    for corner in study.corners:
        for key, case in variants.items():
            figures = {band: study.results[(case.label, corner, band)] for band in point.BANDS}
            drawn = [f"{study.drawn[corner][name]:>8.2f}" if case.drawn_gate else f"{'-':>8}" for name in PAIR]
            lines.append(f"{corner:<11} {'(' + key + ') ' + VARIANTS[key]:<38} "
                         + " ".join(f"{figures[band][name]:>8.2f}" for band in point.BANDS for name in FIGURES)
                         + f" {figures['2g4']['idd']:>7.3f} "
                         + " ".join(f"{figures['2g4'][f'rg_{name}']:>8.3f}" for name in PAIR) + " " + " ".join(drawn))
    return "\n".join(lines)


def change_table(study, rows, corner):
    header = (f"{'change against the start (dB)':<38} "
              + " ".join(f"{lna_deck.LABELS[name] + ' ' + BAND_LABEL[band]:>8}"
                         for band in point.BANDS for name in FIGURES))
    lines = [header]
    for label, (case, reference) in rows.items():
        change = study.change(case, reference, corner)
        lines.append(f"{label:<38} " + " ".join(f"{change[(band, name)]:>+8.2f}"
                                               for band in point.BANDS for name in FIGURES))
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def run_folder(argument):
    if argument is None:
        return None
    folder = Path(argument).resolve()
    if folder == designs.ROOT or designs.ROOT in folder.parents:
        raise AnalysisError(f"run folder {folder} is inside the repository; the patched model copies stay outside it")
    if folder.exists() and any(folder.iterdir()):
        raise AnalysisError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def study(folder, corners=lna_deck.CORNERS, out=print):
    started = time.monotonic()
    out(f"{COMMAND}: the kit's nmos in its two modes on the committed-point deck")
    cards = kit_cards()
    defaults, nqs_only = model_defaults()
    sizes = device_sizes(point.read_design())
    found = differences(cards["default"], cards["rf"], sizes, defaults=defaults)
    out(difference_table(cards, found, nqs_only, sizes))

    work = Study(folder, corners, cards, defaults)
    variants = variant_cases(cards)
    alone = {name: Case(f"{name}_rf", False, (name,)) for name in PAIR}
    forward, backward = one_at_a_time_cases(cards, found)
    cases = [*variants.values(), *alone.values(), *forward.values(), *backward.values()]
    work.run(cases)
    for case in cases:
        work.check_gate(case)
    work.check_same("a'", "a")

    out()
    out("S11, S21 and NF in dB at 2.4 and 5.2 GHz, supply current at the op point, gate resistance of M1 and M2 "
        "in ohm (the card's own at the op point and the drawn one in series); M3 in the default mode in every variant")
    out(variant_table(work, variants))

    for corner in work.corners:
        out()
        out(f"one at a time at {corner}: from (a), the RF card at the default card's values, each move to "
            "the RF values; from (d), each move back to the default values")
        rows = {"(c) RF mode against (a)": ("c", "a"), "(d) against (a)": ("d", "a"),
                **{f"RF mode on {name.upper()} alone": (case.label, "a") for name, case in alone.items()},
                "(a') RF card at default values": ("a'", "a")}
        rows.update({f"from (a): {label}": (case.label, "a'") for label, case in forward.items() if label != "a'"})
        rows.update({f"from (d): {label}": (case.label, "d") for label, case in backward.items()})
        out(change_table(work, rows, corner))

    elapsed = time.monotonic() - started
    out()
    out(f"checked: every run's gate resistance follows the card it was meant to run within {SAME_GATE:.1%}, and (a') "
        f"reproduces (a) within {SAME_DB:g} dB and {SAME_CURRENT:.1%} of the current at every corner and band")
    out(f"{work.runs} ngspice runs in {elapsed:.1f} s, at most {MAX_RUNS} at once")
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description="The kit's nmos in its default and its RF mode on the "
                                                 "committed-point deck at every locked corner.")
    parser.add_argument("--folder", help="run folder, outside the repository (a scratch folder by default)")
    parser.add_argument("--corner", action="append", choices=lna_deck.CORNERS, help="one corner (repeatable)")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner) if arguments.corner else lna_deck.CORNERS
    try:
        folder = run_folder(arguments.folder)
        if folder is None:
            with tempfile.TemporaryDirectory(prefix="model_modes_") as scratch:
                study(Path(scratch), corners)
        else:
            study(folder, corners)
    except AnalysisError as error:
        print(f"model_modes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
