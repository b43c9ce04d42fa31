"""Kit devices in rows: the PCell's stripes and gates, gate bars, and vias onto stripes."""
from dataclasses import dataclass

import klayout.db as db

from rfprimitives.layout import kit, straps
from rfprimitives.layout.drawing import Drawing
from rfprimitives.layout.technology import LAYERS, RULES, VIA_PITCH

# in um
STUB_WIDTH = 0.26
PAD_WIDTH = 0.21
GATE_BAR = 0.30
GATE_BAR_OFFSET = 0.18
STRAP_INSET = 0.02
BUS_CLEARANCE = 0.32


class LayoutError(Exception):
    pass


@dataclass
class Device:
    cell: db.Cell
    width: float
    height: float
    stripes: list
    gates: list
    contacts_per_stripe: int


def device(layout, cache, fingers, finger_width, length, kind="nmos"):
    """A kit nmos or pmos of so many fingers, with the positions of its stripes and gates."""
    key = (kind, fingers, finger_width, length)
    if key not in cache:
        if kind not in ("nmos", "pmos"):
            raise LayoutError(f"no PCell for transistor kind {kind}")
        cell = kit.pcell(layout, kind, w=kit.um(fingers * finger_width), l=kit.um(length), ng=str(fingers))
        dbu = layout.dbu

        def boxes(name):
            index = layout.find_layer(*layer(name))
            if index is None:
                return []
            # the pmos PCell draws some shapes twice
            found = {shape.bbox() for shape in cell.shapes(index).each()}
            return sorted((box.to_dtype(dbu) for box in found), key=lambda box: (box.left, box.bottom))
        activ = db.DBox()
        for box in boxes("Activ"):
            activ += box
        stripes = [(box.left, box.right) for box in boxes("Metal1")]
        gates = [(box.left, box.right) for box in boxes("GatPoly")]
        contacts = [box for box in boxes("Cont") if box.left < stripes[0][1]]
        if len(stripes) != fingers + 1 or len(gates) != fingers or activ.left != 0 or activ.bottom != 0:
            raise LayoutError(f"{kind} PCell ng={fingers}: unexpected drawing")
        cache[key] = Device(cell, activ.width(), activ.height(), stripes, gates, len(contacts))
    return cache[key]


def layer(name):
    return LAYERS[name]


def new_cell(record, drawing_class):
    """Draw a record's cell in a new layout, its lower left corner at the origin as the LEF has it."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(record["cell"])
    drawing_class(record, layout, top).draw()
    box = top.dbbox()
    top.transform(db.DTrans(-box.left, -box.bottom))
    return layout, top


class DeviceDrawing(Drawing):
    """A drawing of one record's cell that keeps the straps it has checked."""

    def __init__(self, record, layout, cell):
        super().__init__(layout, cell)
        self.record = record
        self.cache = {}
        self.straps = []

    def strap(self, name, metal, width, current_ma):
        straps.check_strap(name, metal, width, current_ma)
        self.straps.append((name, metal, width, current_ma))

    def gate_bar(self, dev, origin, bar):
        """Poly bar joining a device's gates, with a contact over each gate."""
        x0 = origin + dev.gates[0][0] - 0.15
        x1 = origin + dev.gates[-1][1] + 0.15
        self.box("GatPoly", x0, bar[0], x1, bar[1])
        size = RULES["contact_size"]
        middle = (bar[0] + bar[1]) / 2
        for left, right in dev.gates:
            centre = origin + (left + right) / 2
            self.box("Cont", centre - size / 2, middle - size / 2, centre + size / 2, middle + size / 2)
        self.box("Metal1", x0, bar[0] + STRAP_INSET, x1, bar[1] - STRAP_INSET)

    def stripe_vias(self, name, centre, y0, y1, current_ma):
        """Via1 on a widened Metal1 pad over a stripe, with Metal2 over it."""
        x0, x1 = centre - PAD_WIDTH / 2, centre + PAD_WIDTH / 2
        if y1 - y0 < RULES["via_size"] + 2 * RULES["via_endcap"] - 1e-9:
            raise LayoutError(f"{self.record['cell']}: the {name} pad of {y1 - y0:.3f} um holds no Via1 with its "
                              "endcaps (V1.c1); give the device wider fingers")
        self.box("Metal1", x0, y0, x1, y1)
        # a pad 0.21 um wide keeps 0.01 um beside the cut, so the endcaps lie along the stripe
        count = self.cuts("Via1", x0, y0, x1, y1, RULES["via_size"], VIA_PITCH, RULES["via_endcap"] - 0.04,
                          RULES["via_endcap"])
        self.box("Metal2", x0, y0, x1, y1)
        straps.check_cuts(name, "Via1", count, current_ma)

    def check_contacts(self, dev, current_ma):
        straps.check_cuts("PCell stripe contacts", "Cont", dev.contacts_per_stripe, current_ma)
