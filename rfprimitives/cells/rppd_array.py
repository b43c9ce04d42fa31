"""Array of rppd units in one row inside a closed ptap ring on VSS.

Every unit is the same straight kit PCell in the same orientation, at one
pitch. The row holds the record's dummies at each end and between them the
branches, each a series chain of adjacent units. A chain runs up one unit
and down the next, so each Metal1 link joins the ends of two neighbours.
The first unit of every branch drops on a Metal1 stub to the A strap on
Metal2 below the row. The last unit's free end reaches the B strap, above
the row for an odd number in series and below the A strap for an even
number, where its stub passes under the A strap. Dummy terminals are tied
to the ring on Metal1.
"""
import math

from rfprimitives.cells.fields import RESISTOR
from rfprimitives.layout import guard_ring, kit, passives, straps
from rfprimitives.layout.devices import DeviceDrawing, LayoutError, new_cell
from rfprimitives.layout.technology import LAYERS, RPPD_MA_PER_UM, RULES
from rfprimitives.records import RecordError, count, current_a, quantity

# the PCell's implant and block layers, which the library draws nowhere else
PCELL_LAYERS = dict(LAYERS, SalBlock=(28, 0), EXTBlock=(111, 0))

# SG13G2 Layout Rules, sections 5.10, 5.12 and 5.13 (um)
SPACING = {"SalBlock": 0.42, "pSD": 0.31, "EXTBlock": 0.31}  # Sal.b, pSD.b, EXTB.b
EXTBLOCK_TO_PSD = 0.31  # EXTB.c

# placement, in um
RING_WIDTH = 0.40
# the ring's pSD lies 0.03 outside its Activ, so this keeps EXTB.c with room
RING_CLEARANCE = 0.50
STRAP_GAP = 0.30
STRAP_SPACE = 0.40
STRAP_MIN = 0.50
LINK_MIN = 0.30
PIN = 0.50


KIND = "rppd_array"
PORTS = ("A", "B", "VSS")
RESISTANCE_TOLERANCE = 0.01
FIELDS = {
    # the resistance the driver plans, in ohms
    "target": quantity("ohm", 1e6),
    "unit": RESISTOR,
    "series": count(1, 50),
    "parallel": count(1, 50),
    # dummy units at each end of the row, tied to VSS
    "dummies": count(0, 4),
    # the largest DC or RMS RF current through the array
    "current": current_a(0.1),
}


def check(path, record):
    """The array's nominal resistance lies near the target, and each branch carries its current."""
    total = passives.rppd_array_ohm(record)
    if abs(total / record["target"] - 1) > RESISTANCE_TOLERANCE:
        raise RecordError(path, "unit", f"{record['series']} in series and {record['parallel']} in parallel give "
                          f"{total:.1f} ohm, more than {RESISTANCE_TOLERANCE * 100:g} percent from "
                          f"{record['target']:g} ohm")
    branch_ma = record["current"] * 1e3 / record["parallel"]
    if branch_ma > RPPD_MA_PER_UM * record["unit"]["width"] + 1e-12:
        raise RecordError(path, "current", f"{branch_ma:.3f} mA in a {record['unit']['width']:g} um rppd is over "
                          f"{RPPD_MA_PER_UM} mA/um (SG13G2 Process Specification, section 2.8)")


def ports(record):
    return PORTS


def build(record):
    return new_cell(record, RppdArrayDrawing)


def unit_geometry(layout, cell):
    """Body, bottom and top terminals and the overhang of each implant of an rppd PCell, in um."""
    def boxes(name):
        index = layout.find_layer(*PCELL_LAYERS[name])
        if index is None:
            return []
        return sorted({shape.dbbox() for shape in cell.shapes(index).each()}, key=lambda box: box.bottom)

    bodies = boxes("PolyRes")
    terminals = boxes("Metal1")
    if len(bodies) != 1 or len(terminals) != 2:
        raise LayoutError("rppd PCell: expected one body and two Metal1 terminals")
    body = bodies[0]
    overhang = {}
    for name in SPACING:
        found = boxes(name)
        if not found:
            raise LayoutError(f"rppd PCell: no {name}")
        overhang[name] = max(body.left - min(box.left for box in found), max(box.right for box in found) - body.right)
    return body, terminals[0], terminals[1], overhang


def contact_count(layout, cell, terminal):
    """Contacts under one terminal; a contact bar counts as the row of contacts it replaces.

    The process specification gives a current only for a square contact, so a
    bar counts as the square contacts that fit along it at Cnt.a and Cnt.b.
    """
    index = layout.find_layer(*LAYERS["Cont"])
    size, space = RULES["contact_size"], RULES["contact_space"]
    count = 0
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        if not terminal.contains(box.center()):
            continue
        length = max(box.width(), box.height())
        count += max(1, int(math.floor((length + space) / (size + space) + 1e-9)))
    return count


def chain(series):
    """For each unit of a branch, the end (bottom or top) where it meets the unit before it or A."""
    return ["bottom" if index % 2 == 0 else "top" for index in range(series)]


def other(end):
    return "top" if end == "bottom" else "bottom"


class RppdArrayDrawing(DeviceDrawing):

    def draw(self):
        record = self.record
        name = record["cell"]
        unit = record["unit"]
        series, parallel, dummies = record["series"], record["parallel"], record["dummies"]
        total_ma = record["current"] * 1e3
        branch_ma = total_ma / parallel

        rppd = kit.pcell(self.layout, "rppd", w=kit.um(unit["width"]), l=kit.um(unit["length"]))
        body, bottom, top, overhang = unit_geometry(self.layout, rppd)
        if abs(body.width() - unit["width"]) > 1e-6 or abs(body.height() - unit["length"]) > 1e-6:
            raise LayoutError(f"{name}: the rppd PCell drew {body.width():g} by {body.height():g} um, "
                              f"not {unit['width']:g} by {unit['length']:g} um")
        terminals = {"bottom": bottom, "top": top}
        for box in terminals.values():
            straps.check_cuts("rppd contacts", "Cont", contact_count(self.layout, rppd, box), branch_ma)

        gap = max(RULES["poly_space"], *(SPACING[key] + 2 * overhang[key] for key in SPACING))
        self.pitch = unit["width"] + math.ceil(gap / 0.01 - 1e-6) * 0.01
        count = series * parallel + 2 * dummies
        origins = [round(index * self.pitch / 0.001) * 0.001 for index in range(count)]
        for x in origins:
            self.place(rppd, x, 0.0)

        def terminal(index, end):
            box = terminals[end]
            return origins[index] + box.left, box.bottom, origins[index] + box.right, box.top

        # series links, Metal1 past the unit's end
        link = straps.width_for("Metal1", branch_ma, max(LINK_MIN, bottom.height()))
        reach = {"bottom": min(rppd.dbbox().bottom, bottom.top - link),
                 "top": max(rppd.dbbox().top, top.bottom + link)}
        starts = [dummies + branch * series for branch in range(parallel)]
        ends = chain(series)
        for start in starts:
            for index in range(series - 1):
                end = other(ends[index])
                x0, _, _, _ = terminal(start + index, end)
                _, _, x1, _ = terminal(start + index + 1, end)
                if end == "bottom":
                    self.box("Metal1", x0, bottom.top - link, x1, bottom.top)
                else:
                    self.box("Metal1", x0, top.bottom, x1, top.bottom + link)
                self.strap("series link", "Metal1", link, branch_ma)

        # A below the row; B above it for an odd chain, else below A
        strap = straps.width_for("Metal2", total_ma, STRAP_MIN)
        a_band = (reach["bottom"] - STRAP_GAP - strap, reach["bottom"] - STRAP_GAP)
        b_end = other(ends[-1])
        if b_end == "top":
            b_band = (reach["top"] + STRAP_GAP, reach["top"] + STRAP_GAP + strap)
        else:
            b_band = (a_band[0] - STRAP_SPACE - strap, a_band[0] - STRAP_SPACE)
        bands = {"A": (a_band, "bottom", list(starts)),
                 "B": (b_band, b_end, [start + series - 1 for start in starts])}
        for port, (band, end, units) in bands.items():
            stub = terminals[end].width()
            for index in units:
                x0, y0, x1, y1 = terminal(index, end)
                if end == "bottom":
                    self.box("Metal1", x0, band[0], x1, y1)
                else:
                    self.box("Metal1", x0, y0, x1, band[1])
                self.strap(f"{port} stub", "Metal1", stub, branch_ma)
                cuts = self.vias("Metal1", "Metal2", x0, band[0], x1, band[1])
                straps.check_cuts(f"{port} stub vias", "Via1", cuts, branch_ma)
            x0 = terminal(units[0], end)[0]
            x1 = terminal(units[-1], end)[2]
            self.box("Metal2", x0, band[0], x1, band[1])
            self.strap(f"{port} strap", "Metal2", strap, total_ma)
            middle = (x0 + x1) / 2
            pin = min(PIN, strap - 0.1, x1 - x0 - 0.1)
            centre = (band[0] + band[1]) / 2
            self.label("Metal2", port, middle - pin / 2, centre - pin / 2, middle + pin / 2, centre + pin / 2)

        # ptap ring on VSS, clear of every implant of the units
        content = self.cell.dbbox()
        if RING_CLEARANCE < EXTBLOCK_TO_PSD + RULES["psd_activ_enclosure"]:
            raise LayoutError("ptap ring breaks EXTB.c")
        margin = RING_CLEARANCE + RING_WIDTH
        ring = guard_ring.Ring(content.left - margin, content.bottom - margin,
                               content.right + margin, content.top + margin, RING_WIDTH)
        guard_ring.draw(self, ring, "ptap")
        self.ring = ring

        # dummy terminals tied to the ring on both sides
        if dummies:
            for end in ("bottom", "top"):
                _, y0, x1, y1 = terminal(dummies - 1, end)
                self.box("Metal1", ring.x0, y0, x1, y1)
                x0, y0, _, y1 = terminal(count - dummies, end)
                self.box("Metal1", x0, y0, ring.x1, y1)

        middle = (ring.x0 + ring.x1) / 2
        self.label("Metal1", "VSS", middle - PIN / 2, ring.y0, middle + PIN / 2, ring.y0 + ring.width)
