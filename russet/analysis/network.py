# ======================================================================
# network.py  Nodal solver and checked values of the hand analysis
# ======================================================================

from russet import network as solver
from russet import values
from russet.analysis import AnalysisError

GROUND = solver.GROUND


def real(name, value, above=None, at_least=None, below=None, infinite=False):
    return values.real(name, value, above, at_least, below, infinite, error=AnalysisError)


def frequencies(value):
    return solver.frequencies(value, error=AnalysisError)


class Network(solver.Network):
    """The nodal solver, refusing with AnalysisError."""

    def __init__(self):
        super().__init__(error=AnalysisError)
