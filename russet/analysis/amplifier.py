# ======================================================================
# amplifier.py  S-parameters, gain and noise of the whole LNA
# ======================================================================

import math
import numbers
from dataclasses import dataclass, field

import numpy

from russet.analysis import AnalysisError
from russet.analysis.network import Network, frequencies, real

BOLTZMANN = 1.380649e-23
T0        = 290.0
GAMMA     = 1.0
Z0        = 50.0

# lower limit, whether the limit is excluded, and default (None where required)
ELEMENTS = {
    "lp":    (0.0, True,  None),
    "lsec":  (0.0, True,  None),
    "k":     (0.0, True,  None),
    "ls":    (0.0, True,  None),
    "cg":    (0.0, True,  None),
    "rb":    (0.0, True,  None),
    "ct1":   (0.0, True,  None),
    "c1":    (0.0, False, 0.0),
    "c2":    (0.0, False, 0.0),
    "cd":    (0.0, False, 0.0),
    "ct2":   (0.0, False, 0.0),
    "rlp":   (0.0, False, 0.0),
    "rlsec": (0.0, False, 0.0),
    "rls":   (0.0, False, 0.0),
    "rla":   (0.0, False, 0.0),
    "rln":   (0.0, False, 0.0),
}
TANK = ("la", "ca", "ln", "cn")

DEVICES = {
    "gm":  (0.0, True,  None),
    "cgs": (0.0, True,  None),
    "cgd": (0.0, False, None),
    "gds": (0.0, False, None),
    "gmb": (0.0, False, 0.0),
    "cgb": (0.0, False, 0.0),
    "csb": (0.0, False, 0.0),
    "cdb": (0.0, False, 0.0),
}


@dataclass
class Performance:
    frequency: numpy.ndarray
    zin:       numpy.ndarray
    s11:       numpy.ndarray
    s21:       numpy.ndarray
    gain:      numpy.ndarray
    nf_db:     numpy.ndarray
    noise:     dict = field(default_factory=dict)

    @property
    def s11_db(self):
        return 20 * numpy.log10(numpy.abs(self.s11))

    @property
    def s21_db(self):
        return 20 * numpy.log10(numpy.abs(self.s21))

    @property
    def gain_db(self):
        return 20 * numpy.log10(numpy.abs(self.gain))


# ----------------------------------------------------------------------
# Checked inputs
# ----------------------------------------------------------------------

def _values(mapping, table, what):
    if not isinstance(mapping, dict):
        raise AnalysisError(f"{what} must be a mapping of names to values, not {type(mapping).__name__}")
    unknown = set(mapping) - set(table)
    if unknown:
        raise AnalysisError(f"{what}: unknown key {sorted(unknown)[0]!r}")
    values = {}
    for key, (limit, open_limit, default) in table.items():
        if key not in mapping and default is not None:
            values[key] = default
            continue
        if key not in mapping:
            raise AnalysisError(f"{what}: {key} is missing")
        if open_limit:
            values[key] = real(f"{what} {key}", mapping[key], above=limit)
        else:
            values[key] = real(f"{what} {key}", mapping[key], at_least=limit)
    return values


def _elements(elements):
    if not isinstance(elements, dict):
        raise AnalysisError(f"elements must be a mapping of names to values, not {type(elements).__name__}")
    table = dict(ELEMENTS)
    tank = [key for key in TANK if key in elements]
    if "zload" in elements:
        if tank:
            raise AnalysisError("elements: give either zload or the tank (la, ca, ln, cn), not both")
        load = elements["zload"]
        if not callable(load) and (isinstance(load, (bool, str)) or not isinstance(load, numbers.Complex)
                                   or not numpy.isfinite(load) or load == 0):
            raise AnalysisError(f"elements: zload {load!r} is not a finite, non-zero complex impedance")
        values = _values({key: value for key, value in elements.items() if key != "zload"}, table, "elements")
        values["zload"] = load
    else:
        for key in TANK:
            table[key] = (0.0, True, None)
        values = _values(elements, table, "elements")
    if not values["k"] < 1:
        raise AnalysisError(f"elements: k={values['k']:g} must be below 1")
    return values


def _devices(devices):
    if not isinstance(devices, dict) or set(devices) != {"m1", "m2"}:
        raise AnalysisError("devices must map exactly m1 and m2 to their small-signal values")
    return {name: _values(devices[name], DEVICES, f"devices {name}") for name in ("m1", "m2")}


# ----------------------------------------------------------------------
# Network of the amplifier
# ----------------------------------------------------------------------

def build(elements, devices):
    """Small-signal network of the LNA with its noise sources.

    Every AC ground (VB, VDD, the M2 gate and the bulk) is node 0. A noise source is
    (name, kind, where, power factor): kind "current" between two nodes, or "emf" in an
    inductor branch; the power spectral density is 4 k T times the factor.
    """
    values = _elements(elements)
    device = _devices(devices)
    network = Network()
    noise = []

    # input transformer and gate network
    network.capacitor("c1", "rfin", "0", values["c1"])
    network.inductor("lp", "rfin", "0", values["lp"], values["rlp"])
    network.inductor("lsec", "ns", "0", values["lsec"], values["rlsec"])
    network.coupling("k1", "lp", "lsec", values["k"])
    network.capacitor("c2", "ns", "0", values["c2"])
    network.capacitor("cg", "ns", "g1", values["cg"])
    network.resistor("rb", "g1", "0", values["rb"])
    network.capacitor("cd", "g1", "s1", values["cd"])
    network.inductor("ls", "s1", "0", values["ls"], values["rls"])
    noise.append(("rb", "current", ("g1", "0"), lambda frequency: 1.0 / values["rb"]))
    for name in ("lp", "lsec", "ls"):
        if values["r" + name] > 0:
            noise.append((name, "emf", name, lambda frequency, r=values["r" + name]: r))

    # cascode
    for name, (gate, drain, source) in (("m1", ("g1", "x", "s1")), ("m2", ("0", "d", "x"))):
        small = device[name]
        network.capacitor(f"cgs_{name}", gate, source, small["cgs"])
        network.capacitor(f"cgd_{name}", gate, drain, small["cgd"])
        network.capacitor(f"cgb_{name}", gate, "0", small["cgb"])
        network.capacitor(f"csb_{name}", source, "0", small["csb"])
        network.capacitor(f"cdb_{name}", drain, "0", small["cdb"])
        network.vccs(f"gm_{name}", drain, source, gate, source, small["gm"])
        network.vccs(f"gmb_{name}", drain, source, "0", source, small["gmb"])
        if small["gds"] > 0:
            network.resistor(f"gds_{name}", drain, source, 1.0 / small["gds"])
        noise.append((name, "current", (drain, source), lambda frequency, gm=small["gm"]: gm))

    # load and tap
    if "zload" in values:
        load = values["zload"]
        network.impedance("zload", "d", "0", load)
        impedance = load if callable(load) else (lambda frequency: load)
        noise.append(("load", "current", ("d", "0"), lambda frequency: (1.0 / complex(impedance(frequency))).real))
    else:
        network.inductor("la", "d", "0", values["la"], values["rla"])
        network.capacitor("ca", "d", "0", values["ca"])
        network.inductor("ln", "d", "tank", values["ln"], values["rln"])
        network.capacitor("cn", "tank", "0", values["cn"])
        for name in ("la", "ln"):
            if values["r" + name] > 0:
                noise.append((name, "emf", name, lambda frequency, r=values["r" + name]: r))
    network.capacitor("ct1", "d", "rfout", values["ct1"])
    network.capacitor("ct2", "rfout", "0", values["ct2"])
    return network, noise


# ----------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------

def analyse(frequency, elements, devices, temperature=27.0, gamma=GAMMA, z0=Z0):
    """S11, S21, gain v(D) / v(RFIN) and NF at 290 K of the LNA between z0 ports.

    Device and resistor noise is taken at the simulation temperature (C); the source
    noise at T0 = 290 K. The source and load terminations are noiseless. The channel
    noise is 4 k T gamma gm, with gamma one number or one for each of m1 and m2. noise
    holds the noise factor that each source adds, so that 1 plus their sum is the noise
    factor.
    """
    frequency = frequencies(frequency)
    temperature = real("temperature", temperature, above=-273.15)
    if isinstance(gamma, dict):
        if set(gamma) != {"m1", "m2"}:
            raise AnalysisError("gamma must be one number, or map exactly m1 and m2 to one each")
        gamma = {name: real(f"gamma {name}", value, above=0.0) for name, value in gamma.items()}
    else:
        gamma = dict.fromkeys(("m1", "m2"), real("gamma", gamma, above=0.0))
    z0 = real("z0", z0, above=0.0)
    network, sources = build(elements, devices)
    network.resistor("port1", "rfin", "0", z0)
    network.resistor("port2", "rfout", "0", z0)
    kt = BOLTZMANN * (temperature + 273.15)

    points = numpy.atleast_1d(frequency)
    result = {key: numpy.zeros(points.size, dtype=complex) for key in ("zin", "s11", "s21", "gain")}
    nf = numpy.zeros(points.size)
    added = {name: numpy.zeros(points.size) for name, *_ in sources}
    for index, point in enumerate(points):
        columns = [network.excitation(currents={"rfin": 1.0 / z0})]
        for name, kind, where, _ in sources:
            if kind == "current":
                columns.append(network.excitation(currents={where[0]: 1.0, where[1]: -1.0}))
            else:
                columns.append(network.excitation(voltages={where: 1.0}))
        solution = network.solve(point, numpy.column_stack(columns))

        vin = network.voltage(solution[:, 0], "rfin")
        result["s11"][index] = 2 * vin - 1
        result["s21"][index] = 2 * network.voltage(solution[:, 0], "rfout")
        result["gain"][index] = network.voltage(solution[:, 0], "d") / vin
        result["zin"][index] = z0 * vin / (1 - vin)

        # the signal column is a 1 V source behind z0, so its output is also the source transfer
        source_noise = abs(result["s21"][index] / 2) ** 2 * 4 * BOLTZMANN * T0 * z0
        total = source_noise
        for column, (name, kind, where, factor) in enumerate(sources, 1):
            power = abs(network.voltage(solution[:, column], "rfout")) ** 2 * 4 * kt * factor(point)
            if name in gamma:
                power *= gamma[name]
            added[name][index] = power / source_noise
            total += power
        nf[index] = 10 * math.log10(total / source_noise)

    if frequency.ndim == 0:
        return Performance(frequency, *(result[key][0] for key in ("zin", "s11", "s21", "gain")), nf[0],
                           {name: value[0] for name, value in added.items()})
    return Performance(frequency, result["zin"], result["s11"], result["s21"], result["gain"], nf, added)


def worse_band(first, second, names=("first", "second")):
    """Worst S11, S21 and NF over two bands, each as (value, band name).

    A band is a Performance or a mapping with s11_db, s21_db and nf_db (number or array
    over the band). The worst S11 and NF are the highest, the worst S21 the lowest.
    """
    if len(names) != 2 or names[0] == names[1]:
        raise AnalysisError(f"band names {names!r} must be two different names")
    rules = {"s11_db": max, "s21_db": min, "nf_db": max}
    worst = {}
    for key, pick in rules.items():
        candidates = []
        for name, band in zip(names, (first, second)):
            value = getattr(band, key, None) if not isinstance(band, dict) else band.get(key)
            if value is None:
                raise AnalysisError(f"band {name}: {key} is missing")
            try:
                array = numpy.asarray(value, dtype=float).ravel()
            except (TypeError, ValueError):
                raise AnalysisError(f"band {name}: {key}={value!r} is not a number") from None
            if array.size == 0 or isinstance(value, (str, bytes)) or not numpy.all(numpy.isfinite(array)):
                raise AnalysisError(f"band {name}: {key}={value!r} is not a finite number")
            candidates.append((float(pick(array)), name))
        worst[key] = pick(candidates, key=lambda candidate: candidate[0])
    return worst
