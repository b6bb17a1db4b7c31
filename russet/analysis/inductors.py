# ======================================================================
# inductors.py  Readings of the spiral and transformer model
# ======================================================================

import argparse
import sys

import numpy

from russet import tech
from russet.analysis import AnalysisError, winding
from russet.layout.canvas import LayoutError
from russet.models import ModelError, drawn
from russet.models import winding as sheet_model
from russet.models.reading import model
from russet.models.spiral import BANDS_HZ, CENTRE_HZ, LOWER, PRIMARY, SECONDARY, fit_error, ladder, lna_windings, shunt

COMMAND = "python3 -m russet.analysis.inductors"

STUDY_HZ          = (0.5e9, 1e9, 2.4e9, 5.2e9, 8e9, 10e9)
RESONANCE_SPAN_HZ = (0.5e9, 10e9)
RESONANCE_STEP_HZ = 10e6
STUDY_TEMPS_C     = (27.0, 125.0)
KIT_MISS          = 0.15


# ----------------------------------------------------------------------
# Kit's estimate
# ----------------------------------------------------------------------

def kit_comparison(technology=None):
    """The model against the inductance and resistance that the kit's cells carry, at their defaults.

    The kit's cells hold lEstim and rEstim as fixed defaults, so the comparison is made
    at each cell's default geometry, on the inductor2 model of that winding. The
    inductance is taken at the band centre and at the lowest study frequency.
    """
    technology = technology or tech.load()
    rows = []
    for estimate in winding.kit_estimates(technology):
        parameters = dict(w=estimate["width_um"] * 1e-6, s=estimate["spacing_um"] * 1e-6,
                          d=estimate["inner_um"] * 1e-6, nr_r=estimate["turns"])
        item = model("inductor2", technology, **parameters)
        try:
            model(estimate["cell"], technology, **parameters)
            refusal = None
        except ModelError as error:
            refusal = str(error)
        readings = {frequency: item.reading(frequency) for frequency in (STUDY_HZ[0], CENTRE_HZ)}
        rows.append(dict(estimate, model=item, readings=readings, refusal=refusal,
                         resistance_dc=item.values["rdc"],
                         ratios={frequency: reading.inductance / estimate["inductance"]
                                 for frequency, reading in readings.items()}))
    return rows


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def _study_models(technology):
    instances = lna_windings(technology=technology)
    return {name: (instance, model(instance.cell, technology, **instance.parameters))
            for name, instance in instances.items()}


def resonance(item, port=0, temp_c=27.0, shunt=True):
    """Lowest frequency in RESONANCE_SPAN_HZ where a port's reactance falls through zero, or None.

    With shunt the winding is read in place (single_ended()), otherwise as the series cell alone.
    """
    points = numpy.arange(*RESONANCE_SPAN_HZ, RESONANCE_STEP_HZ)
    reactance = [complex(item.impedance(point, temp_c, True, shunt)[port, port]).imag for point in points]
    for index in range(1, len(points)):
        if reactance[index - 1] > 0 >= reactance[index]:
            low, high = points[index - 1], points[index]
            return low + (high - low) * reactance[index - 1] / (reactance[index - 1] - reactance[index])
    return None


def study(technology=None):
    technology = technology or tech.load()
    lines = []

    lines.append("Skin-effect ladder, resistance against the single-face skin factor of each layer")
    lines.append(f"{'layer':<10} {'corners (GHz)':<24} {'weights':<24} {'max':>6} {'2.4G':>7} {'5.2G':>7} "
                 f"{'L/R at centre':>14}")
    for layer in (PRIMARY, SECONDARY, LOWER[SECONDARY]):
        fit = ladder(layer, technology)
        lines.append(f"{layer:<10} {' '.join(f'{corner / 1e9:.3f}' for corner in fit.corners):<24} "
                     f"{' '.join(f'{weight:.4f}' for weight in fit.weights):<24} {fit.error:>6.2%} "
                     f"{fit_error(layer, BANDS_HZ[0], technology):>+7.2%} "
                     f"{fit_error(layer, BANDS_HZ[1], technology):>+7.2%} "
                     f"{fit.inductance(CENTRE_HZ) * 1e12:>10.2f}pH/ohm")

    models = _study_models(technology)
    lines.append("")
    lines.append("LNA windings, instance parameters and element values at 27 C")
    lines.append(f"{'name':<5} {'cell':<10} {'w':>6} {'s':>5} {'d':>8} {'n':>2} {'L sheet':>9} {'L sum':>9} "
                 f"{'L main':>9} {'R sheet':>8} {'R path':>8} {'R metal':>8} {'R below':>8} {'R vias':>7} "
                 f"{'C turns':>8} {'C under':>8}")
    for name, (instance, item) in models.items():
        found = item.values
        parameters = instance.parameters
        prefixes = ["p", "s"] if instance.cell == "inductor3" else [""]
        for prefix in prefixes:
            label = name if prefix in ("", "p") else instance.secondary
            width = parameters["w"] * 1e6 if prefix != "s" else found["wsecond"]
            turns = parameters["nr_r"] if prefix != "s" else int(found["nsecond"])
            lines.append(f"{label:<5} {instance.cell:<10} {width:>6.3f} {parameters['s'] * 1e6:>5.2f} "
                         f"{parameters['d'] * 1e6:>8.3f} {turns:>2d} {found[prefix + 'lsheet'] * 1e9:>7.4f}nH "
                         f"{found[prefix + 'lsum'] * 1e9:>7.4f}nH {found[prefix + 'lmain'] * 1e9:>7.4f}nH "
                         f"{found[prefix + 'rsheet']:>8.4f} {found[prefix + 'rdc']:>8.4f} "
                         f"{found[prefix + 'rmain']:>8.4f} {found[prefix + 'rlower']:>8.4f} "
                         f"{found[prefix + 'rvias']:>7.4f} "
                         f"{found[prefix + 'cturns'] * 1e15:>6.2f}fF {found[prefix + 'cunder'] * 1e15:>6.2f}fF")
        if instance.cell == "inductor3":
            lines.append(f"{name:<5} k {found['coupling']:.4f} (current sheet {found['ksheet']:.4f}), between the "
                         f"windings {found['chot'] * 1e15:.1f} fF LC-LA, {found['cpcold'] * 1e15:.1f} fF LC-LB, "
                         f"{found['cscold'] * 1e15:.1f} fF LA-LB (plate value of the overlap "
                         f"{found['cstack'] * 1e15:.1f} fF)")

    lines.append("")
    lines.append("Summation over the drawn path, recomputed, against the current sheet and the model's series "
                 "branch at 27 C")
    lines.append(f"{'name':<5} {'L sum':>9} {'L sheet':>9} {'sheet/sum':>9} {'L 2.4G':>9} {'L 5.2G':>9} "
                 f"{'R path':>8} {'R sheet':>8} {'path/sheet':>10}")
    for name, (instance, item) in models.items():
        sizes = [instance.parameters[key] * 1e6 for key in ("w", "s", "d")] + [instance.parameters["nr_r"]]
        kind = "transformer" if instance.cell == "inductor3" else "spiral"
        summed = drawn.figures(kind, *sizes, technology)
        ports = [("winding", name, "", 0)] if kind == "spiral" else \
            [("primary", name, "p", 0), ("secondary", instance.secondary, "s", 1)]
        for role, label, prefix, port in ports:
            inductance = summed.inductance[role]
            readings = [item.reading(frequency, 27.0, False, port).inductance for frequency in BANDS_HZ]
            path = summed.resistance[role].total
            sheet_value = item.values[prefix + "lsheet"]
            lines.append(f"{label:<5} {inductance * 1e9:>7.4f}nH {sheet_value * 1e9:>7.4f}nH "
                         f"{sheet_value / inductance:>9.4f} {readings[0] * 1e9:>7.4f}nH {readings[1] * 1e9:>7.4f}nH "
                         f"{path:>8.4f} {item.values[prefix + 'rsheet']:>8.4f} "
                         f"{path / item.values[prefix + 'rsheet']:>10.4f}")
        if kind == "transformer":
            lines.append(f"{name:<5} k from the summation {summed.coupling:.4f}, model at the band centre "
                         f"{item.coupling(CENTRE_HZ):.4f}")

    lines.append("")
    lines.append("Shunt cells at 27 C: oxide C, substrate R and silicon C of each branch, "
                 "and the design point's oxide C of each winding")
    for name, (instance, item) in models.items():
        elements = shunt(f"{instance.cell}_shunt", technology, **instance.parameters)
        parts = []
        for tag in ("a", "c", "b"):
            if f"Cox{tag}" in elements:
                parts.append(f"L{tag.upper()} {elements[f'Cox{tag}'] * 1e15:.1f} fF / "
                             f"{elements[f'Rsub{tag}']:.0f} ohm / {elements[f'Csi{tag}'] * 1e15:.1f} fF")
        points = [(label, shunt_capacitance(spiral, technology))
                  for label, spiral in zip((name, instance.secondary), item.spirals.values())]
        lines.append(f"{name:<5} " + ",  ".join(parts) + ";  design point "
                     + ", ".join(f"{label} {value * 1e15:.1f} fF" for label, value in points))

    for temp_c in STUDY_TEMPS_C:
        lines.append("")
        lines.append(f"L, R and Q of the model at {temp_c:g} C: in place (series and shunt cell, LB and SUB grounded), "
                     f"the series cell alone against LB, and its series branch; the other winding of T1 open")
        lines.append(f"{'name':<5} {'f GHz':>6} {'L place':>8} {'R place':>8} {'Q place':>7} {'L cell':>8} "
                     f"{'R cell':>8} {'Q cell':>7} {'L series':>9} {'R series':>9} {'Q series':>9} {'Q sheet':>7}")
        for name, (instance, item) in models.items():
            ports = [(name, 0, item.spirals["primary"])]
            if instance.cell == "inductor3":
                ports.append((instance.secondary, 1, item.spirals["secondary"]))
            for label, port, spiral in ports:
                for frequency in STUDY_HZ:
                    place = item.single_ended(frequency, temp_c, port)
                    full = item.reading(frequency, temp_c, True, port)
                    series = item.reading(frequency, temp_c, False, port)
                    hand = sheet_model.quality(spiral, frequency, temp_c)
                    lines.append(f"{label:<5} {frequency / 1e9:>6.1f} {place.inductance * 1e9:>8.4f} "
                                 f"{place.resistance:>8.3f} {place.quality:>7.2f} {full.inductance * 1e9:>8.4f} "
                                 f"{full.resistance:>8.3f} {full.quality:>7.2f} {series.inductance * 1e9:>9.4f} "
                                 f"{series.resistance:>9.3f} {series.quality:>9.2f} {hand:>7.2f}")
            if instance.cell == "inductor3":
                lines.append(f"{name:<5} coupling of the series windings at "
                             + ", ".join(f"{frequency / 1e9:g} GHz {item.coupling(frequency, temp_c):.4f}"
                                         for frequency in (BANDS_HZ[0], CENTRE_HZ, BANDS_HZ[1])))
            for shunted, label in ((True, "in place"), (False, "series cell alone")):
                resonances = [resonance(item, port, temp_c, shunted) for port in range(len(item.ports))]
                lines.append(f"{name:<5} first resonance below {RESONANCE_SPAN_HZ[1] / 1e9:g} GHz, {label}, "
                             f"other winding open: "
                             + ", ".join("none" if found is None else f"{found / 1e9:.2f} GHz" for found in resonances))

    lines.append("")
    lines.append("Kit's estimate against the model (inductor2 network of the same winding, 27 C)")
    lines.append(f"{'cell':<10} {'w/s/d um':<16} {'n':>2} {'L kit':>8} {'L 0.5G':>8} {'ratio':>6} {'L centre':>9} "
                 f"{'ratio':>6} {'R kit':>7} {'R dc':>7} {'ratio':>6}  {'inductor3 model':<}")
    for row in kit_comparison(technology):
        low, centre = row["readings"][STUDY_HZ[0]], row["readings"][CENTRE_HZ]
        sizes = f"{row['width_um']:g}/{row['spacing_um']:g}/{row['inner_um']:g}"
        lines.append(f"{row['cell']:<10} {sizes:<16} {row['turns']:>2d} {row['inductance'] * 1e12:>6.1f}pH "
                     f"{low.inductance * 1e12:>6.1f}pH {row['ratios'][STUDY_HZ[0]]:>6.3f} "
                     f"{centre.inductance * 1e12:>7.1f}pH {row['ratios'][CENTRE_HZ]:>6.3f} "
                     f"{row['resistance']:>7.3f} {row['resistance_dc']:>7.3f} "
                     f"{row['resistance_dc'] / row['resistance']:>6.3f}  "
                     f"{'builds' if row['refusal'] is None else 'refused: ' + row['refusal']}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Oxide capacitance
# ----------------------------------------------------------------------

def shunt_capacitance(item, technology=None):
    """Capacitance (F) of a winding to the substrate, its drawn area over the oxide below (Yue and Wong)."""
    technology = technology or tech.load()
    height_um, permittivity = technology.stack.below(item.layer)
    area = item.length_um * item.width_um * 1e-12
    return 8.8541878128e-12 * permittivity * area / (height_um * 1e-6)



# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the spiral model study.")
    parser.parse_args(argv)
    try:
        print(study())
    except (ModelError, AnalysisError, LayoutError, tech.KitError) as error:
        print(f"inductors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
