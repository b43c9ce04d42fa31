"""cap_cmim array: kit cmim units at one pitch with common top and bottom plates.

The units stand in rows and columns with the same MIM gap between every
pair of neighbours. The bottom plates of a row are joined by one Metal5
strip and the top plates by one TopMetal1 strip, so no metal grows into a
sheet. Right of the array a Metal5 bus joins the rows' bottom strips, and a
TopMetal1 bus of the same width runs over it and joins their top strips.
The stacked buses run down over the ptap ring to the cell's lower edge,
where BOTTOM and TOP are labelled one over the other. The current to and
from every unit thus runs in TopMetal1 over its return in Metal5, and the
loop closes inside the cell.

With a dummy ring, a ring of dummy units at the same pitch surrounds the
array, and the buses run in the column gap between the array and the
ring's right column, which the gap is made wide enough to hold. Each dummy
ties its top plate to its own Metal5 by TopVia1 outside the MIM, and a via
stack takes that Metal5 down to the ptap ring's Metal1 on VSS.
"""
import math
from dataclasses import dataclass

import klayout.db as db

from rfprimitives.layout import guard_ring, kit, passives, straps
from rfprimitives.layout.devices import DeviceDrawing, LayoutError, new_cell
from rfprimitives.layout.technology import GRID, LAYERS, METALS, RULES
from rfprimitives.records import RecordError, count, current_a, flag, length_um, quantity

# SG13G2 Layout Rules, sections 5.17, 5.21, 5.22, 6.11 and 7.3 (um)
MIM_SPACE = 0.60                 # MIM.b
METAL5_ENCLOSURE = 0.60          # MIM.c
TOPMETAL_TO_MIM = 0.60           # MIM.e
# Mn.f, as row strips are wider than 10 um and run side by side
METAL5_SPACE = 0.60
TOPMETAL_WIDTH = 1.64            # TM1.a
TOPMETAL_SPACE = 1.64            # TM1.b
TOPVIA_SIZE = 0.42               # TV1.a
TOPVIA_SPACE = 0.42              # TV1.b
TOPVIA_TOPMETAL_ENCLOSURE = 0.42  # TV1.d
# Slt.c; slits are not drawn, so no piece of metal may be wider
METAL_WIDTH_MAX = 30.0

# Magic's rules keep Via4 0.81 um from a MIM, and TopVia1 1.117 um from
# Vmim, which the PCell sets at least MIM.d inside the MIM; 0.81 meets both
VIA_TO_MIM = 0.81

# in um
METAL5_BUS_MIN = 1.0
PTAP_WIDTH = 0.40
# dummy MIM to the ptap ring, room for the TopVia1 row and clear of it
RING_GAP = 1.40
# without dummies, drawn metal to the ptap ring
CONTENT_MARGIN = 1.0
PIN_LENGTH = 1.0

# the port loop: TOP and BOTTOM labels at most this far apart, and each bus at
# least this share of its area over or under the other
LOOP_LABEL_DISTANCE_MAX = 2.0
LOOP_COVER_MIN = 0.9


KIND = "cap_cmim_array"
PORTS = ("TOP", "BOTTOM", "VSS")
# the library draws no slits, so the 0.6 um Metal5 rim round a unit keeps the
# bottom plate within Slt.c's 30 um, and below 2.40 um the kit's cmim PCell
# draws a 1.26 um top plate, under TM1.a; a unit's area then lies well within
# MIM.f and MIM.g
MIM_UNIT = {
    "width": length_um(2.40, 28.8, "where the kit's cmim PCell draws its top plate under TM1.a",
                       "where the bottom plate would need slits (Slt.c)"),
    "length": length_um(2.40, 28.8, "where the kit's cmim PCell draws its top plate under TM1.a",
                        "where the bottom plate would need slits (Slt.c)"),
}
# the nearest whole number of units lies within this of the target
CAPACITANCE_TOLERANCE = 0.02
# MIM.gR of the SG13G2 Layout Rules, the most MIM a chip may hold, in um2; the kit's deck counts it
# over every cell of a run, so an array alone beyond it can never be placed
MIM_AREA_MAX = 174800.0
FIELDS = {
    # the capacitance the driver plans, in farads
    "target": quantity("F", 1e-9),
    "unit": MIM_UNIT,
    "rows": count(1, 20),
    "columns": count(1, 20),
    # a ring of dummy units round the array, plates on VSS
    "dummy_ring": flag,
    # the largest DC or RMS RF current through the plates
    "current": current_a(0.1),
}


def check(path, record):
    """The nearest whole number of units to the target, within the tolerance."""
    unit = record["unit"]
    each = passives.cmim_unit_f(unit["width"], unit["length"])
    units = record["rows"] * record["columns"]
    nearest = max(1, round(record["target"] / each))
    if units != nearest:
        raise RecordError(path, "rows", f"{units} units of {each * 1e15:.2f} fF; the nearest whole number to "
                          f"{record['target'] * 1e12:g} pF is {nearest}")
    total = units * each
    if abs(total / record["target"] - 1) > CAPACITANCE_TOLERANCE:
        raise RecordError(path, "unit", f"{units} units give {total * 1e12:.4g} pF, more than "
                          f"{CAPACITANCE_TOLERANCE * 100:g} percent from {record['target'] * 1e12:g} pF")
    drawn = (record["rows"] + 2) * (record["columns"] + 2) if record["dummy_ring"] else units
    area = drawn * unit["width"] * unit["length"]
    if area > MIM_AREA_MAX + 1e-6:
        raise RecordError(path, "rows", f"{drawn} units draw {area:.0f} um2 of MIM, above the {MIM_AREA_MAX:g} um2 "
                          "that a chip may hold (MIM.gR)")


def ports(record):
    return PORTS


def build(record):
    return new_cell(record, CapArrayDrawing)


def drawing(record):
    """The drawing object of a record, drawn, for its straps and placement."""
    layout = db.Layout()
    layout.dbu = 0.001
    result = CapArrayDrawing(record, layout, layout.create_cell(record["cell"]))
    result.draw()
    return result


def ceil_grid(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def ring_positions(rows, columns):
    """Row, column and outward direction of each dummy round an array of rows by columns."""
    found = []
    for column in range(-1, columns + 1):
        found.append((-1, column, "down"))
        found.append((rows, column, "up"))
    for row in range(rows):
        found.append((row, -1, "left"))
        found.append((row, columns, "right"))
    return found


def wide_metal(layout, cell, limit=METAL_WIDTH_MAX):
    """Metals of the flattened cell with a piece wider than limit, found by shrinking by half of it."""
    half = round(limit / 2 / layout.dbu)
    found = []
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.sized(-half).is_empty():
            found.append(metal)
    return found


def mim_boxes(layout, cell):
    """Each MIM of the flattened cell as a box in um; a MIM that is no rectangle is refused."""
    index = layout.find_layer(*LAYERS["MIM"])
    if index is None:
        raise LayoutError(f"{cell.name}: no MIM layer")
    boxes = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        if not polygon.is_box():
            raise LayoutError(f"{cell.name}: MIM at {polygon.bbox().to_dtype(layout.dbu)} is not a rectangle")
        boxes.append(polygon.bbox().to_dtype(layout.dbu))
        shapes.next()
    return boxes


def nearest_spaces(boxes):
    """Space from each box to the nearest other box, corner to corner where they lie diagonally."""
    if len(boxes) < 2:
        raise LayoutError(f"{len(boxes)} MIM, no space to measure")
    spaces = []
    for index, box in enumerate(boxes):
        least = None
        for other_index, other in enumerate(boxes):
            if other_index == index:
                continue
            dx = max(0.0, other.left - box.right, box.left - other.right)
            dy = max(0.0, other.bottom - box.top, box.bottom - other.top)
            space = math.hypot(dx, dy)
            least = space if least is None else min(least, space)
        spaces.append(least)
    return spaces


def port_label(layout, cell, metal, text):
    """Position, in database units, of the one label text on the metal's text layer of the flattened cell."""
    index = layout.find_layer(*LAYERS[metal + ".text"])
    found = []
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == text:
                found.append(shapes.trans() * db.Point(shape.text.x, shape.text.y))
            shapes.next()
    if len(found) != 1:
        raise LayoutError(f"{cell.name}: {len(found)} {text} labels on {metal}, not one")
    return found[0]


def port_metal(layout, cell, metal, text):
    """The merged metal under a port's label, with the label's position."""
    position = port_label(layout, cell, metal, text)
    index = layout.find_layer(*LAYERS[metal])
    region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    under = region.interacting(db.Region(db.Box(position, position).enlarged(1, 1)))
    if under.is_empty():
        raise LayoutError(f"{cell.name}: {text} label on no {metal}")
    return under, position


@dataclass
class PortLoop:
    label_distance: float
    top_cover: float
    bottom_cover: float


def port_loop(layout, cell):
    """How closely the TOP and BOTTOM buses run together outside the array.

    The array is the box round every MIM under TOP's TopMetal1, enlarged by
    the bottom plates' enclosure. Outside it, top_cover is the share of TOP's
    TopMetal1 area that lies over BOTTOM's Metal5, and bottom_cover the share
    of BOTTOM's Metal5 under TOP's TopMetal1.
    """
    top, top_at = port_metal(layout, cell, "TopMetal1", "TOP")
    bottom, bottom_at = port_metal(layout, cell, "Metal5", "BOTTOM")
    index = layout.find_layer(*LAYERS["MIM"])
    mims = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    covered = mims.interacting(top)
    if covered.is_empty():
        raise LayoutError(f"{cell.name}: TOP covers no MIM")
    enclosure = round(METAL5_ENCLOSURE / layout.dbu)
    array = db.Region(covered.bbox().enlarged(enclosure, enclosure))
    top_bus, bottom_bus = top - array, bottom - array
    if top_bus.is_empty() or bottom_bus.is_empty():
        raise LayoutError(f"{cell.name}: no TOP or BOTTOM bus outside the array")
    overlap = (top_bus & bottom_bus).area()
    distance = top_at.distance(bottom_at) * layout.dbu
    return PortLoop(distance, overlap / top_bus.area(), overlap / bottom_bus.area())


def loop_findings(layout, cell):
    """What keeps the TOP and BOTTOM buses from running together to their labels."""
    loop = port_loop(layout, cell)
    found = []
    if loop.label_distance > LOOP_LABEL_DISTANCE_MAX + 1e-9:
        found.append(f"TOP and BOTTOM labels {loop.label_distance:.3f} um apart, more than "
                     f"{LOOP_LABEL_DISTANCE_MAX:g} um")
    least = min(loop.top_cover, loop.bottom_cover)
    if least < LOOP_COVER_MIN - 1e-9:
        which = "TOP bus over BOTTOM" if loop.top_cover <= loop.bottom_cover else "BOTTOM bus under TOP"
        found.append(f"{which} {least:.3f} of its area, less than {LOOP_COVER_MIN:g}")
    return found


class CapArrayDrawing(DeviceDrawing):

    def unit_origin(self, row, column):
        """Lower left corner of a unit's MIM."""
        return column * self.pitch_x, row * self.pitch_y

    def draw(self):
        record = self.record
        cell_name = record["cell"]
        width, length = record["unit"]["width"], record["unit"]["length"]
        rows, columns = record["rows"], record["columns"]
        dummies = record["dummy_ring"]
        current = record["current"] * 1e3

        unit = kit.pcell(self.layout, "cmim", w=kit.um(width), l=kit.um(length))
        mim = self.unit_box(unit, "MIM")
        plate = self.unit_box(unit, "TopMetal1")
        if abs(mim.left) > 1e-6 or abs(mim.bottom) > 1e-6 or abs(mim.width() - width) > 1e-6 \
                or abs(mim.height() - length) > 1e-6:
            raise LayoutError(f"{cell_name}: cmim PCell draws its MIM at {mim}, not at the origin")
        if min(plate.width(), plate.height()) < TOPMETAL_WIDTH - 1e-9:
            raise LayoutError(f"{cell_name}: a unit of {width:g} by {length:g} um has a top plate narrower than "
                              f"{TOPMETAL_WIDTH} um (TM1.a)")
        if max(width, length) + 2 * METAL5_ENCLOSURE > METAL_WIDTH_MAX:
            raise LayoutError(f"{cell_name}: a unit of {width:g} by {length:g} um has a bottom plate wider than "
                              f"{METAL_WIDTH_MAX:g} um, which needs slits (Slt.c)")
        inset_left, inset_right = plate.left, width - plate.right
        inset_bottom, inset_top = plate.bottom, length - plate.top

        # one gap between all neighbouring MIMs, rows and columns alike
        gap = max(MIM_SPACE, 2 * METAL5_ENCLOSURE + METAL5_SPACE, TOPMETAL_SPACE - inset_bottom - inset_top,
                  TOPMETAL_SPACE - inset_left - inset_right)
        # TOP and BOTTOM buses alike wide, one over the other
        bus_need = min(max(straps.width_for("Metal5", current, METAL5_BUS_MIN),
                           straps.width_for("TopMetal1", current, TOPMETAL_WIDTH)), METAL_WIDTH_MAX)
        if dummies:
            # Metal5 keeps Mn.f from the dummies' bottom plates, TopMetal1 TM1.b from their top plates
            # and MIM.e from every MIM
            clear_left = max(METAL5_ENCLOSURE + METAL5_SPACE, TOPMETAL_SPACE - inset_right, TOPMETAL_TO_MIM)
            clear_right = max(METAL5_ENCLOSURE + METAL5_SPACE, TOPMETAL_SPACE - inset_left, TOPMETAL_TO_MIM)
            gap = max(gap, clear_left + bus_need + clear_right)
        self.gap = ceil_grid(gap)
        self.pitch_x, self.pitch_y = width + self.gap, length + self.gap
        right_mim = (columns - 1) * self.pitch_x + width
        if dummies:
            # the buses fill the column gap
            bus_x = (right_mim + clear_left, right_mim + self.gap - clear_right)
        else:
            bus_x = (right_mim + TOPMETAL_TO_MIM, right_mim + TOPMETAL_TO_MIM + bus_need)
        bus_x = tuple(round(value, 6) for value in bus_x)
        self.bus_x = bus_x

        # each bus carries the whole current at its port, each row strip its row's share
        self.strap("BOTTOM bus", "Metal5", round(bus_x[1] - bus_x[0], 6), current)
        self.strap("TOP bus", "TopMetal1", round(bus_x[1] - bus_x[0], 6), current)
        self.strap("BOTTOM row strip", "Metal5", length + 2 * METAL5_ENCLOSURE, current / rows)
        self.strap("TOP row strip", "TopMetal1", plate.height(), current / rows)

        units = [(row, column) for row in range(rows) for column in range(columns)]
        ring = ring_positions(rows, columns) if dummies else []
        self.units = [self.place_unit(unit, row, column) for row, column in units]
        self.dummies = [self.place_unit(unit, row, column) for row, column, _ in ring]

        for row in range(rows):
            y = row * self.pitch_y
            self.box("Metal5", -METAL5_ENCLOSURE, y - METAL5_ENCLOSURE, bus_x[0], y + length + METAL5_ENCLOSURE)
            self.box("TopMetal1", plate.left, y + plate.bottom, bus_x[0], y + plate.top)

        if dummies:
            extent = db.DBox(-self.pitch_x, -self.pitch_y, columns * self.pitch_x + width,
                             rows * self.pitch_y + length)
            inner = extent.enlarged(RING_GAP, RING_GAP)
        else:
            content = self.cell.dbbox()
            content += db.DBox(bus_x[0], 0, bus_x[1], 0)
            inner = content.enlarged(CONTENT_MARGIN, CONTENT_MARGIN)
        self.ring = guard_ring.Ring(inner.left - PTAP_WIDTH, inner.bottom - PTAP_WIDTH, inner.right + PTAP_WIDTH,
                                    inner.top + PTAP_WIDTH, PTAP_WIDTH)
        guard_ring.draw(self, self.ring, "ptap")
        for row, column, outward in ring:
            self.tie_dummy(row, column, outward, width, length, plate)

        # the buses end at the ring's pSD edge, the cell's lower edge, and at the top row's top strip
        floor = self.ring.y0 - RULES["psd_activ_enclosure"]
        top_row = (rows - 1) * self.pitch_y
        self.box("Metal5", bus_x[0], floor, bus_x[1], top_row + plate.top)
        self.box("TopMetal1", bus_x[0], floor, bus_x[1], top_row + plate.top)
        self.label("Metal5", "BOTTOM", bus_x[0], floor, bus_x[1], floor + PIN_LENGTH)
        self.label("TopMetal1", "TOP", bus_x[0], floor, bus_x[1], floor + PIN_LENGTH)
        middle = (self.ring.x0 + self.ring.x1) / 2
        self.label("Metal1", "VSS", middle - 0.5, self.ring.y1 - PTAP_WIDTH, middle + 0.5, self.ring.y1)

        found = wide_metal(self.layout, self.cell)
        if found:
            raise LayoutError(f"{cell_name}: {', '.join(found)} wider than {METAL_WIDTH_MAX:g} um, which needs slits "
                              "(Slt.c)")

    def unit_box(self, unit, name):
        index = self.layout.find_layer(*LAYERS[name])
        region = db.Region(unit.shapes(index)) if index is not None else db.Region()
        if region.count() != 1:
            raise LayoutError(f"{self.record['cell']}: cmim PCell draws {region.count()} {name} shapes, not one")
        return region.bbox().to_dtype(self.layout.dbu)

    def place_unit(self, unit, row, column):
        x, y = self.unit_origin(row, column)
        self.place(unit, x, y)
        return row, column, x, y

    def tie_dummy(self, row, column, outward, width, length, plate):
        """Top plate to the dummy's Metal5 by TopVia1 outside the MIM, and a via stack onto the ring."""
        x, y = self.unit_origin(row, column)
        ring = self.ring
        vertical = outward in ("down", "up")
        # a runs outward across the MIM's edge, b along it
        if vertical:
            span = (x + plate.left, x + plate.right)
            metal5_span = (x - METAL5_ENCLOSURE, x + width + METAL5_ENCLOSURE)
            mim_span = (x, x + width)
        else:
            span = (y + plate.bottom, y + plate.top)
            metal5_span = (y - METAL5_ENCLOSURE, y + length + METAL5_ENCLOSURE)
            mim_span = (y, y + length)
        edge, plate_edge, band = {
            "down": (y, y + plate.bottom, (ring.y0, ring.y0 + ring.width)),
            "up": (y + length, y + plate.top, (ring.y1 - ring.width, ring.y1)),
            "left": (x, x + plate.left, (ring.x0, ring.x0 + ring.width)),
            "right": (x + width, x + plate.right, (ring.x1 - ring.width, ring.x1)),
        }[outward]
        sign = -1 if outward in ("down", "left") else 1
        outer = band[0] if sign < 0 else band[1]

        def box(name, a, b):
            if vertical:
                return self.box(name, b[0], a[0], b[1], a[1])
            return self.box(name, a[0], b[0], a[1], b[1])

        reach = VIA_TO_MIM + TOPVIA_SIZE + TOPVIA_TOPMETAL_ENCLOSURE
        box("TopMetal1", (plate_edge, edge + sign * reach), span)
        cut = sorted((edge + sign * VIA_TO_MIM, edge + sign * (VIA_TO_MIM + TOPVIA_SIZE)))
        along = (span[0] + TOPVIA_TOPMETAL_ENCLOSURE, span[1] - TOPVIA_TOPMETAL_ENCLOSURE)
        pitch = TOPVIA_SIZE + TOPVIA_SPACE
        if vertical:
            count = self.cuts("TopVia1", along[0], cut[0], along[1], cut[1], TOPVIA_SIZE, pitch, 0.0)
        else:
            count = self.cuts("TopVia1", cut[0], along[0], cut[1], along[1], TOPVIA_SIZE, pitch, 0.0)
        # dummies carry no current, so each cut array needs only to be there
        straps.check_cuts("dummy TopVia1", "TopVia1", count, 0.0)
        box("Metal5", (edge + sign * METAL5_ENCLOSURE, outer), metal5_span)
        if vertical:
            count = self.vias("Metal1", "Metal5", mim_span[0], band[0], mim_span[1], band[1])
        else:
            count = self.vias("Metal1", "Metal5", band[0], mim_span[0], band[1], mim_span[1])
        for via in ("Via1", "Via2", "Via3", "Via4"):
            straps.check_cuts(f"dummy {via} stack", via, count, 0.0)
