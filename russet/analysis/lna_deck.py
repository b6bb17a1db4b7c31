# ======================================================================
# lna_deck.py  Committed-point LNA deck for ngspice
# ======================================================================

import argparse
import sys
import tempfile
from pathlib import Path

from russet.analysis import amplifier, devices
from russet.analysis import design_point as point
from russet.layout import inductor as layout_spiral
from russet.models import spiral as model_library

COMMAND = "python3 -m russet.analysis.lna_deck"

CORNERS = ("tt", "ss_wcs_m40", "ss_wcs_125", "ff_bcs_m40", "ff_bcs_125")
FIGURES = ("s11_db", "s21_db", "nf_db")
LABELS  = {"s11_db": "S11", "s21_db": "S21", "nf_db": "NF"}

Z0      = amplifier.Z0
T0_C    = amplifier.T0 - 273.15
GM      = {name: f"@n.x{name}.n{devices.DEVICE}[gm]" for name in ("m1", "m2")}
PRINTED = FIGURES + ("i(vsupply)", GM["m1"], GM["m2"])

# winding, model cell, and its nodes in the model's pin order (LA LB or LA LC LB)
WINDINGS = {
    "ls": ("inductor2", ("s1", "0")),
    "la": ("inductor2", ("d", "vddi")),
    "ln": ("inductor2", ("d", "tank")),
    "lp": ("inductor3", ("ns", "rfin", "0")),
}


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _value(number):
    return f"{number:.9g}"


def _netlist(model, sizes, library, title, sources):
    """Whole LNA at the model's corner with the windings of the model library, without its control block.

    sources holds the AC magnitudes of the RF source, the port 2 source and the supply.
    """
    frequency = point.BANDS["2g4"]
    corner = model.corner
    design = model.design
    elements = model.elements(frequency)
    length = design["length_um"]
    width = {name: design[f"{name}_fingers"] * design[f"{name}_finger_width_um"] for name in ("m1", "m2")}
    width["m3"] = design["m3_fingers"] * design["m1_finger_width_um"]

    def transistor(name, drain, gate, source):
        return (f"x{name} {drain} {gate} {source} 0 {devices.DEVICE} w={width[name]:.6g}u l={length:.6g}u "
                f"ng={design[name + '_fingers']}")

    def rppd(name, first, second):
        return f"x{name} {first} {second} 0 rppd w={sizes[name]['w_um']:.6g}u l={sizes[name]['l_um']:.6g}u"

    def capacitor(name, first, second, value=None):
        return f"{name} {first} {second} {_value(elements[name] if value is None else value)}"

    # a resistor holds no temperature coefficient here, since its value is the one at the corner
    gates, gate_nodes = [], {"m1": "g1", "m2": "vddi"}
    for name, key, inner in (("m1", "rg1", "gate1"), ("m2", "rg2", "gate2")):
        if elements.get(key, 0) > 0:
            gates.append(f"{key} {gate_nodes[name]} {inner} {_value(elements[key])}")
            gate_nodes[name] = inner

    def winding(name):
        cell, nodes = WINDINGS[name]
        measured = layout_spiral.measured(model.spirals[name])
        sizes = f"w={measured['w']:.6g}u s={measured['s']:.6g}u d={measured['d']:.6g}u nr_r={measured['nr_r']}"
        return [f"x{name} {' '.join(nodes)} 0 {cell} {sizes}",
                f"x{name}_shunt {' '.join(nodes)} 0 {cell}_shunt {sizes}"]

    return [
        title,
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerRES.lib {corner.res}",
        f".include {library}",
        f".temp {corner.temperature:g}",
        "",
        "* ports, source resistor at 290 K",
        f"vs src 0 dc 0 ac {sources[0]}",
        f"rs src rfin {Z0:g} dtemp={T0_C - corner.temperature:.6g}",
        f"rl rfout {'p2' if sources[1] is not None else '0'} {Z0:g} noisy=0",
        *([f"vs2 p2 0 dc 0 ac {sources[1]}"] if sources[1] is not None else []),
        "",
        "* harness and supply path",
        f"vsupply supply 0 dc {corner.vdd:g}" + (f" ac {sources[2]}" if sources[2] is not None else ""),
        f"lharness supply harness1 {_value(elements['lharness'])}",
        f"rharness harness1 vdd {_value(elements['rharness'])}",
        f"rsup vdd vddi {_value(elements['rsup'])}",
        capacitor("cdec", "vddi", "0"),
        "",
        "* bias path",
        rppd("rref", "vddi", "ref"),
        transistor("m3", "ref", "ref", "0"),
        rppd("rm", "ref", "vb"),
        capacitor("cb", "vb", "0"),
        "",
        "* input transformer and gate network",
        # the hand model adds T1's own capacitances to C1 and C2, which the library's inductor3 holds
        capacitor("c1", "rfin", "0", design["c1"] * model.factor),
        *winding("lp"),
        capacitor("c2", "ns", "0", design["c2"] * model.factor),
        capacitor("cg", "ns", "g1"),
        rppd("rb", "vb", "g1"),
        capacitor("cd", "g1", "s1"),
        *winding("ls"),
        "",
        "* cascode, with the drawn gate resistance of each device in series with its gate",
        *gates,
        transistor("m1", "x", gate_nodes["m1"], "s1"),
        transistor("m2", "d", gate_nodes["m2"], "x"),
        "",
        "* load and tap",
        *winding("la"),
        capacitor("ca", "d", "vddi"),
        *winding("ln"),
        capacitor("cn", "tank", "vddi"),
        capacitor("ct1", "d", "rfout"),
        capacitor("ct2", "rfout", "0"),
        "",
    ]


def write_deck(model, sizes, band, folder, library):
    """Whole LNA at the model's corner and one band: S11, S21 and NF."""
    frequency = point.BANDS[band]
    corner = model.corner
    title = f"* lna_{corner.name}_{band}.cir  LNA design point at {corner.name}, {frequency / 1e9:g} GHz"
    lines = _netlist(model, sizes, library, title, (1, None, None)) + [
        ".control",
        "set num_threads=1",
        "op",
        f"print i(vsupply) {GM['m1']} {GM['m2']}",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let s11_db = db(2 * v(rfin) - 1)",
        "let s21_db = db(2 * v(rfout))",
        "print s11_db s21_db",
        f"noise v(rfout) vs lin 1 {frequency:g} {frequency:g}",
        f"let nf_db = 10 * log10(inoise_spectrum^2 / (4 * {amplifier.BOLTZMANN:.7g} * {amplifier.T0:g} * {Z0:g}))",
        "print nf_db",
        ".endc",
        ".end",
    ]
    path = folder / f"lna_{corner.name}_{band}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_figures(text):
    """S11, S21, NF and the op-point values that one run printed."""
    return devices.parse_printed(text, PRINTED)


def deck_values(path):
    """Value of every two-terminal element and of k1 in a written deck, by name."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "rlck":
            values["k" if fields[0] == "k1" else fields[0]] = float(fields[3])
    return values


# ----------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------

# the rejection points with the bias at the port, then the two sweeps of the sp bench
SWEEP = f"dec {amplifier.POINTS_PER_DECADE} {amplifier.SWEEP_START:g} {amplifier.SWEEP_STOP:g}"
SWEPT = ("i(vsupply)", "k_min") + tuple(f"{kind}_{name}" for name in amplifier.REJECTION_POINTS
                                        for kind in ("s21", "gain"))


def write_sweep_deck(model, sizes, folder, library):
    """Whole LNA at the model's corner: supply current, K over the sweep and the supply gain at each point.

    S11 and S21 come from a sweep driven at RFIN, S22 and S12 from one driven at RFOUT,
    each port terminated in Z0. The supply gain is v(RFOUT) / v(VDD pin) with the RF
    sources off, as the hand model reads it.
    """
    corner = model.corner
    title = f"* lna_{corner.name}_sweep.cir  LNA design point at {corner.name}, K and supply rejection"
    control = [".control", "set num_threads=1", "op", "print i(vsupply)",
               f"ac {SWEEP}", "let s11 = 2 * v(rfin) - 1", "let s21 = 2 * v(rfout)", "let forward = s21",
               "alter @vs[acmag] = 0", "alter @vs2[acmag] = 1",
               f"ac {SWEEP}", "let s22 = 2 * v(rfout) - 1", "let s12 = 2 * v(rfin)",
               # the forward plot is the first ac plot of the run
               "let delta = ac1.s11 * s22 - s12 * ac1.s21",
               "let k = (1 - mag(ac1.s11)^2 - mag(s22)^2 + mag(delta)^2) / (2 * mag(s12 * ac1.s21))",
               "let k_min = vecmin(k)", "print k_min",
               "alter @vs2[acmag] = 0"]
    for name, frequency in amplifier.REJECTION_POINTS.items():
        control += ["alter @vs[acmag] = 1", "alter @vsupply[acmag] = 0", f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let s21_{name} = db(2 * v(rfout))", f"print s21_{name}",
                    "alter @vs[acmag] = 0", "alter @vsupply[acmag] = 1", f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let gain_{name} = db(v(rfout) / v(vdd))", f"print gain_{name}"]
    lines = _netlist(model, sizes, library, title, (1, 0, 0)) + control + [".endc", ".end"]
    path = folder / f"lna_{corner.name}_sweep.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_figures(model, bands, sweep):
    """Every binding row of one corner from its band runs and its sweep run, the current with the
    hand model's mismatch allowance taken as its ratio of worst-case to nominal current."""
    figures = {f"{name.removesuffix('_db')}_{band}": printed[name]
               for band, printed in bands.items() for name in FIGURES}
    figures.update(sweep)
    figures["idd"] = sweep["idd"] * model.hand["worst_current"] / model.hand["supply_current"]
    return point.Corner(model.corner.name, figures)


def read_sweep(text):
    """Supply current, K_min and the supply rejection at each point from one sweep run."""
    printed = devices.parse_printed(text, SWEPT)
    s21 = {name: printed[f"s21_{name}"] for name in amplifier.REJECTION_POINTS}
    gain = {name: printed[f"gain_{name}"] for name in amplifier.REJECTION_POINTS}
    psr = amplifier.rejection(s21, gain)
    return {"idd": -printed["i(vsupply)"] * 1e3, "k_min": printed["k_min"],
            **{f"psr_{name}": psr[f"psr_{name}_db"] for name in amplifier.REJECTION_POINTS}}


# ----------------------------------------------------------------------
# Table of the design point study
# ----------------------------------------------------------------------

def main(argv=None):
    """Print the hand model against ngspice at every corner and band, and every binding row in ngspice
    with its margin, from decks in a scratch folder."""
    argparse.ArgumentParser(description="Hand model of the committed design point against ngspice at every "
                                        "locked corner, from decks in a scratch folder.").parse_args(argv)
    fixture_values = devices.load_fixture()
    design = point.read_design()
    rows = point.limits()
    found = {}
    with tempfile.TemporaryDirectory() as scratch:
        library = Path(scratch) / "inductors.lib"
        model_library.write_library(library)
        print(f"{'corner':<11} {'band':<4} " + " ".join(f"{LABELS[name] + ' hand':>9} {LABELS[name] + ' spice':>9}"
                                                     for name in FIGURES))
        for corner in CORNERS:
            model = point.Model(design, fixture_values, corner)
            bands = {}
            for band in point.BANDS:
                folder = Path(scratch) / f"{corner}_{band}"
                folder.mkdir()
                deck = write_deck(model, fixture_values["resistors"], band, folder, library)
                bands[band] = read_figures(devices.run_deck(deck, folder))
                performance = model.band(point.BANDS[band])
                print(f"{corner:<11} {band:<4} " + " ".join(
                    f"{float(getattr(performance, name)):>9.2f} {bands[band][name]:>9.2f}" for name in FIGURES))
            folder = Path(scratch) / f"{corner}_sweep"
            folder.mkdir()
            sweep = read_sweep(devices.run_deck(write_sweep_deck(model, fixture_values["resistors"], folder, library),
                                                folder))
            found[corner] = corner_figures(model, bands, sweep)

    print()
    print("binding rows in ngspice with the model library, the current with the hand model's mismatch allowance")
    print(f"{'row':<10} {'limit':>7} " + " ".join(f"{name:>11}" for name in CORNERS) + f" {'margin':>7} worst")
    worst = point.margins(found, rows)
    for name, limit in rows.items():
        bound = ("<= " if limit.upper else ">= ") + f"{limit.bound:g}"
        margin, corner = worst[name]
        print(f"{name:<10} {bound:>7} " + " ".join(f"{found[c].figures[name]:>11.2f}" for c in CORNERS)
              + f" {margin:>7.2f} {corner}")


    return 0


if __name__ == "__main__":
    sys.exit(main())
