# ======================================================================
# __init__.py  SPICE models of the drawn primitives
# ======================================================================


class ModelError(ValueError):
    pass
