"""Cascode current-mirror array inside an isolated NMOS well.

Two rows of sg13_lv_nmos: the common-source row (M1 halves, M_ref in the
middle, dummies at the ends) and the common-gate row above it (M2 halves,
M_refcas). The reference column sits between the two output halves with a
gap on each side that carries a Metal3 riser: TOP on the left down to the
common-source gate strap, VCAS on the right down to the common-gate gate
strap. IBIAS enters at VCAS and reaches TOP through the bias rppd.

The reference stack is the same drawing with no output halves.
"""
import klayout.db as db

from rfprimitives import records
from rfprimitives.cells.fields import DEVICE, FINGERS_MAX, RESISTOR
from rfprimitives.cells.rppd_array import contact_count
from rfprimitives.layout import isolated_well, kit, straps
from rfprimitives.layout.devices import (BUS_CLEARANCE, DeviceDrawing, GATE_BAR, GATE_BAR_OFFSET, LayoutError,
                                         STRAP_INSET, STUB_WIDTH, device, layer, new_cell)
from rfprimitives.layout.drawing import cut_grid
from rfprimitives.layout.technology import CUT_LIMITS_MA, PCELL_STRIPE_WIDTH, RPPD_MA_PER_UM, RULES, VIA_PITCH
from rfprimitives.records import RecordError, current_a

# placement, in um
DUMMY_GAP = 0.30
REFERENCE_GAP = 2.00
ROW_GAP = 0.80
RISER_WIDTH = 0.50
BRIDGE = 1.30


KIND = "cascode_mirror"
PORTS = ("IBIAS", "OUT", "VDD", "VSS")
MIRROR_UNIT = dict(DEVICE, cascode_fingers=records.count(1, FINGERS_MAX))
# the kit states no range for the current, ratio, reference units or dummies,
# so their bounds lie well past what any driver of this kind needs
FIELDS = {
    # the records take 0.25 mA, and a figure in mA read as A is refused
    "reference_current": current_a(0.01),
    # the source paper's largest mirror is 1:100
    "ratio": records.count(1, 100),
    # the records use one or two
    "reference_units": records.count(1, 8),
    # the records use one at each row end
    "dummies": records.count(0, 4),
    "unit": MIRROR_UNIT,
    "bias_resistor": RESISTOR,
}


def check(path, record):
    """The output units split evenly about the reference, and each drawn device is one PCell."""
    if output_units(record) % 2:
        raise RecordError(path, "ratio", "the output units must split evenly on both sides of the reference")
    check_pcells(path, record, {
        "output half": output_units(record) // 2,
        "reference": record["reference_units"],
        "dummies": record["dummies"],
    })


def check_pcells(path, record, units):
    """Each drawn device, units of the record's unit by part, is one nmos PCell within nmos_maxNG fingers."""
    unit = record["unit"]
    for row, key in (("common-source", "fingers"), ("common-gate", "cascode_fingers")):
        for part, number in units.items():
            fingers = number * unit[key]
            if fingers > FINGERS_MAX:
                raise RecordError(
                    path, "unit." + key,
                    f"the {row} {part} would be one nmos PCell of {fingers} fingers, "
                    f"above the kit's {FINGERS_MAX}")


def output_units(record):
    """Output units of a mirror, from its ratio and reference units."""
    return record["ratio"] * record["reference_units"]


def ports(record):
    return PORTS


def build(record):
    """The mirror's layout as a klayout.db cell in a new layout."""
    return new_cell(record, MirrorDrawing)


class MirrorDrawing(DeviceDrawing):
    """The mirror's drawing; a subclass with no output units draws the reference stack alone."""

    PORTS = PORTS

    def half_units(self):
        """Output units on each side of the reference."""
        return output_units(self.record) // 2

    def output_ma(self):
        return self.record["reference_current"] * 1e3 * self.record["ratio"]

    def check_bias_resistor(self, rppd, terminals, current_ma):
        """The rppd's body and the contacts under each terminal carry the reference current."""
        width = self.record["bias_resistor"]["width"]
        if current_ma > RPPD_MA_PER_UM * width + 1e-12:
            raise straps.StrapError(f"{self.record['cell']}: bias rppd: {current_ma:.3f} mA in {width:g} um is over "
                                    f"{RPPD_MA_PER_UM} mA/um (SG13G2 Process Specification, section 2.8)")
        for terminal in terminals:
            straps.check_cuts("bias rppd contacts", "Cont", contact_count(self.layout, rppd, terminal), current_ma)

    def draw(self):
        record = self.record
        unit = record["unit"]
        wf, length = unit["finger_width"], unit["length"]
        f, cf = unit["fingers"], unit["cascode_fingers"]
        reference = record["reference_units"]
        half = self.half_units()
        dummies = record["dummies"]
        unit_ma = record["reference_current"] * 1e3 / reference
        reference_ma = record["reference_current"] * 1e3
        output_ma = self.output_ma()
        # the reference between the output halves, or alone in the reference stack
        names = ("left", "reference", "right") if half else ("reference",)

        units = {name: reference if name == "reference" else half for name in names}
        stripe_ma = {}
        for name, count in units.items():
            for row, fingers in (("common-source", f), ("common-gate", cf)):
                # the busiest stripe of the device as drawn, units * fingers in one PCell
                stripe = straps.stripe_current_ma(count * unit_ma, count * fingers)
                if straps.stripe_needs_metal2(count * unit_ma, count * fingers):
                    raise straps.StrapError(
                        f"{record['cell']}: {name} {row} stripes carry {stripe:.3f} mA, over the "
                        f"{PCELL_STRIPE_WIDTH} um Metal1 limit; give the unit more fingers")
                stripe_ma[(name, row)] = stripe

        cs = {name: device(self.layout, self.cache, units[name] * f, wf, length) for name in names}
        cg = {name: device(self.layout, self.cache, units[name] * cf, wf, length) for name in names}
        dummy_cs = device(self.layout, self.cache, dummies * f, wf, length) if dummies else None
        dummy_cg = device(self.layout, self.cache, dummies * cf, wf, length) if dummies else None

        # columns, left to right, with a riser gap on each side of the reference
        columns = {}
        x = 0.0
        if dummies:
            width = max(dummy_cs.width, dummy_cg.width)
            columns["dummy_left"] = (x, width)
            x += width + (DUMMY_GAP if half else REFERENCE_GAP)
        elif not half:
            x = REFERENCE_GAP
        gaps = {"left": REFERENCE_GAP, "reference": REFERENCE_GAP, "right": DUMMY_GAP}
        for name in names:
            width = max(cs[name].width, cg[name].width)
            columns[name] = (x, width)
            x += width + gaps[name]
        if dummies:
            width = max(dummy_cs.width, dummy_cg.width)
            columns["dummy_right"] = (x, width)
            x += width
        if half:
            riser_left = columns["left"][0] + columns["left"][1] + REFERENCE_GAP / 2
        else:
            riser_left = columns["reference"][0] - REFERENCE_GAP / 2
        riser_right = columns["reference"][0] + columns["reference"][1] + REFERENCE_GAP / 2
        first, last = names[0], names[-1]

        # rows
        cs_y0, cs_y1 = 0.0, wf
        cg_y0, cg_y1 = wf + ROW_GAP, 2 * wf + ROW_GAP
        plate_y0, plate_y1 = wf / 2 + 0.2, cg_y0 + wf / 2 - 0.2
        # the shortest via pads, on the common-source sources and the common-gate drains, lie 0.45 um
        # short of half a finger and must hold a Via1 with its endcaps
        least = 2 * (0.45 + RULES["via_size"] + 2 * RULES["via_endcap"])
        if wf < least - 1e-9:
            raise LayoutError(f"{record['cell']}: finger width {wf} um leaves no room for the straps; "
                              f"the via pads need {least:.2f} um")
        cs_bar = (cs_y0 - GATE_BAR_OFFSET - GATE_BAR, cs_y0 - GATE_BAR_OFFSET)
        cg_bar = (cg_y1 + GATE_BAR_OFFSET, cg_y1 + GATE_BAR_OFFSET + GATE_BAR)
        cs_strap = (cs_bar[0] + STRAP_INSET, cs_bar[1] - STRAP_INSET)
        cg_strap = (cg_bar[0] + STRAP_INSET, cg_bar[1] - STRAP_INSET)
        top_y0 = cg_strap[1] + 0.40
        top_y1 = top_y0 + 0.50
        vss_width = straps.width_for("Metal2", reference_ma + output_ma, 1.0)
        out_width = straps.width_for("Metal2", output_ma, 1.0)
        vss_y1 = (cs_strap[0] + cs_strap[1]) / 2 - RISER_WIDTH / 2 - BUS_CLEARANCE
        vss_y0 = vss_y1 - vss_width
        out_y0 = top_y1 + 0.40
        out_y1 = out_y0 + out_width

        placed = {}

        def place(name, dev, row_y0):
            column_x, column_width = columns[name]
            origin = column_x + (column_width - dev.width) / 2
            origin = round(origin / 0.01) * 0.01
            self.place(dev.cell, origin, row_y0)
            return origin

        for name in names:
            placed[("cs", name)] = place(name, cs[name], cs_y0)
            placed[("cg", name)] = place(name, cg[name], cg_y0)

        # gate bars and straps; each strap reaches its riser
        for name in names:
            self.gate_bar(cs[name], placed[("cs", name)], cs_bar)
            self.gate_bar(cg[name], placed[("cg", name)], cg_bar)
        strap_x0 = min(placed[("cs", first)] + cs[first].gates[0][0] - 0.15, riser_left - RISER_WIDTH / 2)
        strap_x1 = placed[("cs", last)] + cs[last].gates[-1][1] + 0.15
        self.box("Metal1", strap_x0, cs_strap[0], strap_x1, cs_strap[1])
        strap_x0 = placed[("cg", first)] + cg[first].gates[0][0] - 0.15
        strap_x1 = max(placed[("cg", last)] + cg[last].gates[-1][1] + 0.15, riser_right + RISER_WIDTH / 2)
        self.box("Metal1", strap_x0, cg_strap[0], strap_x1, cg_strap[1])
        self.strap("common-source gate strap", "Metal1", cs_strap[1] - cs_strap[0], 0.0)
        self.strap("common-gate gate strap", "Metal1", cg_strap[1] - cg_strap[0], 0.0)

        # source stubs to the VSS bus, drains into the X plates
        stub_top = plate_y0 - 0.25
        for name in names:
            dev, origin = cs[name], placed[("cs", name)]
            current = stripe_ma[(name, "common-source")]
            self.check_contacts(dev, current)
            for index, centre in stripe_centres(dev, origin):
                if index % 2 == 0:
                    self.stripe_vias(f"{name} common-source source", centre, cs_y0 + 0.25, stub_top - 0.15, current)
                    self.box("Metal2", centre - STUB_WIDTH / 2, vss_y0 + 0.1, centre + STUB_WIDTH / 2, stub_top)
                    self.strap(f"{name} source stub", "Metal2", STUB_WIDTH, current)
                else:
                    self.stripe_vias(f"{name} common-source drain", centre, plate_y0 + 0.1, cs_y1 - 0.1, current)
            dev, origin = cg[name], placed[("cg", name)]
            current = stripe_ma[(name, "common-gate")]
            self.check_contacts(dev, current)
            # drains of M_refcas end on the TOP strap, those of M2 on the OUT bus
            end = top_y1 if name == "reference" else out_y0 + 0.1
            for index, centre in stripe_centres(dev, origin):
                if index % 2 == 0:
                    self.stripe_vias(f"{name} common-gate source", centre, cg_y0 + 0.1, plate_y1 - 0.1, current)
                else:
                    self.stripe_vias(f"{name} common-gate drain", centre, plate_y1 + 0.4, cg_y1 - 0.25, current)
                    self.box("Metal2", centre - STUB_WIDTH / 2, plate_y1 + 0.25, centre + STUB_WIDTH / 2, end)
                    self.strap(f"{name} drain stub", "Metal2", STUB_WIDTH, current)

        # X plates; the output halves join on Metal4 over the reference column
        plates = {}
        for name in names:
            x0 = min(placed[("cs", name)], placed[("cg", name)])
            x1 = max(placed[("cs", name)] + cs[name].width, placed[("cg", name)] + cg[name].width)
            self.box("Metal2", x0, plate_y0, x1, plate_y1)
            plates[name] = (x0, x1)
        if half:
            half_ma = output_ma / 2
            self.strap("X plate", "Metal2", plate_y1 - plate_y0, half_ma)
            middle = (plate_y0 + plate_y1) / 2
            bridge = bridge_width(half_ma, min(plate_y1 - plate_y0, plates["left"][1] - plates["left"][0]) - 0.4,
                                  record["cell"])
            left_stack = (plates["left"][1] - 0.2 - bridge, plates["left"][1] - 0.2)
            right_stack = (plates["right"][0] + 0.2, plates["right"][0] + 0.2 + bridge)
            for x0, x1 in (left_stack, right_stack):
                count = self.vias("Metal2", "Metal4", x0, middle - bridge / 2, x1, middle + bridge / 2)
                straps.check_cuts("X bridge vias", "Via2", count, half_ma)
            self.box("Metal4", left_stack[0], middle - bridge / 2, right_stack[1], middle + bridge / 2)
            self.strap("X bridge", "Metal4", bridge, half_ma)
        else:
            self.strap("X plate", "Metal2", plate_y1 - plate_y0, reference_ma)

        # buses
        bus_x0 = min(placed[("cs", first)], placed[("cg", first)])
        bus_x1 = max(placed[("cs", last)] + cs[last].width, placed[("cg", last)] + cg[last].width)
        self.box("Metal2", bus_x0, vss_y0, bus_x1, vss_y1)
        self.strap("VSS bus", "Metal2", vss_width, reference_ma + output_ma)
        if half:
            self.box("Metal2", bus_x0, out_y0, bus_x1, out_y1)
            self.strap("OUT bus", "Metal2", out_width, output_ma)
        top_x0 = riser_left - RISER_WIDTH / 2
        top_x1 = placed[("cg", "reference")] + cg["reference"].width
        self.box("Metal2", top_x0, top_y0, top_x1, top_y1)
        self.strap("TOP strap", "Metal2", top_y1 - top_y0, reference_ma)

        # bias resistor above the OUT bus, or above the TOP strap where there is none; IBIAS on its right end
        resistor = self.record["bias_resistor"]
        rppd = kit.pcell(self.layout, "rppd", w=kit.um(resistor["width"]), l=kit.um(resistor["length"]))
        rppd_box = rppd.dbbox()
        centre_x = (placed[("cs", "reference")] * 2 + cs["reference"].width) / 2
        # rotated a quarter turn, the body runs along x
        body_y = (out_y1 if half else top_y1) + 0.6 - rppd_box.left
        origin_x = round((centre_x + (rppd_box.top + rppd_box.bottom) / 2) / 0.01) * 0.01
        trans = db.DCplxTrans(1.0, 90, False, origin_x, round(body_y / 0.01) * 0.01)
        self.cell.insert(db.DCellInstArray(rppd.cell_index(), trans))
        terminals = []
        index = self.layout.find_layer(*layer("Metal1"))
        for shape in rppd.shapes(index).each():
            terminals.append(shape.dbbox().transformed(trans))
        terminals.sort(key=lambda box: box.left)
        if len(terminals) != 2:
            raise LayoutError("rppd PCell: expected two Metal1 terminals")
        self.check_bias_resistor(rppd, [shape.dbbox() for shape in rppd.shapes(index).each()], reference_ma)
        for box, riser in ((terminals[0], riser_left), (terminals[1], riser_right)):
            y = box.center().y
            # the wire covers both the terminal and the riser's pad, so no notch is left between them
            y0, y1 = min(box.bottom, y - RISER_WIDTH / 2), max(box.top, y + RISER_WIDTH / 2)
            self.box("Metal1", min(box.left, riser - RISER_WIDTH / 2), y0, max(box.right, riser + RISER_WIDTH / 2), y1)
            self.strap("bias resistor wire", "Metal1", y1 - y0, reference_ma)
        rppd_y = terminals[0].center().y
        for riser, low in ((riser_left, (cs_strap[0] + cs_strap[1]) / 2), (riser_right, (cg_strap[0] + cg_strap[1]) / 2)):
            for y in (low, rppd_y):
                count = self.vias("Metal1", "Metal3", riser - RISER_WIDTH / 2, y - RISER_WIDTH / 2,
                                  riser + RISER_WIDTH / 2, y + RISER_WIDTH / 2)
                straps.check_cuts("riser vias", "Via1", count, reference_ma)
            self.box("Metal3", riser - RISER_WIDTH / 2, low - RISER_WIDTH / 2, riser + RISER_WIDTH / 2, rppd_y + RISER_WIDTH / 2)
            self.strap("riser", "Metal3", RISER_WIDTH, reference_ma)
        count = self.vias("Metal2", "Metal3", riser_left - RISER_WIDTH / 2, top_y0, riser_left + RISER_WIDTH / 2, top_y1)
        straps.check_cuts("TOP via", "Via2", count, reference_ma)

        # dummies, their plates tied to the inner ptap ring
        dummy_plates = []
        if dummies:
            for name in ("dummy_left", "dummy_right"):
                for dev, row_y0, bar in ((dummy_cs, cs_y0, cs_bar), (dummy_cg, cg_y0, cg_bar)):
                    origin = place(name, dev, row_y0)
                    self.gate_bar(dev, origin, bar)
                    y0 = min(row_y0, bar[0] + STRAP_INSET)
                    y1 = max(row_y0 + dev.height, bar[1] - STRAP_INSET)
                    self.box("Metal1", origin, y0, origin + dev.width, y1)
                    dummy_plates.append((name, origin, origin + dev.width, y0, y1))

        # isolated well around everything drawn so far
        content = self.cell.dbbox()
        well = isolated_well.geometry(content.left, content.bottom, content.right, content.top)
        isolated_well.draw(self, well)
        for name, x0, x1, y0, y1 in dummy_plates:
            if name == "dummy_left":
                self.box("Metal1", well.inner.x0, y0, x1, y1)
            else:
                self.box("Metal1", x0, y0, well.inner.x1, y1)

        isolated_well.tie_bus(self, well, vss_y0, vss_y1)

        # ports, in the top cell
        pin = 0.5
        reference_centre = centre_x
        self.label("Metal2", "VSS", reference_centre - pin / 2, vss_y0 + 0.1, reference_centre + pin / 2, vss_y0 + 0.1 + pin)
        if "OUT" in self.PORTS:
            self.label("Metal2", "OUT", reference_centre - pin / 2, out_y1 - 0.1 - pin, reference_centre + pin / 2, out_y1 - 0.1)
        self.label("Metal3", "IBIAS", riser_right - RISER_WIDTH / 2, rppd_y - 1.5, riser_right + RISER_WIDTH / 2, rppd_y - 1.0)
        if "TOP" in self.PORTS:
            self.label("Metal3", "TOP", riser_left - RISER_WIDTH / 2, rppd_y - 1.5, riser_left + RISER_WIDTH / 2, rppd_y - 1.0)
        bottom = well.ntap
        self.label("Metal1", "VDD", reference_centre - pin / 2, bottom.y0, reference_centre + pin / 2, bottom.y0 + bottom.width)


def bridge_width(current_ma, room, cell):
    """Side of the square via stacks and width of the X bridge that carry an output half's current."""
    bridge = BRIDGE
    while True:
        columns, rows, _ = cut_grid("Via2", bridge, bridge, RULES["via_size"], VIA_PITCH, RULES["via_endcap"])
        if (columns * rows * CUT_LIMITS_MA["Via2"] >= current_ma - 1e-12
                and straps.capacity_ma("Metal4", bridge) >= current_ma - 1e-12):
            return bridge
        bridge = round(bridge + 0.1, 2)
        if bridge > room + 1e-9:
            raise LayoutError(f"{cell}: the X bridge for {current_ma:.3f} mA would be wider than the "
                              f"{room:.2f} um that the output plates leave; give the unit wider fingers")


def stripe_centres(dev, origin):
    """Index and centre x of each source and drain stripe of a placed device."""
    return [(index, origin + (left + right) / 2) for index, (left, right) in enumerate(dev.stripes)]
