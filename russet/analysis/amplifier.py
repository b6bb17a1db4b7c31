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

# stability sweep and supply rejection points
SWEEP_START       = 0.1e9
SWEEP_STOP        = 10e9
POINTS_PER_DECADE = 40
REJECTION_POINTS  = {"2g4": 2.4e9, "5g2": 5.2e9, "100m": 0.1e9}

# marks a key that may be left out and then has no element
ABSENT = object()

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
    "cx":    (0.0, False, 0.0),
    "cd":    (0.0, False, 0.0),
    "ct2":   (0.0, False, 0.0),
    "rlp":   (0.0, False, 0.0),
    "rlsec": (0.0, False, 0.0),
    "rls":   (0.0, False, 0.0),
    "rla":   (0.0, False, 0.0),
    "rln":   (0.0, False, 0.0),

    # drawn gate resistance of M1 and M2, in series with each gate; zero leaves it out
    "rg1":   (0.0, False, 0.0),
    "rg2":   (0.0, False, 0.0),

    # supply path and harness; zero is a short, so the defaults put VDDI on AC ground
    "rsup":     (0.0, False, 0.0),
    "cdec":     (0.0, False, 0.0),
    "lharness": (0.0, False, 0.0),
    "rharness": (0.0, False, 0.0),

    # bias branch, given together with devices m3 or not at all
    "rref": (0.0, True, ABSENT),
    "rm":   (0.0, True, ABSENT),
    "cb":   (0.0, True, ABSENT),
}
TANK = ("la", "ca", "ln", "cn")

# substrate branches of the windings, each an impedance to VSS at one node
SHUNT_NODES = ("rfin", "ns", "s1", "d", "tank")
BIAS = ("rref", "rm", "cb")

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

# M3 is diode-connected, so its Cgd is shorted and may be left out, as may gds
DIODE = {**DEVICES, "cgd": (0.0, False, 0.0), "gds": (0.0, False, 0.0)}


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
        if key not in mapping and default is ABSENT:
            continue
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


def _impedance(name, value):
    if not callable(value) and (isinstance(value, (bool, str)) or not isinstance(value, numbers.Complex)
                                or not numpy.isfinite(value) or value == 0):
        raise AnalysisError(f"elements: {name} {value!r} is not a finite, non-zero complex impedance")
    return value


def _elements(elements):
    if not isinstance(elements, dict):
        raise AnalysisError(f"elements must be a mapping of names to values, not {type(elements).__name__}")
    shunts = {key: _impedance(key, elements[key]) for key in elements if key.startswith("shunt_")}
    unknown = [key for key in shunts if key.removeprefix("shunt_") not in SHUNT_NODES]
    if unknown:
        raise AnalysisError(f"elements: unknown key {unknown[0]!r}")
    elements = {key: value for key, value in elements.items() if key not in shunts}
    values = _plain_elements(elements)
    if "shunt_tank" in shunts and "zload" in values:
        raise AnalysisError("elements: shunt_tank needs the tank, not zload")
    values.update(shunts)
    return values


def _plain_elements(elements):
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
    if not isinstance(devices, dict) or not {"m1", "m2"} <= set(devices) <= {"m1", "m2", "m3"}:
        raise AnalysisError("devices must map m1 and m2, and m3 with the bias branch, to their small-signal values")
    return {name: _values(devices[name], DIODE if name == "m3" else DEVICES, f"devices {name}")
            for name in devices}


# ----------------------------------------------------------------------
# Network of the amplifier
# ----------------------------------------------------------------------

def build(elements, devices, driven_pin=False):
    """Small-signal network of the LNA with its noise sources.

    Node 0 is VSS, the bulk and the ideal supply behind the harness. The VDD pin is a
    node of its own when the harness is given, and VDDI when RSUP is; otherwise each is
    merged into the node outside it, so that with the defaults VDDI is AC ground. With
    driven_pin the pin is always a node and the harness is left out, because the caller
    feeds the pin. VB is node 0 unless the bias branch is given. A noise source is
    (name, kind, where, power factor): kind "current" between two nodes, or "emf" in an
    inductor branch; the power spectral density is 4 k T times the factor.
    """
    values = _elements(elements)
    device = _devices(devices)
    given = [key for key in BIAS if key in values] + (["m3"] if "m3" in device else [])
    if given and len(given) < len(BIAS) + 1:
        missing = [key for key in BIAS if key not in values] + ([] if "m3" in device else ["devices m3"])
        raise AnalysisError(f"bias branch: rref, rm, cb and devices m3 go together, {missing[0]} is missing")
    network = Network()
    noise = []

    # supply path
    harness = values["lharness"] > 0 or values["rharness"] > 0
    pin = "vdd" if harness or driven_pin else "0"
    vddi = "vddi" if values["rsup"] > 0 else pin
    if harness and not driven_pin:
        if values["lharness"] > 0:
            network.inductor("lharness", pin, "0", values["lharness"], values["rharness"])
            if values["rharness"] > 0:
                noise.append(("rharness", "emf", "lharness", lambda frequency: values["rharness"]))
        else:
            network.resistor("rharness", pin, "0", values["rharness"])
            noise.append(("rharness", "current", (pin, "0"), lambda frequency: 1.0 / values["rharness"]))
    if values["rsup"] > 0:
        network.resistor("rsup", pin, vddi, values["rsup"])
        noise.append(("rsup", "current", (pin, vddi), lambda frequency: 1.0 / values["rsup"]))
    network.capacitor("cdec", vddi, "0", values["cdec"])

    # bias branch
    vb = "vb" if given else "0"
    if given:
        network.resistor("rref", vddi, "ref", values["rref"])
        network.resistor("rm", "ref", vb, values["rm"])
        network.capacitor("cb", vb, "0", values["cb"])
        noise.append(("rref", "current", (vddi, "ref"), lambda frequency: 1.0 / values["rref"]))
        noise.append(("rm", "current", ("ref", vb), lambda frequency: 1.0 / values["rm"]))

    # input transformer and gate network
    network.capacitor("c1", "rfin", "0", values["c1"])
    network.inductor("lp", "rfin", "0", values["lp"], values["rlp"])
    network.inductor("lsec", "ns", "0", values["lsec"], values["rlsec"])
    network.coupling("k1", "lp", "lsec", values["k"])
    network.capacitor("c2", "ns", "0", values["c2"])
    network.capacitor("cx", "rfin", "ns", values["cx"])
    network.capacitor("cg", "ns", "g1", values["cg"])
    network.resistor("rb", "g1", vb, values["rb"])
    network.capacitor("cd", "g1", "s1", values["cd"])
    network.inductor("ls", "s1", "0", values["ls"], values["rls"])
    noise.append(("rb", "current", ("g1", vb), lambda frequency: 1.0 / values["rb"]))
    for name in ("lp", "lsec", "ls"):
        if values["r" + name] > 0:
            noise.append((name, "emf", name, lambda frequency, r=values["r" + name]: r))

    # cascode, and the diode of the mirror
    terminals = {"m1": ("g1", "x", "s1"), "m2": (vddi, "d", "x"), "m3": ("ref", "ref", "0")}
    for name, key, inner in (("m1", "rg1", "gate1"), ("m2", "rg2", "gate2")):
        if values[key] > 0:
            outer = terminals[name][0]
            network.resistor(key, outer, inner, values[key])
            noise.append((key, "current", (outer, inner), lambda frequency, r=values[key]: 1.0 / r))
            terminals[name] = (inner, *terminals[name][1:])
    for name, small in device.items():
        gate, drain, source = terminals[name]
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
        network.impedance("zload", "d", vddi, load)
        impedance = load if callable(load) else (lambda frequency: load)
        noise.append(("load", "current", ("d", vddi), lambda frequency: (1.0 / complex(impedance(frequency))).real))
    else:
        network.inductor("la", "d", vddi, values["la"], values["rla"])
        network.capacitor("ca", "d", vddi, values["ca"])
        network.inductor("ln", "d", "tank", values["ln"], values["rln"])
        network.capacitor("cn", "tank", vddi, values["cn"])
        for name in ("la", "ln"):
            if values["r" + name] > 0:
                noise.append((name, "emf", name, lambda frequency, r=values["r" + name]: r))
    for node in SHUNT_NODES:
        key = f"shunt_{node}"
        if key in values:
            load = values[key] if callable(values[key]) else (lambda frequency, value=values[key]: value)
            network.impedance(key, node, "0", load)
            noise.append((key, "current", (node, "0"),
                          lambda frequency, load=load: (1.0 / complex(load(frequency))).real))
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
    noise is 4 k T gamma gm, with gamma one number or one for each of m1 and m2 (m3, the
    replica, takes that of m1 unless it is given). noise holds the noise factor that each
    source adds, so that 1 plus their sum is the noise factor.
    """
    frequency = frequencies(frequency)
    temperature = real("temperature", temperature, above=-273.15)
    if isinstance(gamma, dict):
        if not {"m1", "m2"} <= set(gamma) <= {"m1", "m2", "m3"}:
            raise AnalysisError("gamma must be one number, or map m1, m2 and optionally m3 to one each")
        gamma = {name: real(f"gamma {name}", value, above=0.0) for name, value in gamma.items()}
        gamma.setdefault("m3", gamma["m1"])
    else:
        gamma = dict.fromkeys(("m1", "m2", "m3"), real("gamma", gamma, above=0.0))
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


# ----------------------------------------------------------------------
# Two-port and stability
# ----------------------------------------------------------------------

@dataclass
class TwoPort:
    frequency: numpy.ndarray
    s11:       numpy.ndarray
    s21:       numpy.ndarray
    s12:       numpy.ndarray
    s22:       numpy.ndarray

    @property
    def s11_db(self):
        return 20 * numpy.log10(numpy.abs(self.s11))

    @property
    def s21_db(self):
        return 20 * numpy.log10(numpy.abs(self.s21))

    @property
    def s12_db(self):
        return 20 * numpy.log10(numpy.abs(self.s12))

    @property
    def s22_db(self):
        return 20 * numpy.log10(numpy.abs(self.s22))

    @property
    def delta(self):
        return self.s11 * self.s22 - self.s12 * self.s21

    @property
    def k(self):
        """Rollett K; a unilateral point (S12 S21 = 0) gives an infinite K of the numerator's sign."""
        numerator = 1 - numpy.abs(self.s11) ** 2 - numpy.abs(self.s22) ** 2 + numpy.abs(self.delta) ** 2
        loop = 2 * numpy.abs(self.s12 * self.s21)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            return numpy.where(loop > 0, numerator / loop, numpy.copysign(numpy.inf, numerator))

    @property
    def mu(self):
        """Edwards-Sinsky mu, the distance from the centre of the Smith chart to the nearest unstable load."""
        numerator = 1 - numpy.abs(self.s11) ** 2
        denominator = numpy.abs(self.s22 - numpy.conj(self.s11) * self.delta) + numpy.abs(self.s12 * self.s21)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            return numpy.where(denominator > 0, numerator / denominator, numpy.copysign(numpy.inf, numerator))


@dataclass
class Stability:
    k_min:            float
    k_min_frequency:  float
    mu_min:           float
    mu_min_frequency: float
    sweep:            TwoPort


def two_port(frequency, elements, devices, z0=Z0):
    """S-parameters between z0 ports at RFIN and RFOUT, with the harness where it is given."""
    frequency = frequencies(frequency)
    z0 = real("z0", z0, above=0.0)
    network, _ = build(elements, devices)
    network.resistor("port1", "rfin", "0", z0)
    network.resistor("port2", "rfout", "0", z0)

    points = numpy.atleast_1d(frequency)
    result = {key: numpy.zeros(points.size, dtype=complex) for key in ("s11", "s21", "s12", "s22")}
    for index, point in enumerate(points):
        columns = numpy.column_stack([network.excitation(currents={"rfin": 1.0 / z0}),
                                      network.excitation(currents={"rfout": 1.0 / z0})])
        solution = network.solve(point, columns)
        result["s11"][index] = 2 * network.voltage(solution[:, 0], "rfin") - 1
        result["s21"][index] = 2 * network.voltage(solution[:, 0], "rfout")
        result["s12"][index] = 2 * network.voltage(solution[:, 1], "rfin")
        result["s22"][index] = 2 * network.voltage(solution[:, 1], "rfout") - 1

    if frequency.ndim == 0:
        return TwoPort(frequency, *(result[key][0] for key in ("s11", "s21", "s12", "s22")))
    return TwoPort(frequency, result["s11"], result["s21"], result["s12"], result["s22"])


def sweep_points(start=SWEEP_START, stop=SWEEP_STOP, points_per_decade=POINTS_PER_DECADE):
    """Logarithmic sweep from start to stop, both included, at points_per_decade or a little more."""
    start = real("sweep start", start, above=0.0)
    stop = real("sweep stop", stop, above=start)
    density = real("points per decade", points_per_decade, at_least=POINTS_PER_DECADE)
    if not density.is_integer():
        raise AnalysisError(f"points per decade {density:g} is not a whole number")
    count = math.ceil(round(math.log10(stop / start) * density, 9)) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def lowest(frequency, values, name="value"):
    """Least value and the frequency where it falls; a tie goes to the lower frequency."""
    frequency = numpy.atleast_1d(frequencies(frequency))
    if values is None or isinstance(values, (str, bytes)):
        raise AnalysisError(f"{name} {values!r} is not a number or an array of numbers")
    try:
        array = numpy.atleast_1d(numpy.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise AnalysisError(f"{name} {values!r} is not a number or an array of numbers") from None
    if array.shape != frequency.shape:
        raise AnalysisError(f"{name}: {array.size} values against {frequency.size} frequencies")
    if numpy.any(numpy.isnan(array)):
        raise AnalysisError(f"{name} holds a value that is not a number")
    index = numpy.lexsort((frequency, array))[0]
    return float(array[index]), float(frequency[index])


def stability(elements, devices, start=SWEEP_START, stop=SWEEP_STOP, points_per_decade=POINTS_PER_DECADE, z0=Z0):
    """Least Rollett K and mu over a logarithmic sweep, as the sp bench reads them."""
    response = two_port(sweep_points(start, stop, points_per_decade), elements, devices, z0)
    k_min, k_frequency = lowest(response.frequency, response.k, "K")
    mu_min, mu_frequency = lowest(response.frequency, response.mu, "mu")
    return Stability(k_min, k_frequency, mu_min, mu_frequency, response)


# ----------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------

@dataclass
class Supply:
    frequency: numpy.ndarray
    gain:      numpy.ndarray
    divider:   numpy.ndarray
    pin:       numpy.ndarray

    @property
    def gain_db(self):
        return 20 * numpy.log10(numpy.abs(self.gain))


def supply(frequency, elements, devices, cdec_scale=1.0, z0=Z0):
    """Transfer from the VDD pin with the RF source off and both ports terminated in z0.

    gain is v(RFOUT) / v(VDD pin) and divider v(VDDI) / v(VDD pin), neither of which the
    harness changes. pin is v(VDD pin) over the ideal source behind the harness. CDEC is
    multiplied by cdec_scale.
    """
    frequency = frequencies(frequency)
    scale = real("cdec scale", cdec_scale, above=0.0)
    z0 = real("z0", z0, above=0.0)
    values = _elements(elements)
    values["cdec"] *= scale
    network, _ = build(values, devices, driven_pin=True)
    network.resistor("port1", "rfin", "0", z0)
    network.resistor("port2", "rfout", "0", z0)
    vddi = "vddi" if values["rsup"] > 0 else "vdd"

    points = numpy.atleast_1d(frequency)
    result = {key: numpy.zeros(points.size, dtype=complex) for key in ("gain", "divider", "pin")}
    for index, point in enumerate(points):
        solution = network.solve(point, network.excitation(currents={"vdd": 1.0}))

        # with 1 A into the pin, v(pin) is the impedance of the block seen from the pin
        block = network.voltage(solution, "vdd")
        harness = values["rharness"] + 2j * math.pi * point * values["lharness"]
        result["gain"][index] = network.voltage(solution, "rfout") / block
        result["divider"][index] = network.voltage(solution, vddi) / block
        result["pin"][index] = block / (block + harness)

    if frequency.ndim == 0:
        return Supply(frequency, *(result[key][0] for key in ("gain", "divider", "pin")))
    return Supply(frequency, result["gain"], result["divider"], result["pin"])


def supply_divider(frequency, elements, devices, cdec_scale=1.0, z0=Z0):
    """v(VDDI) / v(VDD pin), with CDEC multiplied by cdec_scale (0.9 for a MIM spread of 10 %)."""
    return supply(frequency, elements, devices, cdec_scale, z0).divider


def harness_resonance(elements, cdec_scale=1.0):
    """Series resonance of the harness inductance with CDEC, in Hz."""
    values = _elements(elements)
    scale = real("cdec scale", cdec_scale, above=0.0)
    for key in ("lharness", "cdec"):
        if not values[key] > 0:
            raise AnalysisError(f"harness resonance needs {key} above 0")
    return 1 / (2 * math.pi * math.sqrt(values["lharness"] * values["cdec"] * scale))


def rejection(s21_db, gain_db):
    """Supply rejection in dB from S21 and the supply gain, each a mapping of 2g4, 5g2 and 100m to dB.

    At 100 MHz the ripple is held against the lower of the two in-band S21 values; a tie
    goes to 2g4. psr_100m_band names the band that set it.
    """
    figures = {}
    for what, mapping in (("s21_db", s21_db), ("gain_db", gain_db)):
        if not isinstance(mapping, dict):
            raise AnalysisError(f"{what} must map {', '.join(REJECTION_POINTS)} to dB")
        unknown = set(mapping) - set(REJECTION_POINTS)
        if unknown:
            raise AnalysisError(f"{what}: unknown key {sorted(unknown)[0]!r}")
        figures[what] = {key: real(f"{what} {key}", mapping.get(key)) for key in REJECTION_POINTS}

    s21, gain = figures["s21_db"], figures["gain_db"]
    band = min(("2g4", "5g2"), key=lambda name: s21[name])
    return {"psr_2g4_db":           s21["2g4"] - gain["2g4"],
            "psr_5g2_db":           s21["5g2"] - gain["5g2"],
            "psr_100m_db":          s21[band] - gain["100m"],
            "psr_100m_samefreq_db": s21["100m"] - gain["100m"],
            "psr_100m_band":        band}


def supply_rejection(elements, devices, cdec_scale=1.0, z0=Z0):
    """Supply rejection figures of the LNA, with S21 and the supply gain they came from."""
    names = list(REJECTION_POINTS)
    points = numpy.array([REJECTION_POINTS[name] for name in names])
    values = _elements(elements)
    values["cdec"] *= real("cdec scale", cdec_scale, above=0.0)
    response = two_port(points, values, devices, z0)
    ripple = supply(points, values, devices, 1.0, z0)
    s21_db = {name: float(value) for name, value in zip(names, response.s21_db)}
    gain_db = {name: float(value) for name, value in zip(names, ripple.gain_db)}
    return {**rejection(s21_db, gain_db), "s21_db": s21_db, "gain_db": gain_db}
