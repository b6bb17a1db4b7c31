# ======================================================================
# geometry.py  Drawn shapes of a cell, read back for tests
# ======================================================================

import klayout.db as db


def region(cell, technology, name):
    """Every shape of one layer in the cell and its children, empty when the layer is absent."""
    layer, datatype = technology.layer(name)
    index = cell.layout().find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
