# ======================================================================
# input.py  Degenerated and transformer-coupled input networks
# ======================================================================

import math

import numpy

from russet.analysis import AnalysisError
from russet.analysis.network import frequencies, real


def _laplace(frequency):
    array = frequencies(frequency)
    return 2j * math.pi * array, array.ndim == 0


def _result(value, scalar):
    return complex(value) if scalar else value


def _device(gm, cgs, ls, cd, rls):
    return (real("gm", gm, above=0.0), real("cgs", cgs, above=0.0), real("ls", ls, above=0.0),
            real("cd", cd, at_least=0.0), real("rls", rls, at_least=0.0))


def _windings(lp, lsec, k, rlp, rlsec):
    lp = real("lp", lp, above=0.0)
    lsec = real("lsec", lsec, above=0.0)
    k = real("k", k)
    if not 0 < k < 1:
        raise AnalysisError(f"k={k:g} is outside 0 < k < 1")
    return lp, lsec, k * math.sqrt(lp * lsec), real("rlp", rlp, at_least=0.0), real("rlsec", rlsec, at_least=0.0)


def _gate(s, gm, ct, ls, rls):
    # Zt of equation 10 with Ct = Cgs + CD. The loss of LS is scaled by gm / sCt as well,
    # so it adds a capacitive term besides its own resistance.
    degeneration = s * ls + rls
    return 1.0 / (s * ct) + degeneration * (1.0 + gm / (s * ct))


# ----------------------------------------------------------------------
# Inductively degenerated device (chapter 2)
# ----------------------------------------------------------------------

def degenerated_impedance(frequency, gm, cgs, ls, lg=0.0, cd=0.0, rls=0.0):
    """Impedance into the gate, equation 2 (with LG) and equation 10 (with CD across Cgs)."""
    s, scalar = _laplace(frequency)
    gm, cgs, ls, cd, rls = _device(gm, cgs, ls, cd, rls)
    lg = real("lg", lg, at_least=0.0)
    return _result(s * lg + _gate(s, gm, cgs + cd, ls, rls), scalar)


def match_resistance(gm, cgs, ls, cd=0.0):
    """Rt = gm LS / (Cgs + CD), equations 3 and 12."""
    gm, cgs, ls, cd, _ = _device(gm, cgs, ls, cd, 0.0)
    return gm * ls / (cgs + cd)


def resonance_frequency(cgs, ls, lg=0.0, cd=0.0):
    """Series resonance of LG + LS with Cgs + CD in Hz, equation 4."""
    _, cgs, ls, cd, _ = _device(1.0, cgs, ls, cd, 0.0)
    lg = real("lg", lg, at_least=0.0)
    return 1.0 / (2 * math.pi * math.sqrt((lg + ls) * (cgs + cd)))


def effective_transconductance(frequency, gm, cgs, ls, rs=50.0, cd=0.0):
    """Gm = gm / (w0 (Rs + Rt) Ct) at the resonance w0 of equation 4, equation 8."""
    omega = 2 * math.pi * frequencies(frequency)
    gm, cgs, ls, cd, _ = _device(gm, cgs, ls, cd, 0.0)
    rs = real("rs", rs, above=0.0)
    value = gm / (omega * (rs + gm * ls / (cgs + cd)) * (cgs + cd))
    return float(value) if value.ndim == 0 else value


# ----------------------------------------------------------------------
# Transformer-coupled input (chapter 3)
# ----------------------------------------------------------------------

def _transformer(frequency, lp, lsec, k, gm, cgs, ls, cd, rlp, rlsec, rls):
    s, scalar = _laplace(frequency)
    gm, cgs, ls, cd, rls = _device(gm, cgs, ls, cd, rls)
    lp, lsec, mutual, rlp, rlsec = _windings(lp, lsec, k, rlp, rlsec)
    ct = cgs + cd
    rt = gm * ls / ct

    # equation 11 over a common denominator, the losses folded into its coefficients
    denominator = (1 + gm * rls) + s * ct * (rlsec + rls + rt) + s ** 2 * ct * (lsec + ls)
    numerator = (s * lp + rlp) * denominator - s ** 3 * ct * mutual ** 2
    return s, scalar, mutual, numerator, denominator


def transformer_impedance(frequency, lp, lsec, k, gm, cgs, ls, cd=0.0, rlp=0.0, rlsec=0.0, rls=0.0):
    """Zin at the primary with the secondary into the gate, equation 11 with winding losses."""
    s, scalar, mutual, numerator, denominator = _transformer(frequency, lp, lsec, k, gm, cgs, ls, cd,
                                                             rlp, rlsec, rls)
    return _result(numerator / denominator, scalar)


def transformer_gain(frequency, lp, lsec, k, gm, cgs, ls, cd=0.0, rlp=0.0, rlsec=0.0, rls=0.0):
    """vgs / v(primary), equation 14 with winding losses."""
    s, scalar, mutual, numerator, denominator = _transformer(frequency, lp, lsec, k, gm, cgs, ls, cd,
                                                             rlp, rlsec, rls)
    return _result(s * mutual / numerator, scalar)


# ----------------------------------------------------------------------
# Input with shunt capacitors (chapter 4)
# ----------------------------------------------------------------------

def _dual_band(frequency, lp, lsec, k, c1, c2, gm, cgs, ls, cd, cg, rb, rlp, rlsec, rls):
    s, scalar = _laplace(frequency)
    gm, cgs, ls, cd, rls = _device(gm, cgs, ls, cd, rls)
    lp, lsec, mutual, rlp, rlsec = _windings(lp, lsec, k, rlp, rlsec)
    c1 = real("c1", c1, at_least=0.0)
    c2 = real("c2", c2, at_least=0.0)
    cg = real("cg", cg, above=0.0, infinite=True)
    rb = real("rb", rb, above=0.0, infinite=True)
    ct = cgs + cd

    gate = _gate(s, gm, ct, ls, rls)
    biased = gate if math.isinf(rb) else gate * rb / (gate + rb)
    block = 0.0 if math.isinf(cg) else 1.0 / (s * cg)
    zx = block + biased                                          # equation 21, rewritten
    zn = zx / (1 + s * c2 * zx)                                  # equation 20
    zi = s * lp + rlp - s ** 2 * mutual ** 2 / (s * lsec + rlsec + zn)    # equation 19
    zin = zi / (1 + s * c1 * zi)                                 # equation 18

    secondary = s * mutual * zn / ((s * lsec + rlsec + zn) * zi)
    gain = secondary * biased / zx / (s * ct * gate)
    return scalar, zin, gain


def dual_band_impedance(frequency, lp, lsec, k, c1, c2, gm, cgs, ls, cd=0.0, cg=numpy.inf, rb=numpy.inf,
                        rlp=0.0, rlsec=0.0, rls=0.0):
    """Zin at RFIN with C1, C2, CG and RB, equations 18 to 21 (CG infinite is a short, RB infinite open)."""
    scalar, zin, _ = _dual_band(frequency, lp, lsec, k, c1, c2, gm, cgs, ls, cd, cg, rb, rlp, rlsec, rls)
    return _result(zin, scalar)


def dual_band_gain(frequency, lp, lsec, k, c1, c2, gm, cgs, ls, cd=0.0, cg=numpy.inf, rb=numpy.inf,
                   rlp=0.0, rlsec=0.0, rls=0.0):
    """vgs / v(RFIN) of the same network."""
    scalar, _, gain = _dual_band(frequency, lp, lsec, k, c1, c2, gm, cgs, ls, cd, cg, rb, rlp, rlsec, rls)
    return _result(gain, scalar)

