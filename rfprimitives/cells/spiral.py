"""Spiral inductor: the kit's inductor2 or inductor3 PCell in a cut Metal1 shield ring.

The PCell draws the coil, its IND marker and its leads, which end 1 um below
the marker's lower edge. A stub on each lead's metal (TopMetal1 for LA and
LB, TopMetal2 for a one-turn inductor2 and for the centre tap LC) carries it
over the shield ring to the cell's lower edge, where the port is labelled,
so every label lies outside the marker. One Metal1 ring surrounds the
marker, cut once in the middle of its upper side, opposite the leads, and
tied to VSS at one point by a small ptap contact under its lower side,
where VSS is labelled. Nothing else in the cell closes round the coil
(second review case S1).
"""
import klayout.db as db

from rfprimitives.layout import straps
from rfprimitives.layout.devices import DeviceDrawing, LayoutError, new_cell
from rfprimitives.layout.drawing import snap
from rfprimitives.layout.kit import coil
from rfprimitives.layout.technology import CONTACT_PITCH, LAYERS, RULES
from rfprimitives.models import inductor_model
from rfprimitives.records import RecordError, choice, count, current_a, length_um

# in um
RING_CLEARANCE = 2.0
RING_WIDTH = 2.0
# at most SHIELD_GAP of the ring check
RING_GAP = 5.0
# stub past the ring's outer edge, where the port is labelled
PIN_LENGTH = 2.0
TIE_SIZE = 1.0
# the PCell's leads end this far below its marker
LEAD_OVERHANG = 1.0

PORT_METALS = ("TopMetal1", "TopMetal2")


KIND = "spiral_inductor"
# Wmin and Smin of the SG13_dev inductor2 and inductor3 PCells
COIL_WIDTH_MIN = inductor_model.WIDTH_MIN
COIL_SPACING_MIN = inductor_model.SPACING_MIN
# below Slt.c of TopMetal1 and TopMetal2, as the PCell draws no slits; the kit's
# deck flags a turn of exactly 30 um at its bends, and passes one of 29.99 um
COIL_WIDTH_MAX = 29.99
# the driver's area row, 160000 um2, is a square of 400 um, and no coil's IND
# marker may be larger; the field bounds below only keep each size under it
COIL_MARKER_MAX = 400.0
# the marker reaches 30 um past the outer turn on each side
COIL_MARKER_MARGIN = 60.0
# each turn adds at least twice the least width and spacing to the marker
COIL_TURNS_MAX = int(COIL_MARKER_MAX // (2 * (COIL_WIDTH_MIN + COIL_SPACING_MIN)))
# least turns of each PCell (minNr_t)
COIL_TURNS_MIN = {"inductor2": 1, "inductor3": 2}
# the 10 nm step that the PCell adds to each turn pitch
PCELL_DIAMETER_GRID = inductor_model.TURN_GRID


def minimum_inner_diameter(width, spacing, turns):
    """Least inner diameter of the inductor PCells, in um: the kit's inductor_minD, as the model holds it.

    The inductor PCells call it from genLayout, and a smaller d is raised to it silently.
    """
    return inductor_model.minimum_diameter(width, spacing, turns)


def marker_size(width, spacing, diameter, turns):
    """Side of the IND marker's bounding square that the PCell draws, in um.

    Each turn outward grows the diameter by twice the width, the spacing and
    one 10 nm grid step, as the PCell's genLayout draws it.
    """
    diameter = max(diameter, minimum_inner_diameter(width, spacing, turns))
    grown = diameter + 2 * turns * (width + spacing + PCELL_DIAMETER_GRID)
    return grown - 2 * spacing + COIL_MARKER_MARGIN


FIELDS = {
    "pcell": choice(*COIL_TURNS_MIN),
    "turns": count(1, COIL_TURNS_MAX),
    "width": length_um(COIL_WIDTH_MIN, COIL_WIDTH_MAX, ceiling="below the 30 um where TopMetal2 needs slits (Slt.c)"),
    "spacing": length_um(COIL_SPACING_MIN, COIL_MARKER_MAX, ceiling="the largest IND marker"),
    # the least minimum of any width, spacing and turns; each record's own is checked after
    "inner_diameter": length_um(minimum_inner_diameter(COIL_WIDTH_MIN, COIL_SPACING_MIN, 1),
                                COIL_MARKER_MAX - COIL_MARKER_MARGIN,
                                "the PCell's least inner diameter",
                                "the largest IND marker less its margin"),
    # the largest DC or RMS RF current in any turn or terminal; the driver's coils take 15 mA
    "current": current_a(0.1),
}


def check(path, record):
    """The PCell draws the record as given: enough turns, an even count for
    inductor3, an inner diameter it would not raise, and a marker within bound."""
    pcell, turns = record["pcell"], record["turns"]
    width, spacing, diameter = record["width"], record["spacing"], record["inner_diameter"]
    least = COIL_TURNS_MIN[pcell]
    if turns < least:
        raise RecordError(path, "turns", f"{turns} is below {least}, the least turns of {pcell}")
    if pcell == "inductor3" and turns % 2:
        raise RecordError(path, "turns", f"{turns} is odd; inductor3 needs an even number of turns "
                          "(three turns break TM2.b)")
    minimum = minimum_inner_diameter(width, spacing, turns)
    if diameter < minimum - 1e-9:
        raise RecordError(path, "inner_diameter", f"{diameter} um is below {minimum:.3f} um, the least inner "
                          f"diameter of {pcell} at this width, spacing and turns, which the PCell would draw "
                          "in its place")
    marker = marker_size(width, spacing, diameter, turns)
    if marker > COIL_MARKER_MAX + 1e-9:
        raise RecordError(path, "inner_diameter", f"the IND marker would be {marker:.2f} um wide, above "
                          f"{COIL_MARKER_MAX:g} um, a side of the driver's 160000 um2 area row")


def coil_terminals(record):
    """A coil record's terminals in the cell's port order."""
    return ("LA", "LB", "LC") if record["pcell"] == "inductor3" else ("LA", "LB")


def ports(record):
    return (*coil_terminals(record), "VSS")


def build(record):
    return new_cell(record, SpiralDrawing)


def drawing(record):
    """The drawing object of a record, drawn, for its straps and geometry."""
    layout = db.Layout()
    layout.dbu = 0.001
    result = SpiralDrawing(record, layout, layout.create_cell(record["cell"]))
    result.draw()
    return result


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def terminals(layout, cell):
    """Each terminal of the PCell by name: its metal and its pin box in um."""
    found = {}
    labels = layout.find_layer(*LAYERS["IND.text"])
    if labels is None:
        return found
    for shape in cell.shapes(labels).each():
        if not shape.is_text():
            continue
        where = shape.dtext.position()
        for metal in PORT_METALS:
            for pin in region(layout, cell, metal + ".pin").each():
                box = pin.bbox().to_dtype(layout.dbu)
                if box.contains(where):
                    found[shape.dtext.string] = (metal, box)
    return found


def cut_arrays(layout, cell, name, join=2.0):
    """Number of cuts in each array of a cut layer, arrays being cuts within join um.

    The PCell sets TopVia2 1.06 um apart in an array, and arrays on
    neighbouring turns at least the spacing and two 0.5 um margins apart.
    """
    cuts = region(layout, cell, name)
    reach = round(join / 2 / layout.dbu)
    return [cuts.interacting(db.Region(group)).count() for group in cuts.sized(reach).each_merged()]


class SpiralDrawing(DeviceDrawing):
    def draw(self):
        record = self.record
        width, turns = record["width"], record["turns"]
        current = record["current"] * 1e3
        self.coil = coil(self.layout, record["pcell"], width, record["spacing"], record["inner_diameter"], turns)
        self.place(self.coil, 0.0, 0.0)
        dbu = self.layout.dbu

        marker = region(self.layout, self.coil, "IND")
        if marker.is_empty():
            raise LayoutError(f"{record['cell']}: the PCell drew no IND marker")
        self.marker = marker.bbox().to_dtype(dbu)
        expected = marker_size(width, record["spacing"], record["inner_diameter"], turns)
        if abs(self.marker.width() - expected) > 0.01:
            raise LayoutError(f"{record['cell']}: the PCell's marker is {self.marker.width():.3f} um wide, "
                              f"not the {expected:.3f} um of the record's sizes")

        ports = ["LA", "LB", "LC"] if record["pcell"] == "inductor3" else ["LA", "LB"]
        found = terminals(self.layout, self.coil)
        missing = [port for port in ports if port not in found]
        if missing:
            raise LayoutError(f"{record['cell']}: the PCell has no terminal {', '.join(missing)}")

        edge = self.marker.bottom
        inner = self.marker.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        bottom = outer.bottom - PIN_LENGTH
        self.stubs = {}
        for port in ports:
            metal, pin = found[port]
            if pin.bottom > edge - LEAD_OVERHANG + 1e-6:
                raise LayoutError(f"{record['cell']}: terminal {port} does not reach below the IND marker")
            # the stub overlaps the lead below the marker only
            box = self.box(metal, pin.left, bottom, pin.right, edge)
            self.stubs[port] = (metal, box)
            self.label(metal, port, pin.left, bottom, pin.right, bottom + PIN_LENGTH)
        lead_metals = sorted({found[port][0] for port in ("LA", "LB")})
        for metal in lead_metals:
            self.strap("LA and LB stubs", metal, width, current)
        if "LC" in ports:
            self.strap("LC stub", found["LC"][0], width, current)

        # the turns and their crossings carry the coil's current
        self.strap("turns", "TopMetal2", width, current)
        if not region(self.layout, self.coil, "TopMetal1").is_empty():
            self.strap("underpasses", "TopMetal1", width, current)
        arrays = cut_arrays(self.layout, self.coil, "TopVia2")
        self.vias = []
        if arrays:
            straps.check_cuts("crossing vias", "TopVia2", min(arrays), current)
            self.vias.append(("crossing vias", "TopVia2", min(arrays), current))

        self.ring = self.shield(inner, outer)
        self.tie = self.ptap_tie(inner, outer, [box for _, box in self.stubs.values()])

    def shield(self, inner, outer):
        """One Metal1 ring between the boxes, cut by RING_GAP in the middle of its upper side."""
        middle = (outer.left + outer.right) / 2
        half = RING_GAP / 2
        pieces = [
            (outer.left, outer.bottom, outer.right, inner.bottom),
            (outer.left, inner.bottom, inner.left, inner.top),
            (inner.right, inner.bottom, outer.right, inner.top),
            (outer.left, inner.top, snap(middle - half), outer.top),
            (snap(middle + half), inner.top, outer.right, outer.top),
        ]
        for piece in pieces:
            self.box("Metal1", *piece)
        return pieces

    def ptap_tie(self, inner, outer, stubs):
        """A ptap contact under the ring's lower side, midway between its left corner and the stubs."""
        left = min(box.left for box in stubs)
        x = snap((inner.left + left) / 2)
        y = snap((outer.bottom + inner.bottom) / 2)
        half = TIE_SIZE / 2
        x0, y0, x1, y1 = x - half, y - half, x + half, y + half
        self.box("Activ", x0, y0, x1, y1)
        overlap = RULES["psd_activ_enclosure"]
        self.box("pSD", x0 - overlap, y0 - overlap, x1 + overlap, y1 + overlap)
        self.cuts("Cont", x0, y0, x1, y1, RULES["contact_size"], CONTACT_PITCH, RULES["activ_contact_enclosure"])
        self.label("Metal1", "VSS", x0, y0, x1, y1)
        return (x0, y0, x1, y1)
