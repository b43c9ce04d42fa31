"""Shapes, cuts and labels on a klayout.db cell, in um."""
import math

import klayout.db as db

from rfprimitives.layout.technology import LAYERS, RULES, VIAS, VIA_PITCH

class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def place(self, child, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def label(self, metal, text, x0, y0, x1, y1):
        """A port: pin shape and text on the metal, in this cell."""
        self.box(metal + ".pin", x0, y0, x1, y1)
        self.cell.shapes(self.layer(metal + ".text")).insert(db.DText(text, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    def cuts(self, name, x0, y0, x1, y1, size, pitch, margin, end_margin=None):
        """A centred array of square cuts inside a box, at least one; end_margin, if given, holds along y."""
        if end_margin is None:
            end_margin = margin
        columns, rows, row_pitch = cut_grid(name, x1 - x0, y1 - y0, size, pitch, margin, end_margin)
        # the first cut goes on the grid once and the rest at whole pitches from it, since
        # snapping each cut alone can round two neighbours apart and leave 5 nm less than the space
        left = _start(x0 + margin, x1 - margin, (columns - 1) * pitch + size)
        bottom = _start(y0 + end_margin, y1 - end_margin, (rows - 1) * row_pitch + size)
        size_nm, pitch_nm, row_pitch_nm = _nm(size), _nm(pitch), _nm(row_pitch)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch_nm
                y = bottom + row * row_pitch_nm
                self.box(name, x / 1000, y / 1000, (x + size_nm) / 1000, (y + size_nm) / 1000)
        return columns * rows

    def vias(self, lower, upper, x0, y0, x1, y1):
        """Via arrays from metal lower up to metal upper over a box that both metals cover."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        count = None
        margin = RULES["via_endcap"]
        for index in range(order.index(lower), order.index(upper)):
            metal = order[index]
            self.box(metal, x0, y0, x1, y1)
            made = self.cuts(VIAS[metal], x0, y0, x1, y1, RULES["via_size"], VIA_PITCH, margin)
            count = made if count is None else min(count, made)
        self.box(upper, x0, y0, x1, y1)
        return count


def cut_grid(name, width, height, size, pitch, margin, end_margin=None):
    """Columns, rows and row pitch of the cut array that cuts() draws in a box of width by height."""
    if end_margin is None:
        end_margin = margin
    columns = max(1, int(math.floor((width - 2 * margin - size) / pitch + 1e-9)) + 1)
    rows = max(1, int(math.floor((height - 2 * end_margin - size) / pitch + 1e-9)) + 1)
    row_pitch = pitch
    if name in ARRAY_SPACED and columns > 3 and rows > 3:
        # V1.b1 and Vn.b1 ask for the wider space in one direction of a large array
        row_pitch = size + RULES["via_array_space"]
        rows = max(1, int(math.floor((height - 2 * end_margin - size) / row_pitch + 1e-9)) + 1)
    return columns, rows, row_pitch


# cuts whose arrays of more than 3 by 3 take the wider space
ARRAY_SPACED = ("Via1", "Via2", "Via3", "Via4")


# the kit's manufacturing grid, in nm
GRID_NM = 5


def snap(value, grid=0.005):
    return round(value / grid) * grid


def _nm(value):
    """A length in um as whole nm; a length off the grid is a drawing fault."""
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID_NM} nm grid")
    return nm


def _start(low, high, extent):
    """First cut's edge in nm, on the grid, the array centred between low and high and kept inside them."""
    first = math.ceil(low * 1000 / GRID_NM - 1e-6) * GRID_NM
    last = math.floor(high * 1000 / GRID_NM + 1e-6) * GRID_NM
    slack = last - first - _nm(extent)
    if slack >= 0:
        return first + slack // (2 * GRID_NM) * GRID_NM
    # one cut in a box too small for it, centred as before
    return round(((low + high) / 2 - extent / 2) * 1000 / GRID_NM) * GRID_NM
