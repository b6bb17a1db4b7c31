# ======================================================================
# __init__.py  Hand analysis of the dual-band LNA
# ======================================================================


class AnalysisError(ValueError):
    pass
