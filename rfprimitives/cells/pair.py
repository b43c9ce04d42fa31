"""Common-centroid differential pair, one row with a dummy at each end.

The row is made of cells of two fingers round a drain stripe, each a kit
PCell of its own. Where each side has an even number of cells they go
ABBA. Where it has an odd number, each end of the row holds a one-finger
cell of A and one of B and the cells between go ABBA, which is the
interleave by finger. Side A is wired below the row and side B above it,
each the mirror image of the other: a gate bar on each cell of the side, a
Metal1 gate strap over the bars, and Metal2 drain stubs to the side's drain
bus. The common source runs on a Metal3 strap along the middle of the row.
"""
import math
from collections import defaultdict

import klayout.db as db

from rfprimitives import records
from rfprimitives.cells.fields import EVEN_DEVICE, FINGERS_MAX
from rfprimitives.layout import isolated_well, pmos_well, straps
from rfprimitives.layout.devices import (BUS_CLEARANCE, DeviceDrawing, GATE_BAR, GATE_BAR_OFFSET, LayoutError,
                                         PAD_WIDTH, STRAP_INSET, STUB_WIDTH, device, new_cell)
from rfprimitives.layout.technology import GRID, PCELL_STRIPE_WIDTH, RULES, VIA_PITCH
from rfprimitives.records import RecordError, choice, current_a

# placement, in um
CELL_GAP = 0.30
# drain pads end this far short of the source strap
PAD_CLEARANCE = 0.05
PAD_START = 0.20
LABEL = 0.26

SIDES = ("A", "B")
ROUTE_LAYERS = ("GatPoly", "Metal1", "Metal2", "Metal3")
CUT_LAYERS = ("Cont", "Via1", "Via2")


KIND = "common_centroid_pair"
# the kit transistors a pair may use, and the rail each may tie its source to
PAIR_DEVICES = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
FIELDS = {
    "device": choice(*PAIR_DEVICES),
    "unit": EVEN_DEVICE,
    # units of each side; the driver's M1 pair has 20
    "units": records.count(1, 50),
    # dummy units at each end of the row
    "dummies": records.count(0, 4),
    # DC current of each side; the driver's M1 takes 5 mA
    "side_current": current_a(0.1),
    # the common source: a port S, or tied to the rail of the device's body
    "source": choice("port", "VSS", "VDD"),
}


def check(path, record):
    """The dummies fit one PCell, and a tied source goes to the rail of the device's body."""
    fingers = record["dummies"] * record["unit"]["fingers"]
    if fingers > FINGERS_MAX:
        raise RecordError(path, "unit.fingers", f"the dummy at each end would be one PCell of {fingers} fingers, "
                          f"above the kit's {FINGERS_MAX}")
    rail = PAIR_DEVICES[record["device"]]
    if record["source"] not in ("port", rail):
        raise RecordError(path, "source", f"a {record['device']} source is a port or tied to {rail}, "
                          f"not {record['source']}")


def ports(record):
    """The cell's ports in the subcircuit's order; S only where the source is a port."""
    source = ["S"] if record["source"] == "port" else []
    return ("GA", "GB", "DA", "DB", *source, "VDD", "VSS")


def build(record):
    return new_cell(record, PairDrawing)


def pattern(cells):
    """Side and fingers of each PCell along the row, for a side of so many two-finger cells."""
    if cells < 1:
        raise LayoutError(f"a side of {cells} cells")
    block = [("A", 2), ("B", 2), ("B", 2), ("A", 2)]
    if cells % 2 == 0:
        return block * (cells // 2)
    return [("A", 1), ("B", 1)] + block * ((cells - 1) // 2) + [("B", 1), ("A", 1)]


def roles(index, fingers, count):
    """Source or drain for each stripe of the index-th PCell of count; a one-finger cell's drain faces the row end."""
    if fingers == 2:
        return ["S", "D", "S"]
    return ["D", "S"] if index < count / 2 else ["S", "D"]


class PairDrawing(DeviceDrawing):

    def __init__(self, record, layout, cell):
        super().__init__(record, layout, cell)
        # net to layer to list of boxes, and net to cut layer to count
        self.routes = defaultdict(lambda: defaultdict(list))
        self.cut_counts = defaultdict(lambda: defaultdict(int))
        self.gate_centres = {side: [] for side in SIDES}

    def wire(self, net, name, x0, y0, x1, y1):
        box = self.box(name, x0, y0, x1, y1)
        self.routes[net][name].append(box)
        return box

    def draw(self):
        record = self.record
        kind = "nmos" if record["device"] == "sg13_lv_nmos" else "pmos"
        unit = record["unit"]
        wf, length, fingers = unit["finger_width"], unit["length"], unit["fingers"]
        side_fingers = record["units"] * fingers
        side_ma = record["side_current"] * 1e3
        finger_ma = side_ma / side_fingers
        # a drain stripe serves two fingers of its side
        stripe_ma = straps.stripe_current_ma(2 * finger_ma, 2)
        # the pair has no room for Metal2 along its stripes
        if stripe_ma > straps.capacity_ma("Metal1", PCELL_STRIPE_WIDTH) + 1e-12:
            raise straps.StrapError(
                f"{record['cell']}: drain stripes carry {stripe_ma:.3f} mA, over the PCell's Metal1; "
                "give each side more fingers")
        row = pattern(side_fingers // 2)

        # rows of wiring, side A below and side B above, mirrored about the row's middle
        middle = wf / 2
        # each source pad is a Metal2 island as long as the strap is wide
        pad_length = math.ceil(RULES["metal_min_area"] / PAD_WIDTH / GRID - 1e-6) * GRID
        source_width = straps.width_for("Metal3", side_ma, pad_length)
        source_y = (middle - source_width / 2, middle + source_width / 2)
        pad_a = (PAD_START, source_y[0] - PAD_CLEARANCE)
        if pad_a[1] - pad_a[0] < RULES["via_size"] + 2 * RULES["via_endcap"] - 1e-9:
            raise LayoutError(f"{record['cell']}: finger width {wf} um leaves no room for the drain vias "
                              f"beside a {source_width:.2f} um source strap")
        pad_b = (wf - pad_a[1], wf - pad_a[0])
        bar_a = (-GATE_BAR_OFFSET - GATE_BAR, -GATE_BAR_OFFSET)
        bar_b = (wf + GATE_BAR_OFFSET, wf + GATE_BAR_OFFSET + GATE_BAR)
        strap_a = (bar_a[0] + STRAP_INSET, bar_a[1] - STRAP_INSET)
        strap_b = (bar_b[0] + STRAP_INSET, bar_b[1] - STRAP_INSET)
        # each drain bus is taken from its middle, so each half carries half the side
        drain_width = straps.width_for("Metal2", side_ma / 2, 0.5)
        bus = {"A": (strap_a[0] - BUS_CLEARANCE - drain_width, strap_a[0] - BUS_CLEARANCE),
               "B": (strap_b[1] + BUS_CLEARANCE, strap_b[1] + BUS_CLEARANCE + drain_width)}
        bars = {"A": bar_a, "B": bar_b}
        straps_y = {"A": strap_a, "B": strap_b}
        pads = {"A": pad_a, "B": pad_b}

        # the row
        x = 0.0
        dummies = []
        dummy = device(self.layout, self.cache, record["dummies"] * fingers, wf, length, kind) if record["dummies"] else None
        if dummy:
            dummies.append(x)
            x += dummy.width + CELL_GAP
        placed = []
        for index, (side, count) in enumerate(row):
            dev = device(self.layout, self.cache, count, wf, length, kind)
            self.place(dev.cell, x, 0.0)
            placed.append((side, dev, x, roles(index, count, len(row))))
            x += dev.width + CELL_GAP
        if dummy:
            dummies.append(x)
            x += dummy.width
        row_x0 = placed[0][2] + placed[0][1].gates[0][0] - 0.15
        row_x1 = placed[-1][2] + placed[-1][1].gates[-1][1] + 0.15

        for side, dev, origin, stripe_roles in placed:
            net = "G" + side
            self.gate_bar(dev, origin, bars[side])
            for left, right in dev.gates:
                self.gate_centres[side].append(origin + (left + right) / 2)
            self.routes[net]["GatPoly"].append(db.DBox(origin + dev.gates[0][0] - 0.15, bars[side][0],
                                                       origin + dev.gates[-1][1] + 0.15, bars[side][1]))
            self.cut_counts[net]["Cont"] += len(dev.gates)
            self.check_contacts(dev, stripe_ma)
            for role, (left, right) in zip(stripe_roles, dev.stripes):
                centre = origin + (left + right) / 2
                if role == "S":
                    self.source_pad(centre, source_y, finger_ma)
                else:
                    self.drain(side, centre, pads[side], bus[side], stripe_ma)

        # gate straps and drain buses over the same span on both sides
        for side in SIDES:
            self.wire("G" + side, "Metal1", row_x0, straps_y[side][0], row_x1, straps_y[side][1])
            self.strap(f"G{side} strap", "Metal1", straps_y[side][1] - straps_y[side][0], 0.0)
            self.wire("D" + side, "Metal2", row_x0, bus[side][0], row_x1, bus[side][1])
            self.strap(f"D{side} bus", "Metal2", drain_width, side_ma / 2)
        # the strap covers the outer source stripes, which lie beyond the gate straps' ends
        self.wire("S", "Metal3", placed[0][2], source_y[0], placed[-1][2] + placed[-1][1].width, source_y[1])
        self.strap("source strap", "Metal3", source_width, side_ma)

        # dummies, off, every terminal on the body's rail
        plates = []
        for origin in dummies:
            self.place(dummy.cell, origin, 0.0)
            for side in SIDES:
                self.gate_bar(dummy, origin, bars[side])
            y0, y1 = bar_a[0] + STRAP_INSET, bar_b[1] - STRAP_INSET
            self.box("Metal1", origin, y0, origin + dummy.width, y1)
            plates.append((origin, origin + dummy.width, y0, y1))

        content = self.cell.dbbox()
        if kind == "nmos":
            well = isolated_well.geometry(content.left, content.bottom, content.right, content.top)
            isolated_well.draw(self, well)
            rail_ring = well.inner
        else:
            well = pmos_well.geometry(content.left, content.bottom, content.right, content.top)
            pmos_well.draw(self, well)
            rail_ring = well.ntap
        for x0, x1, y0, y1 in plates:
            if x0 < middle_x(placed):
                self.box("Metal1", rail_ring.x0, y0, x1, y1)
            else:
                self.box("Metal1", x0, y0, rail_ring.x1, y1)

        # ring ties at the height of the source strap, one on each side
        rail = "VSS" if kind == "nmos" else "VDD"
        tie_y = source_y
        sides_x = ((rail_ring.x0, rail_ring.x0 + rail_ring.width), (rail_ring.x1 - rail_ring.width, rail_ring.x1))
        if kind == "nmos":
            for ring in (well.inner, well.outer):
                for x0 in (ring.x0, ring.x1 - ring.width):
                    self.vias("Metal1", "Metal2", x0, tie_y[0], x0 + ring.width, tie_y[1])
            self.box("Metal2", well.outer.x0, tie_y[0], well.inner.x0 + well.inner.width, tie_y[1])
            self.box("Metal2", well.inner.x1 - well.inner.width, tie_y[0], well.outer.x1, tie_y[1])
        tied = record["source"] != "port"
        if tied:
            # the strap reaches the rail ring, which carries no current of its own
            for x0, x1 in sides_x:
                lower = "Metal2" if kind == "nmos" else "Metal1"
                self.vias(lower, "Metal3", x0, tie_y[0], x1, tie_y[1])
            self.box("Metal3", rail_ring.x0, source_y[0], rail_ring.x1, source_y[1])

        # ports in the top cell
        centre = (row_x0 + row_x1) / 2
        for side in SIDES:
            y0, y1 = straps_y[side]
            self.label("Metal1", "G" + side, row_x0, y0, row_x0 + LABEL, y1)
            y0, y1 = bus[side]
            self.label("Metal2", "D" + side, centre - 0.25, y0 + 0.05, centre + 0.25, y1 - 0.05)
        self.label("Metal3", rail if tied else "S", centre - 0.25, source_y[0] + 0.05, centre + 0.25, source_y[1] - 0.05)
        ntap = well.ntap
        if kind == "nmos" or not tied:
            self.label("Metal1", "VDD", centre - 0.25, ntap.y0, centre + 0.25, ntap.y0 + ntap.width)
        if kind == "pmos" or not tied:
            if kind == "nmos":
                self.label("Metal2", "VSS", well.outer.x0, tie_y[0], well.outer.x0 + well.outer.width, tie_y[1])
            else:
                outer = well.outer
                self.label("Metal1", "VSS", centre - 0.25, outer.y0, centre + 0.25, outer.y0 + outer.width)

    def source_pad(self, centre, source_y, finger_ma):
        """Via1 and Via2 along a source stripe under the source strap."""
        y0, y1 = source_y
        x0, x1 = centre - PAD_WIDTH / 2, centre + PAD_WIDTH / 2
        self.stripe_vias("source stripe", centre, y0, y1, finger_ma)
        count = self.cuts("Via2", x0, y0, x1, y1, RULES["via_size"], VIA_PITCH, RULES["via_endcap"] - 0.04,
                          RULES["via_endcap"])
        straps.check_cuts("source pad", "Via2", count, finger_ma)

    def drain(self, side, centre, pad, bus, stripe_ma):
        """Via1 pad on a drain stripe and a Metal2 stub out to the side's bus."""
        net = "D" + side
        x0, x1 = centre - PAD_WIDTH / 2, centre + PAD_WIDTH / 2
        self.routes[net]["Metal1"].append(db.DBox(x0, pad[0], x1, pad[1]))
        self.routes[net]["Metal2"].append(db.DBox(x0, pad[0], x1, pad[1]))
        before = self.cell.shapes(self.layer("Via1")).size()
        self.stripe_vias(f"{net} stripe", centre, pad[0], pad[1], stripe_ma)
        self.cut_counts[net]["Via1"] += self.cell.shapes(self.layer("Via1")).size() - before
        if side == "A":
            self.wire(net, "Metal2", centre - STUB_WIDTH / 2, bus[0] + 0.1, centre + STUB_WIDTH / 2, pad[1])
        else:
            self.wire(net, "Metal2", centre - STUB_WIDTH / 2, pad[0], centre + STUB_WIDTH / 2, bus[1] - 0.1)
        self.strap(f"{net} stub", "Metal2", STUB_WIDTH, stripe_ma)

    def account(self):
        """Route length on each layer, cuts and crossings of each net, as drawn."""
        result = {}
        for net, layers in self.routes.items():
            lengths = {name: round(sum(max(box.width(), box.height()) for box in boxes), 6)
                       for name, boxes in layers.items()}
            result[net] = {"length": lengths, "cuts": dict(self.cut_counts[net]), "crossings": defaultdict(int)}
        for net, layers in self.routes.items():
            for other, other_layers in self.routes.items():
                if other == net:
                    continue
                for name, boxes in layers.items():
                    for other_name, other_boxes in other_layers.items():
                        if other_name == name:
                            continue
                        for box in boxes:
                            for other_box in other_boxes:
                                if (box & other_box).area() > 1e-9:
                                    result[net]["crossings"][(name, other, other_name)] += 1
        for net in result:
            result[net]["crossings"] = dict(result[net]["crossings"])
        return result


def middle_x(placed):
    first, last = placed[0], placed[-1]
    return (first[2] + last[2] + last[1].width) / 2


def drawing(record):
    """The drawing object itself, for tests that read its account."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(record["cell"])
    drawn = PairDrawing(record, layout, top)
    drawn.draw()
    return drawn
