# ======================================================================
# __init__.py  Layout primitives of russet, one function each
# ======================================================================

import inspect

from russet import tech as techmodule
from russet.layout import cells, gate, inductor, mim, mirror, rppd
from russet.layout.canvas import LayoutError, new_layout
from russet.layout.parameters import checked
from russet.layout.primitive import Device, Primitive, check_name

MOS = "sg13_lv_nmos"


def _um(value):
    return round(float(value), 6)


def _draw(generator, name, tech, **parameters):
    layout = new_layout()
    cell, record = generator(layout, name=check_name(name), tech=tech, **parameters)
    return layout, cell, record


def _mos(name, drain, gate, source, fingers, finger_width, length):
    return Device(name, MOS, (drain, gate, source, "VSS"),
                  {"w": _um(fingers * finger_width), "l": _um(length), "ng": fingers, "m": 1})


FEED_TEXT = {gate.ONE_END: "fed at one end", gate.BOTH_ENDS: "at both ends", gate.DRAINS: "fed at the reference drains"}


def _transistors(kind, layout, cell, ports, parameters, devices, record, gates, tech):
    """Primitive of a transistor cell, with the gate resistance of each device at 27 C among its parameters."""
    technology = tech or techmodule.load()
    drawn = Primitive(kind, layout, cell, ports, parameters, devices, record, gates=gates, technology=technology)
    figures = drawn.gate_resistance(27.0)
    parameters["gate_resistance"] = figures
    for name, feeds in figures.items():
        text = ", ".join(f"{value:.3g} ohm {FEED_TEXT[feed]}" for feed, value in feeds.items())
        drawn.notes.append(f"gate resistance of {name} at 27 C from the drawn poly, contacts and Metal1: {text}")
    return drawn


# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

@checked
def cascode_pair(m1_fingers=50, m1_finger_width=4.0, m2_fingers=40, m2_finger_width=4.0, length=0.13,
                 clearance=1.0, ring_width=0.5, name="cascode_pair", tech=None):
    """Common-source M1 below cascode M2, two sg13_lv_nmos inside a ptap ring.

    m1_fingers, m2_fingers            gate fingers of each device
    m1_finger_width, m2_finger_width  width of one finger, um, on the 5 nm grid
    length                            gate length, um, at least Gat.a1 (0.13)
    clearance, ring_width             row to the ring's inner edge and ring width, um

    Ports D (M2 drain), VC (M2 gate), G1 (M1 gate), S1 (M1 source), VSS (ring and body);
    the node X between the devices is strapped on Metal2. parameters gives the gate
    resistance of M1 and M2 in ohm at 27 C (gate_resistance), with G1 and VC fed at one end
    of their bar and at both ends; gate_resistance(temp_c) gives it at another temperature.
    """
    layout, cell, record = _draw(cells.cascode_pair, name, tech, m1_fingers=m1_fingers,
                                 m1_finger_width=m1_finger_width, m2_fingers=m2_fingers,
                                 m2_finger_width=m2_finger_width, length=length, clearance=clearance,
                                 ring_width=ring_width)
    lower, upper = record["rows"]
    parameters = {"m1_fingers": lower.fingers, "m1_finger_width": lower.finger_width,
                  "m2_fingers": upper.fingers, "m2_finger_width": upper.finger_width, "length": lower.length,
                  "clearance": _um(clearance), "ring_width": _um(ring_width)}
    devices = [_mos("M1", "X", "G1", "S1", lower.fingers, lower.finger_width, lower.length),
               _mos("M2", "D", "VC", "X", upper.fingers, upper.finger_width, upper.length)]
    technology = tech or techmodule.load()
    gates = {"M1": gate.from_row(lower, technology), "M2": gate.from_row(upper, technology)}
    return _transistors("cascode_pair", layout, cell, ("D", "VC", "G1", "S1", "VSS"), parameters, devices, record,
                        gates, technology)


@checked
def guard_ring(fingers=1, finger_width=1.0, length=0.13, clearance=1.0, ring_width=0.5, strip=True,
               name="guard_ring", tech=None):
    """One sg13_lv_nmos inside a closed ptap ring, with a substrate tie strip above it when strip is true.

    fingers, finger_width (um) and length (um) size the device; clearance and ring_width (um)
    size the ring. Ports D, G, S and VSS. parameters gives the gate resistance of M1 in ohm
    at 27 C, as for cascode_pair.
    """
    layout, cell, record = _draw(cells.guard_ring, name, tech, fingers=fingers, finger_width=finger_width,
                                 length=length, clearance=clearance, ring_width=ring_width, strip=strip)
    (row,) = record["rows"]
    parameters = {"fingers": row.fingers, "finger_width": row.finger_width, "length": row.length,
                  "clearance": _um(clearance), "ring_width": _um(ring_width), "strip": bool(strip)}
    devices = [_mos("M1", "D", "G", "S", row.fingers, row.finger_width, row.length)]
    technology = tech or techmodule.load()
    return _transistors("guard_ring", layout, cell, ("D", "G", "S", "VSS"), parameters, devices, record,
                        {"M1": gate.from_row(row, technology)}, technology)


@checked
def bias_mirror(reference_fingers, output_fingers, finger_width, length=0.13, dummies=2, clearance=1.0,
                ring_width=0.5, name="bias_mirror", tech=None):
    """1:N sg13_lv_nmos current mirror on one row, reference at the centre, inside a ptap ring.

    reference_fingers  fingers of the diode-connected reference (REF)
    output_fingers     fingers of the output device (OUT), a whole multiple N of the reference,
                       even so that half of it stands on either side
    finger_width       width of every finger, um
    length             gate length, um
    dummies            shorted dummy fingers at each end
    clearance, ring_width  row to the ring and ring width, um

    Ports REF, OUT and VSS. The dummies have gate, source and drain at VSS, and the netlist
    leaves them out, as LVS drops shorted devices. parameters gives the gate resistance of
    MREF and MOUT in ohm at 27 C, with the gate fed at the reference's drain strips, which
    join the two gate bars.
    """
    layout, cell, record = _draw(mirror.bias_mirror, name, tech, reference_fingers=reference_fingers,
                                 output_fingers=output_fingers, finger_width=finger_width, length=length,
                                 dummies=dummies, clearance=clearance, ring_width=ring_width)
    parameters = {"reference_fingers": len(record.fingers_of(mirror.REFERENCE)),
                  "output_fingers": len(record.fingers_of(mirror.OUTPUT)),
                  "finger_width": _um(finger_width), "length": _um(length),
                  "dummies": len(record.fingers_of(mirror.DUMMY)) // 2,
                  "clearance": _um(clearance), "ring_width": _um(ring_width)}
    devices = [_mos("MREF", "REF", "REF", "VSS", parameters["reference_fingers"], finger_width, length),
               _mos("MOUT", "OUT", "REF", "VSS", parameters["output_fingers"], finger_width, length)]
    technology = tech or techmodule.load()
    gates = gate.from_mirror(record, technology, {mirror.REFERENCE: "MREF", mirror.OUTPUT: "MOUT"})
    return _transistors("bias_mirror", layout, cell, ("REF", "OUT", "VSS"), parameters, devices, record, gates,
                        technology)


# ----------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------

@checked
def mim_array(rows=4, columns=4, unit_width=None, unit_length=None, capacitance=None,
              terminal_width=mim.TERMINAL_WIDTH_UM, name="mim_array", tech=None):
    """cap_cmim units in rows and columns with shared top and bottom plates.

    rows, columns   units up and across, 1 to 16 each
    unit_width      MIM width of one unit, um, on the 5 nm grid
    unit_length     MIM length of one unit, um; the width when left out
    capacitance     target of the whole array, F, instead of the unit sizes: square units whose
                    count comes closest by the kit model at cap_typ
    terminal_width  width of the PLUS and MINUS strips, um

    Ports PLUS (top plate, TopMetal1) and MINUS (bottom plate, Metal5). parameters gives the
    capacitance of the drawn units by the kit model at cap_typ, in F.
    """
    layout, cell, record = _draw(mim.mim_array, name, tech, rows=rows, columns=columns, unit_width=unit_width,
                                 unit_length=unit_length, capacitance=capacitance, terminal_width=terminal_width)
    parameters = {"rows": record.rows, "columns": record.columns, "unit_width": record.unit_width,
                  "unit_length": record.unit_length, "terminal_width": _um(terminal_width),
                  "capacitance": record.capacitance}
    devices = [Device("C1", mim.MODEL, ("PLUS", "MINUS"),
                      {"w": record.unit_width, "l": record.unit_length, "m": record.count})]
    return Primitive("mim_array", layout, cell, ("PLUS", "MINUS"), parameters, devices, record)


@checked
def rppd_resistor(width=None, length=None, resistance=None, segments=1, spacing=None, resistors=None,
                  clearance=1.0, ring_width=0.5, name="rppd_resistor", tech=None):
    """rppd resistors side by side inside a ptap ring, straight or folded on Metal1.

    One resistor takes width (um) and either length (um, of each segment) or resistance
    (ohm at res_typ and 27 C, end contacts included), with segments for a folded one, and
    has ports A, B and VSS. Several take resistors, a list of tables with those keys and a
    name each, and have ports NAME_A, NAME_B and VSS. spacing is the poly space between
    segments, um (the least by default).

    parameters gives each resistor's drawn segment length and total length (um) and its
    resistance by the kit model (ohm). The netlist gives a folded resistor as one rppd a
    segment (NAME_1, NAME_2 and so on), in series from A to B through the nodes of the Metal1
    joins (NAME_J1 and on, or J1 and on for a single resistor), so that it simulates the two
    end contacts of every segment. The kit's LVS deck extracts the same devices, and with its
    default series merge it also matches a schematic of one rppd of the total length.
    """
    layout, cell, record = _draw(rppd.rppd_resistor, name, tech, width=width, length=length,
                                 resistance=resistance, segments=segments, spacing=spacing, resistors=resistors,
                                 clearance=clearance, ring_width=ring_width)
    found, devices, ports = [], [], []
    for item in record["resistors"]:
        ends = sorted(item.terminals)
        found.append({"name": item.name, "width": item.width, "segment_length": item.segment_length,
                      "segments": item.segments, "spacing": item.spacing, "length": item.length,
                      "resistance": item.resistance})

        # one rppd a segment, A to B through the Metal1 joins
        base = item.name or "R1"
        names = [base] if item.segments == 1 else [f"{base}_{index}" for index in range(1, item.segments + 1)]
        prefix = f"{item.name}_" if item.name else ""
        nodes = [ends[0], *(f"{prefix}J{index}" for index in range(1, item.segments)), ends[1]]
        for index, instance in enumerate(names):
            devices.append(Device(instance, rppd.MODEL, (nodes[index], nodes[index + 1], "VSS"),
                                  {"w": item.width, "l": item.segment_length, "m": 1, "b": 0}))
        ports += ends
    parameters = {"resistors": found, "clearance": _um(clearance), "ring_width": _um(ring_width)}
    return Primitive("rppd_resistor", layout, cell, (*ports, "VSS"), parameters, devices, record)


# ----------------------------------------------------------------------
# Spiral and transformer
# ----------------------------------------------------------------------

def _inner(kind, inner_diameter, inductance, width, spacing, turns, technology, design=None):
    if design is not None:
        if inductance is not None:
            raise LayoutError(f"{design!r} and inductance can't be given together")
        return inner_diameter
    if inner_diameter is not None and inductance is not None:
        raise LayoutError("give one of inner_diameter and inductance, not both")
    if inductance is None:
        return inner_diameter
    # the model package reads the generator, so it is imported only here
    from russet.models import ModelError
    from russet.models import spiral as library
    try:
        return library.solve_inner_diameter(kind, inductance, width, spacing, turns, technology)
    except ModelError as error:
        raise LayoutError(f"{kind} of inductance {inductance!r} H: {error}") from None


def _figures(kind, record, technology):
    from russet.models import ModelError
    from russet.models import reading as library
    drawn = record.measured
    try:
        return library.figures(kind, drawn["w"], drawn["s"], drawn["d"], drawn["nr_r"], technology)
    except ModelError as error:
        return {"model": f"outside the model's fitted range: {error}"}


def _winding(kind, generator, device, model, ports, name, tech, sizes, inner_diameter, inductance, design):
    technology = tech or techmodule.load()
    inner = _inner(kind, inner_diameter, inductance, sizes["width"], sizes["spacing"], sizes["turns"], technology,
                   design)
    layout, cell, record = _draw(generator, name, technology, inner_diameter=inner, **sizes)
    drawn = record.measured
    parameters = {"width": drawn["w"], "spacing": drawn["s"], "inner_diameter": drawn["d"], "turns": drawn["nr_r"]}
    if kind == "transformer":
        parameters.update(secondary_width=record.secondary.width_um, secondary_turns=record.secondary.turns)
    parameters.update(_figures(kind, record, technology))
    devices = [Device(device, model, ports, dict(drawn))]
    return Primitive(kind, layout, cell, ports, parameters, devices, record)


@checked
def spiral(width=None, spacing=None, turns=None, inner_diameter=None, inductance=None, winding=None, name="spiral",
           tech=None):
    """Symmetric octagonal spiral on TopMetal2 with TopMetal1 crossings, in the kit's inductor2 marker.

    width, spacing   turn width and spacing, um, on the 5 nm grid (TM2.a, TM2.b, Slt.c.TM2)
    turns            whole turns
    inner_diameter   across the flats, um, on the 10 nm grid
    inductance       target, H, instead of inner_diameter: the inner diameter is solved in the
                     project's model library (the fitted summation over the drawn path)
    winding          a winding of the LNA's design point by name (ls, la, ln), instead of the sizes

    Ports LA, LB and VSS (substrate tie). parameters gives the drawn sizes, the model
    library's series inductance (H, at the ladders' compensation frequency) and DC resistance
    (ohm) at 27 C, and single_ended, the L and Q of the winding in place with its substrate
    branches at 1, 2.4, 5.2 and 8 GHz.
    """
    return _winding("spiral", inductor.spiral, "L1", "inductor2", ("LA", "LB", "VSS"), name, tech,
                    dict(width=width, spacing=spacing, turns=turns, winding=winding), inner_diameter, inductance,
                    winding)


@checked
def transformer(width=None, spacing=None, turns=None, inner_diameter=None, inductance=None, primary=None,
                name="transformer", tech=None):
    """Primary on TopMetal2 over a secondary on TopMetal1 with twice its turns, cold ends joined,
    in the kit's inductor3 marker.

    width, spacing, turns and inner_diameter (um) are the primary's; inductance (H) is the
    primary's target instead of inner_diameter, and primary names a primary of the LNA's
    design point (lp) instead of the sizes. The secondary fills the same annulus.

    Ports from left to right LA (secondary's hot end), LC (primary's hot end), LB (joined
    cold ends) and VSS. parameters gives the secondary's width and turns, the model library's
    series inductance and DC resistance of each winding and their coupling k, and the L and Q
    of each winding in place (primary_single_ended, secondary_single_ended).
    """
    return _winding("transformer", inductor.transformer, "T1", "inductor3", ("LA", "LC", "LB", "VSS"), name, tech,
                    dict(width=width, spacing=spacing, turns=turns, primary=primary), inner_diameter, inductance,
                    primary)


__all__ = ["Device", "LayoutError", "PRIMITIVES", "Primitive", "bias_mirror", "cascode_pair", "draw", "guard_ring",
           "mim_array", "parameter_names", "rppd_resistor", "spiral", "transformer"]

PRIMITIVES = {
    "cascode_pair":  cascode_pair,
    "guard_ring":    guard_ring,
    "bias_mirror":   bias_mirror,
    "mim_array":     mim_array,
    "rppd_resistor": rppd_resistor,
    "spiral":        spiral,
    "transformer":   transformer,
}


def parameter_names(primitive):
    """Size parameters of a primitive, in the order of its function."""
    return [key for key in inspect.signature(PRIMITIVES[primitive]).parameters if key not in ("name", "tech")]


def draw(primitive, name=None, tech=None, **parameters):
    """Any primitive by its name in PRIMITIVES, drawn under the top-cell name given."""
    if primitive not in PRIMITIVES:
        raise LayoutError(f"no primitive {primitive!r}; the primitives are {', '.join(PRIMITIVES)}")
    known = parameter_names(primitive)
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise LayoutError(f"{primitive}: unknown parameter {unknown[0]!r}; known: {', '.join(known)}")
    return PRIMITIVES[primitive](name=name or primitive, tech=tech, **parameters)
