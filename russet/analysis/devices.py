# ======================================================================
# devices.py  Bias path and device values at each corner
# ======================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from russet import design as designs
from russet import kit
from russet.analysis import AnalysisError
from russet.analysis.amplifier import BOLTZMANN, DEVICES
from russet.analysis.network import real
from russet.kit import cap_factor, kit_folder, rppd_model, rppd_resistance, rppd_size
from russet.layout import inductor as layout_inductor
from russet.layout import winding as geometry
from russet.layout.canvas import LayoutError
from russet.models import ModelError
from russet.models import spiral as model_library
from russet.tech import KitError

ROOT         = designs.ROOT
DESIGN_FILE  = designs.DESIGN_FILE
LIMITS_FILE  = ROOT / "signoff/lna.limits.toml"
FIXTURE      = ROOT / "tests/fixtures/device_values.json"
GENERATOR    = "python3 -m russet.analysis.devices --write tests/fixtures/device_values.json"
REPORTER     = "python3 -m russet.analysis.devices --report"
MIRROR_BENCH = "python3 -m russet.analysis.devices --mirror build/mirror"

KIT          = kit.KIT
SPICEINIT    = "libs.tech/ngspice/.spiceinit"
DEVICE       = "sg13_lv_nmos"
TIMEOUT      = 120

MISMATCH     = 0.06
FILTER_LIMIT = 5e6
RB_RANGE     = (5e3, 20e3)

# rppd widths (um). RREF is drawn wider because it carries the reference current.
RPPD_WIDTH = {"rref": 2.0, "rm": 1.0, "rb": 1.0}

# design keys of the bias path
DESIGN_KEYS = {
    "devices": ("length_um", "m1_fingers", "m1_finger_width_um", "m2_fingers", "m2_finger_width_um", "m3_fingers"),
    "bias":    ("rref", "rm", "cb", "rb"),
    "supply":  ("rsup",),
}

TRANSISTORS = {"m1": "xm1", "m2": "xm2", "m3": "xm3"}
NODES       = ("vddi", "vb", "g3", "x", "s1", "d", "top")

# M1's current flows through LS and LA, each as its model cell between these nodes (LA LB)
BIAS_WINDINGS = {"ls": ("s1", "0"), "la": ("d", "top")}
MEASURED      = ("w", "s", "d", "nr_r")

# bond wire and shared rail of every bench, at DC
HARNESS_RESISTANCE = 0.5


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:        str
    mos:         str
    res:         str
    cap:         str
    temperature: float
    vdd:         float

    def record(self):
        return {"mos": self.mos, "res": self.res, "cap": self.cap,
                "temperature": self.temperature, "vdd": self.vdd}


def read_toml(path, what):
    try:
        return designs.read_toml(path, what)
    except designs.DesignError as error:
        raise AnalysisError(str(error)) from None


def corners(limits=LIMITS_FILE):
    """Locked corners of the limits file, in their order, by name."""
    table = {}
    for entry in read_toml(limits, "limits file").get("corner", []):
        try:
            name = entry["name"]
            table[name] = Corner(name, "mos_" + entry["process"], "res_" + entry.get("res", "typ"),
                                 "cap_" + entry.get("cap", "typ"), float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise AnalysisError(f"limits file {limits}: corner {entry!r} is incomplete ({error})") from None
    if not table:
        raise AnalysisError(f"limits file {limits} holds no corner")
    return table


def locked_corner(name, limits=LIMITS_FILE):
    table = corners(limits)
    if name not in table:
        raise AnalysisError(f"corner {name!r} is not locked; locked: {', '.join(table)}")
    return table[name]


# ----------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------

def check_design(values):
    """Bias-path values checked for range, with the mirror ratio N added."""
    if not isinstance(values, dict):
        raise AnalysisError("design values must be a mapping")
    checked = {}
    for keys in DESIGN_KEYS.values():
        for key in keys:
            if key not in values:
                raise AnalysisError(f"design: {key} is missing")
            if key.endswith("_fingers"):
                count = values[key]
                if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                    raise AnalysisError(f"design: {key}={count!r} must be a whole number of at least 1")
                checked[key] = count
            elif key == "rsup":
                checked[key] = real(f"design {key}", values[key], at_least=0.0)
            else:
                checked[key] = real(f"design {key}", values[key], above=0.0)
    checked["bias_windings"] = check_windings(values.get("bias_windings"))
    ratio = checked["m1_fingers"] / checked["m3_fingers"]
    if ratio < 1:
        raise AnalysisError(f"design: mirror ratio N = m1_fingers / m3_fingers = {ratio:g} must be at least 1")
    checked["ratio"] = ratio
    return checked


def check_windings(windings):
    """LS and LA as the PDK's deck measures them (w, s, d in um and nr_r), by name."""
    if not isinstance(windings, dict):
        raise AnalysisError(f"design: windings must map {' and '.join(BIAS_WINDINGS)} to their measured sizes")
    checked = {}
    for name in BIAS_WINDINGS:
        entry = windings.get(name)
        if not isinstance(entry, dict) or set(entry) != set(MEASURED):
            raise AnalysisError(f"design: winding {name} must give exactly {', '.join(MEASURED)}, not {entry!r}")
        turns = entry["nr_r"]
        if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
            raise AnalysisError(f"design: winding {name} nr_r={turns!r} must be a whole number of at least 1")
        checked[name] = {key: real(f"design winding {name} {key}", entry[key], above=0.0)
                         for key in MEASURED[:3]}
        checked[name]["nr_r"] = turns
    return checked


def bias_windings(table, technology=None):
    """Measured sizes of LS and LA from the design file's winding table (drawn inner diameters)."""
    found = {}
    for name in BIAS_WINDINGS:
        entry = table.get(name, {})
        if "inner_um" not in entry:
            raise AnalysisError(f"design: winding {name} has no drawn inner diameter (inner_um)")
        try:
            item = geometry.spiral(entry["layer"], entry["width_um"], entry["spacing_um"], entry["inner_um"],
                                   entry["turns"], technology=technology)
        except (KeyError, LayoutError) as error:
            raise AnalysisError(f"design: winding {name}: {error}") from None
        measured = layout_inductor.measured(item)
        found[name] = {key: round(float(measured[key]), 6) for key in MEASURED[:3]}
        found[name]["nr_r"] = int(measured["nr_r"])
    return found


def read_design(path=DESIGN_FILE):
    try:
        values = designs.tables(path, DESIGN_KEYS)
        values["bias_windings"] = bias_windings(designs.lna(path)["windings"])
    except designs.DesignError as error:
        raise AnalysisError(str(error)) from None
    return check_design(values)


# ----------------------------------------------------------------------
# Resistor sizes
# ----------------------------------------------------------------------

def resistor_sizes(design):
    model = rppd_model("res_typ")
    return {name: {"w_um": width, "l_um": rppd_size(design[name], width, model)}
            for name, width in RPPD_WIDTH.items()}


# ----------------------------------------------------------------------
# Bias deck
# ----------------------------------------------------------------------

def write_deck(design, corner, folder, sizes=None, library=None):
    """Write the DC bias deck of one corner into folder and return its path.

    LS and LA are the model library's inductor2 cells, so their resistance at the corner's
    temperature sits in M1's path; the library is written beside the deck when none is given.
    """
    design = check_design(design)
    if not isinstance(corner, Corner):
        raise AnalysisError(f"corner {corner!r} is not a Corner")
    sizes = sizes or resistor_sizes(design)
    length = design["length_um"]
    width = {name: design[f"{name}_fingers"] * design[f"{name}_finger_width_um"] for name in ("m1", "m2")}
    width["m3"] = design["m3_fingers"] * design["m1_finger_width_um"]

    def transistor(name, drain, gate, source="0"):
        return (f"{TRANSISTORS[name]} {drain} {gate} {source} 0 {DEVICE} w={width[name]:.6g}u l={length:.6g}u "
                f"ng={design[name + '_fingers']}")

    def rppd(instance, name, first, second):
        return f"{instance} {first} {second} 0 rppd w={sizes[name]['w_um']:.6g}u l={sizes[name]['l_um']:.6g}u"

    def winding(name):
        measured = design["bias_windings"][name]
        sizes = " ".join(f"{key}={measured[key]:.6g}u" for key in MEASURED[:3]) + f" nr_r={measured['nr_r']}"
        return f"x{name} {' '.join(BIAS_WINDINGS[name])} 0 inductor2 {sizes}"

    folder = Path(folder)
    library = library or write_library(folder)

    instances = [f"@n.{instance}.n{DEVICE}" for instance in TRANSISTORS.values()]
    keys = ("ids", "vgs", "vds", "vdss", "vth", "gm", "gmb", "gds", "sid", "cgs", "cgsol", "cgd", "cgdol",
            "cgb", "csb", "cjs", "cdb", "cjd")
    prints = [f"print {instance}[{key}]" for instance in instances for key in keys]

    lines = [
        f"* bias_{corner.name}.cir  DC bias path of the LNA at {corner.name}",
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerRES.lib {corner.res}",
        f".include {library}",
        f".temp {corner.temperature:g}",
        "",
        "* supply through the harness, and reference",
        f"vdd supply 0 {corner.vdd:g}",
        f"rharness supply vdd {HARNESS_RESISTANCE:g}",
        f"rsup vdd vddi {design['rsup']:.6g}",
        "vref vddi ref 0",
        rppd("xrref", "rref", "ref", "g3"),
        transistor("m3", "g3", "g3"),
        rppd("xrm", "rm", "g3", "vb"),
        f"cb vb 0 {design['cb']:.6g}",
        "",
        "* cascode with LS and LA in its path",
        rppd("xrb", "rb", "vb", "g1"),
        transistor("m1", "x", "g1", "s1"),
        transistor("m2", "d", "vddi", "x"),
        winding("ls"),
        "vla vddi top 0",
        winding("la"),
        "",
        "* rppd probes at 0.1 V for the corner values of RM and RB",
        "vprobe_rm probe_rm 0 0.1",
        rppd("xprobe_rm", "rm", "probe_rm", "0"),
        "vprobe_rb probe_rb 0 0.1",
        rppd("xprobe_rb", "rb", "probe_rb", "0"),
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vdd) i(vref) i(vla) i(vprobe_rm) i(vprobe_rb)",
        "print " + " ".join(f"v({node})" for node in NODES),
        *prints,
        ".endc",
        ".end",
    ]
    path = folder / f"bias_{corner.name}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck, folder):
    """Run one deck in batch mode in folder and return what it printed."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise AnalysisError("ngspice not found")
    folder = Path(folder)
    shutil.copy(kit_folder() / SPICEINIT, folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run([ngspice, "-b", str(Path(deck).resolve())], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AnalysisError(f"ngspice on {deck} ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        raise AnalysisError(f"ngspice on {deck} failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    return result.stdout


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_printed(text, names):
    """Values of the named vectors from ngspice print lines (name = number)."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.strip().partition(" = ")
        if name not in names:
            continue
        if not equals or not NUMBER.match(value.strip()):
            raise AnalysisError(f"unreadable op-point line {line.strip()!r}")
        if name in values:
            raise AnalysisError(f"{name} is printed twice")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise AnalysisError(f"op point lacks {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return values


def printed_names():
    names = ["i(vdd)", "i(vref)", "i(vla)", "i(vprobe_rm)", "i(vprobe_rb)"]
    names += [f"v({node})" for node in NODES]
    keys = ("ids", "vgs", "vds", "vdss", "vth", "gm", "gmb", "gds", "sid", "cgs", "cgsol", "cgd", "cgdol",
            "cgb", "csb", "cjs", "cdb", "cjd")
    names += [f"@n.{instance}.n{DEVICE}[{key}]" for instance in TRANSISTORS.values() for key in keys]
    return names


def operating_point(text, corner):
    """Currents, node voltages, corner resistances and device values of one bias run."""
    printed = parse_printed(text, printed_names())
    kelvin = corner.temperature + 273.15

    def device(name):
        def value(key):
            return printed[f"@n.{TRANSISTORS[name]}.n{DEVICE}[{key}]"]
        if not value("gm") > 0:
            raise AnalysisError(f"{name} at {corner.name}: gm={value('gm'):g} is not positive")
        return {
            "gm":      value("gm"),
            "gmb":     value("gmb"),
            "gds":     value("gds"),
            "cgs":     value("cgs") + value("cgsol"),
            "cgd":     value("cgd") + value("cgdol"),
            "cgb":     value("cgb"),
            "csb":     value("csb") + value("cjs"),
            "cdb":     value("cdb") + value("cjd"),
            "gamma":   value("sid") / (4 * BOLTZMANN * kelvin * value("gm")),
            "current": value("ids"),
            "vgs":     value("vgs"),
            "vds":     value("vds"),
            "vdsat":   value("vdss"),
            "vth":     value("vth"),
        }

    reference = printed["i(vref)"]
    if not reference > 0:
        raise AnalysisError(f"reference current {reference:g} A at {corner.name} is not positive")
    if not printed["i(vla)"] > 0:
        raise AnalysisError(f"M1 current {printed['i(vla)']:g} A at {corner.name} is not positive")
    values = {
        "supply_current":    -printed["i(vdd)"],
        "reference_current": reference,
        "m1_current":        printed["i(vla)"],
        "vddi":              printed["v(vddi)"],
        "vb":                printed["v(vb)"],
        "x":                 printed["v(x)"],
        "rref":              (printed["v(vddi)"] - printed["v(g3)"]) / reference,
        "rm":                -0.1 / printed["i(vprobe_rm)"],
        "rb":                -0.1 / printed["i(vprobe_rb)"],
        "rls":               printed["v(s1)"] / printed["i(vla)"],
        "rla":               (printed["v(top)"] - printed["v(d)"]) / printed["i(vla)"],
    }
    for name in TRANSISTORS:
        values[name] = device(name)
    return values


def write_library(folder):
    # absolute, because ngspice runs in the deck's folder
    path = Path(folder).resolve() / "inductors.lib"
    try:
        model_library.write_library(path)
    except (ModelError, KitError) as error:
        raise AnalysisError(f"model library: {error}") from None
    return path


def run_corner(design, corner, folder, sizes=None, library=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(design, corner, folder, sizes, library)
    return operating_point(run_deck(deck, folder), corner)


# ----------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------

def header(design, table):
    return {
        "generator": GENERATOR,
        "units":     "SI units (A, V, ohm, S, F), resistor sizes in um",
        "design":    {**{key: design[key] for keys in DESIGN_KEYS.values() for key in keys},
                      "bias_windings": design["bias_windings"]},
        "resistors": resistor_sizes(design),
        "corners":   {name: entry.record() for name, entry in table.items()},
    }


def generate(design_path=DESIGN_FILE, limits=LIMITS_FILE):
    return generate_values(read_design(design_path), limits)


def generate_values(design, limits=LIMITS_FILE, generator=GENERATOR):
    """Fixture of device values at every locked corner for the bias-path values in design."""
    design = check_design(design)
    table = corners(limits)
    fixture = header(design, table)
    fixture["generator"] = generator
    values = {}
    with tempfile.TemporaryDirectory(prefix="russet_devices_") as scratch:
        library = write_library(Path(scratch))
        for name, entry in table.items():
            values[name] = run_corner(design, entry, Path(scratch) / name, fixture["resistors"], library)
    fixture["values"] = values
    return fixture


def load_fixture(path=FIXTURE):
    try:
        with open(path) as handle:
            fixture = json.load(handle)
    except FileNotFoundError:
        raise AnalysisError(f"fixture {path} not found") from None
    except json.JSONDecodeError as error:
        raise AnalysisError(f"fixture {path}: {error}") from None
    for key in ("generator", "design", "resistors", "corners", "values"):
        if key not in fixture:
            raise AnalysisError(f"fixture {path} has no {key}")
    return fixture


def stale(fixture, design_path=DESIGN_FILE, limits=LIMITS_FILE):
    """Differences between the fixture's header and the current design and corners."""
    fresh = header(read_design(design_path), corners(limits))
    differences = []
    for section in ("design", "resistors", "corners"):
        old, new = fixture.get(section, {}), fresh[section]
        for key in sorted(set(old) | set(new)):
            if old.get(key) != new.get(key):
                differences.append(f"{section} {key}: fixture {old.get(key)!r}, now {new.get(key)!r}")
    if set(fixture.get("values", {})) != set(fresh["corners"]):
        differences.append("values do not cover exactly the locked corners")
    return differences


def small_signal(fixture, name):
    """Device values of M1 and M2 at one corner, as amplifier.analyse takes them, and their gamma."""
    if name not in fixture["values"]:
        raise AnalysisError(f"fixture has no corner {name!r}")
    entry = fixture["values"][name]
    devices = {device: {key: entry[device][key] for key in DEVICES} for device in ("m1", "m2")}
    gamma = {device: entry[device]["gamma"] for device in ("m1", "m2")}
    return devices, gamma


# ----------------------------------------------------------------------
# Hand model of current and bias filter
# ----------------------------------------------------------------------

def vds_correction(reference, output):
    """Mirror ratio correction for the drain voltage step from M3 to M1.

    Each device is (gds, current, vds). The step is near 0.25 V at the slow cold corner, where a
    straight line from M3's gds / I alone reads the current 1 % high, so ln(I) is integrated with
    the mean of both ends' gds / I: exp(mean (gds / I) (VDS1 - VDS3)).
    """
    slopes, drains = [], []
    for label, (gds, current, vds) in (("reference", reference), ("output", output)):
        gds = real(f"{label} gds", gds, at_least=0.0)
        current = real(f"{label} current", current, above=0.0)
        slopes.append(gds / current)
        drains.append(real(f"{label} vds", vds))
    return math.exp((slopes[0] + slopes[1]) / 2 * (drains[1] - drains[0]))


def supply_current(vdd, vgs3, rref, rsup, ratio, correction=1.0, mismatch=MISMATCH, degeneration=0.0):
    """Reference, mirrored and supply current (A) of the resistor-fed mirror.

    M1 carries N c I_ref / (1 + degeneration), where degeneration is (gm1 + gmb1) times the DC
    resistance of LS, which lifts M1's source. VDDI sags by RSUP (with the harness) times the
    whole current, so I_ref = (VDD - VGS3) / (RREF + RSUP (1 + N')) with N' the mirrored ratio.
    The mismatch allowance raises the mirrored branch only.
    """
    vdd = real("vdd", vdd, above=0.0)
    vgs3 = real("vgs3", vgs3, above=0.0, below=vdd)
    rref = real("rref", rref, above=0.0)
    rsup = real("rsup", rsup, at_least=0.0)
    ratio = real("mirror ratio", ratio, at_least=1.0)
    correction = real("correction", correction, above=0.0)
    mismatch = real("mismatch", mismatch, at_least=0.0, below=1.0)
    degeneration = real("degeneration", degeneration, at_least=0.0)
    mirrored_ratio = ratio * correction / (1 + degeneration)
    reference = (vdd - vgs3) / (rref + rsup * (1 + mirrored_ratio))
    mirrored = mirrored_ratio * reference
    return {
        "reference_current": reference,
        "m1_current":        mirrored,
        "supply_current":    reference + mirrored,
        "worst_current":     reference + (1 + mismatch) * mirrored,
        "vddi":              vdd - rsup * (reference + mirrored),
    }


def filter_corner(rm, cb, gm3, rref, gds3=0.0):
    """Corner (Hz) of the bias filter, CB against RM in series with the diode node (1/gm3 || RREF)."""
    rm = real("rm", rm, above=0.0)
    cb = real("cb", cb, above=0.0)
    gm3 = real("gm3", gm3, above=0.0)
    rref = real("rref", rref, above=0.0)
    gds3 = real("gds3", gds3, at_least=0.0)
    resistance = rm + 1 / (gm3 + gds3 + 1 / rref)
    return 1 / (2 * math.pi * resistance * cb)


def hand_corner(fixture, name, limits=LIMITS_FILE):
    """Hand current and bias filter corner at one locked corner from the fixture's M3 op point."""
    corner = locked_corner(name, limits)
    if name not in fixture["values"]:
        raise AnalysisError(f"fixture has no corner {name!r}")
    design = check_design(fixture["design"])
    sizes = fixture["resistors"]
    spice = fixture["values"][name]
    model = rppd_model(corner.res)
    rref = rppd_resistance(sizes["rref"]["w_um"], sizes["rref"]["l_um"], corner, model)
    rm = rppd_resistance(sizes["rm"]["w_um"], sizes["rm"]["l_um"], corner, model)
    cb = design["cb"] * cap_factor(corner.cap)
    m1, m3 = spice["m1"], spice["m3"]
    correction = vds_correction((m3["gds"], m3["current"], m3["vds"]), (m1["gds"], m1["current"], m1["vds"]))
    degeneration = (m1["gm"] + m1["gmb"]) * spice["rls"]
    result = supply_current(corner.vdd, m3["vgs"], rref, design["rsup"] + HARNESS_RESISTANCE, design["ratio"],
                            correction, degeneration=degeneration)
    result.update(rref=rref, rm=rm, cb=cb, correction=correction, degeneration=degeneration,
                  filter_corner=filter_corner(rm, cb, m3["gm"], rref, m3["gds"]))
    return result


def hand_model(fixture, limits=LIMITS_FILE):
    """Hand figures at every locked corner; a corner missing from the fixture fails."""
    return {name: hand_corner(fixture, name, limits) for name in corners(limits)}


def worst_corner(values, highest=True):
    """(corner, value) of the highest value, or of the lowest with highest=False; ties keep the first."""
    if not isinstance(values, dict) or not values:
        raise AnalysisError("values must be a non-empty mapping of corners to numbers")
    checked = {name: real(f"value at {name}", value) for name, value in values.items()}
    pick = max if highest else min
    name = pick(checked, key=lambda key: checked[key])
    return name, checked[name]


def bias_notes(fixture, hand):
    """Plain-language notes where the bias filter leaves its range."""
    notes = []
    for name, entry in hand.items():
        if entry["filter_corner"] >= FILTER_LIMIT:
            notes.append(f"bias filter corner at {name} is {entry['filter_corner'] / 1e6:.2f} MHz, "
                         f"not below {FILTER_LIMIT / 1e6:g} MHz")
    rb = fixture["design"]["rb"]
    if not RB_RANGE[0] <= rb <= RB_RANGE[1]:
        notes.append(f"RB = {rb / 1e3:g} kOhm is outside {RB_RANGE[0] / 1e3:g} to {RB_RANGE[1] / 1e3:g} kOhm")
    return notes


# ----------------------------------------------------------------------
# Mirror bench
# ----------------------------------------------------------------------

def mirror_bench(design, folder, limits=LIMITS_FILE):
    """Run the bias deck at every locked corner, each in a folder of its own under folder."""
    table = corners(limits)
    sizes = resistor_sizes(check_design(design))
    folder = Path(folder).resolve()
    return {name: run_corner(design, entry, folder / name, sizes) for name, entry in table.items()}


def mirror_table(fixture, runs, limits=LIMITS_FILE):
    """Mirror output current and ratio per corner, ngspice against the hand model."""
    rows = {}
    for name, spice in runs.items():
        hand = hand_corner(fixture, name, limits)
        rows[name] = {
            "reference":       spice["reference_current"],
            "output":          spice["m1_current"],
            "ratio":           spice["m1_current"] / spice["reference_current"],
            "hand_output":     hand["m1_current"],
            "hand_ratio":      hand["m1_current"] / hand["reference_current"],
            "filter_corner":   hand["filter_corner"],
        }
    return rows


def mirror_report(rows):
    lines = [f"# {MIRROR_BENCH}", "",
             f"{'corner':<12} {'Iref':>7} {'Iout':>7} {'ratio':>7} {'Iout hand':>9} {'ratio hand':>10} "
             f"{'filter':>7}",
             f"{'':<12} {'mA':>7} {'mA':>7} {'':>7} {'mA':>9} {'':>10} {'MHz':>7}"]
    for name, row in rows.items():
        lines.append(f"{name:<12} {row['reference'] * 1e3:>7.3f} {row['output'] * 1e3:>7.3f} {row['ratio']:>7.2f} "
                     f"{row['hand_output'] * 1e3:>9.3f} {row['hand_ratio']:>10.2f} "
                     f"{row['filter_corner'] / 1e6:>7.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(fixture, limits=LIMITS_FILE):
    hand = hand_model(fixture, limits)
    lines = [f"# {REPORTER}", f"# device values from {fixture['generator']}", ""]
    lines.append(f"{'corner':<12} {'Iref hand':>10} {'Iref spice':>10} {'IM1 hand':>9} {'IM1 spice':>9} "
                 f"{'Idd hand':>9} {'Idd worst':>9} {'Idd spice':>9} {'filter':>7}")
    lines.append(f"{'':<12} {'mA':>10} {'mA':>10} {'mA':>9} {'mA':>9} {'mA':>9} {'mA':>9} {'mA':>9} {'MHz':>7}")
    for name, entry in hand.items():
        spice = fixture["values"][name]
        lines.append(f"{name:<12} {entry['reference_current'] * 1e3:>10.3f} {spice['reference_current'] * 1e3:>10.3f} "
                     f"{entry['m1_current'] * 1e3:>9.3f} {spice['m1_current'] * 1e3:>9.3f} "
                     f"{entry['supply_current'] * 1e3:>9.3f} {entry['worst_current'] * 1e3:>9.3f} "
                     f"{spice['supply_current'] * 1e3:>9.3f} {entry['filter_corner'] / 1e6:>7.2f}")
    lines.append("")
    lines.append(f"{'corner':<12} {'VDDI':>6} {'VB':>6} {'X':>6} {'RREF':>7} {'RM':>7} {'CB':>6} {'gm3':>6}")
    lines.append(f"{'':<12} {'V':>6} {'V':>6} {'V':>6} {'kOhm':>7} {'kOhm':>7} {'pF':>6} {'mS':>6}")
    for name, entry in hand.items():
        spice = fixture["values"][name]
        lines.append(f"{name:<12} {spice['vddi']:>6.3f} {spice['vb']:>6.3f} {spice['x']:>6.3f} "
                     f"{spice['rref'] / 1e3:>7.3f} {spice['rm'] / 1e3:>7.2f} {entry['cb'] * 1e12:>6.2f} "
                     f"{spice['m3']['gm'] * 1e3:>6.2f}")
    for device in ("m1", "m2"):
        lines.append("")
        lines.append(f"{device.upper() + ' corner':<12} {'gm':>6} {'Cgs':>6} {'Cgd':>6} {'gds':>6} {'gamma':>6} "
                     f"{'VGS':>6} {'VDS':>6} {'VDSAT':>6}")
        lines.append(f"{'':<12} {'mS':>6} {'fF':>6} {'fF':>6} {'mS':>6} {'':>6} {'V':>6} {'V':>6} {'V':>6}")
        for name in hand:
            value = fixture["values"][name][device]
            lines.append(f"{name:<12} {value['gm'] * 1e3:>6.1f} {value['cgs'] * 1e15:>6.1f} "
                         f"{value['cgd'] * 1e15:>6.1f} {value['gds'] * 1e3:>6.2f} {value['gamma']:>6.3f} "
                         f"{value['vgs']:>6.3f} {value['vds']:>6.3f} {value['vdsat']:>6.3f}")
    name, current = worst_corner({key: entry["worst_current"] for key, entry in hand.items()})
    lines.append("")
    lines.append(f"greatest worst-case current {current * 1e3:.3f} mA at {name}")
    name, frequency = worst_corner({key: entry["filter_corner"] for key, entry in hand.items()})
    lines.append(f"highest bias filter corner {frequency / 1e6:.2f} MHz at {name}")
    lines.extend(bias_notes(fixture, hand))
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Device values of the LNA bias path at every locked corner.")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", metavar="FIXTURE", help="run every corner and write the fixture")
    action.add_argument("--check", metavar="FIXTURE", nargs="?", const=str(FIXTURE),
                        help="exit non-zero if the fixture is stale against the design file")
    action.add_argument("--report", metavar="FIXTURE", nargs="?", const=str(FIXTURE),
                        help="print hand and ngspice figures per corner")
    action.add_argument("--mirror", metavar="FOLDER",
                        help="run the bias deck at every corner in FOLDER and print the mirror ratio")
    parser.add_argument("--design", default=str(DESIGN_FILE))
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    arguments = parser.parse_args(argv)
    try:
        if arguments.write:
            fixture = generate(arguments.design, arguments.limits)
            Path(arguments.write).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.write).write_text(json.dumps(fixture, indent=1) + "\n")
            return 0
        if arguments.check:
            differences = stale(load_fixture(arguments.check), arguments.design, arguments.limits)
            for difference in differences:
                print(f"devices: stale: {difference}", file=sys.stderr)
            if differences:
                print(f"devices: regenerate with {GENERATOR}", file=sys.stderr)
            return 1 if differences else 0
        if arguments.mirror:
            runs = mirror_bench(read_design(arguments.design), arguments.mirror, arguments.limits)
            print(mirror_report(mirror_table(load_fixture(), runs, arguments.limits)))
            return 0
        print(report(load_fixture(arguments.report), arguments.limits))
        return 0
    except (AnalysisError, KitError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
