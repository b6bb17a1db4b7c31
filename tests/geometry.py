# ======================================================================
# geometry.py  Drawn shapes of a cell, read back for tests
# ======================================================================

import klayout.db as db

NM = 1000


def region(cell, technology, name):
    """Every shape of one layer in the cell and its children, empty when the layer is absent."""
    layer, datatype = technology.layer(name)
    index = cell.layout().find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def deck_reading(cell, technology):
    """w, s, d (um) and nr_r read off the drawn geometry as calc_ind_params of the kit's LVS deck does.

    w and s are the least width and space of TopMetal2 inside IND with projection metrics,
    nr_r the number of its pieces, and d the top edge of the TopMetal extent (the edge
    that touches no edge that touches a pin) less n w and (n - 1) s on each side.
    """
    marker = region(cell, technology, "IND").merged()
    core = ((region(cell, technology, "TopMetal2") + region(cell, technology, "TopMetal1")) & marker).merged()
    ports = (region(cell, technology, "IND.pin") & core).interacting(marker.edges())
    pieces = (region(cell, technology, "TopMetal2") & core).merged()
    longest = max(edge.length() for edge in marker.edges().each())
    widths = [pair.distance() for pair in
              pieces.width_check(longest, False, db.Metrics.Projection, None, 10).each() if pair.distance()]
    spaces = [pair.distance() for pair in pieces.space_check(longest, False, db.Metrics.Projection).each()]
    extent = core.extents().edges()
    remaining = extent.not_interacting(extent.interacting(ports))
    turns = pieces.count()
    width, space = min(widths), min(spaces)
    inner = remaining.length() - 2 * (turns - 1) * space - 2 * turns * width
    return {"w": width / NM, "s": space / NM, "d": inner / NM, "nr_r": turns}, ports.count(), core.count()


def build(kind, parameters):
    """Layout and top cell of a primitive drawn through russet.layout."""
    from russet import layout as library
    drawn = library.draw(kind, **parameters)
    return drawn.layout, drawn.cell


def cell_parameters(path, cell):
    """Parameters of a test cell's table, without its primitive key."""
    from russet.layout import build as buildmodule
    return buildmodule.read_cell(path, cell)[1]
