# ======================================================================
# canvas.py  Drawing helpers on klayout.db cells
# ======================================================================

import math

import klayout.db as db

from russet import tech as techmodule

GRID_UM = 0.005
DBU_UM  = 0.001


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def snap_down(value):
    return round(math.floor(value / GRID_UM + 1e-9) * GRID_UM, 6)


def layout_for(layout, generator):
    """The layout to draw in. A layout made here would be freed on return, and with it the cell."""
    if layout is None:
        raise LayoutError(f"{generator}: pass the layout to draw in, or call russet.layout.{generator}, "
                          "which keeps its own")
    return layout


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


class Canvas:

    def __init__(self, cell, tech=None):
        self.cell = cell
        self.layout = cell.layout()
        self.tech = tech or techmodule.load()
        self._indexes = {}

    def index(self, name):
        if name not in self._indexes:
            layer, datatype = self.tech.layer(name)
            self._indexes[name] = self.layout.layer(layer, datatype)
        return self._indexes[name]

    def rule(self, name):
        return self.tech.rule(name)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.index(layer)).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def ring(self, layer, outer, width):
        x1, y1, x2, y2 = outer
        region = db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU_UM))
        region -= db.Region(db.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(DBU_UM))
        self.cell.shapes(self.index(layer)).insert(region)

    def label(self, metal, text, x, y, pin_box=None):
        self.cell.shapes(self.index(f"{metal}.text")).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        if pin_box is not None:
            self.box(f"{metal}.pin", *pin_box)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        # fill a box with square cuts, centred, as many as fit
        pitch = size + space
        columns = int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1
        rows = int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1
        if columns < 1 or rows < 1:
            raise LayoutError(f"no {layer} cut of {size} um fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        start_x = snap(x1) + snap_down((x2 - x1 - (columns - 1) * pitch - size) / 2)
        start_y = snap(y1) + snap_down((y2 - y1 - (rows - 1) * pitch - size) / 2)
        placed = []
        for column in range(columns):
            for row in range(rows):
                left = start_x + column * pitch
                bottom = start_y + row * pitch
                placed.append(self.box(layer, left, bottom, left + size, bottom + size))
        return placed
