"""The multi-finger output device: one sg13_lv_nmos in an isolated NMOS well.

Every source and drain stripe carries a Metal2 finger with Via1 along its whole
length. Drain fingers rise over the top gate bar to a drain bus, source fingers
drop over the bottom gate bar to a source bus, and each bus is fed from the
middle, where its port sits on the device's centre line. Gate bars at both
ends of the fingers are joined by a Metal1 riser at each end of the row. The
body is the isolated p-well, tied to VSS by a Metal2 bus below the source bus.
"""
import math

from rfprimitives.cells.fields import EVEN_DEVICE
from rfprimitives.layout import isolated_well, straps
from rfprimitives.layout.devices import (DeviceDrawing, GATE_BAR, GATE_BAR_OFFSET, LayoutError, PAD_WIDTH,
                                         STRAP_INSET, STUB_WIDTH, device, new_cell)
from rfprimitives.layout.drawing import snap
from rfprimitives.layout.technology import PCELL_STRIPE_WIDTH, RULES, VIA_PITCH
from rfprimitives.records import current_a

# in um
COMB_WIDTH = STUB_WIDTH
BUS_GAP = 0.50
RISER_WIDTH = 0.50
# Metal1 riser to the end stripe's via pad, past M1.e for a wide line
RISER_GAP = 0.30
TIE_GAP = 0.40
TIE_WIDTH = 0.50
PIN = 0.50


KIND = "output_device"
PORTS = ("G", "D", "S", "VDD", "VSS")
FIELDS = {
    "device": EVEN_DEVICE,
    # the driver's M2 takes 5 mA
    "drain_current": current_a(0.1),
}


def check(path, record):
    """No check across fields."""


def ports(record):
    return PORTS


def build(record):
    return new_cell(record, OutputDeviceDrawing)


class OutputDeviceDrawing(DeviceDrawing):
    def draw(self):
        spec = self.record["device"]
        wf, length, fingers = spec["finger_width"], spec["length"], spec["fingers"]
        current = self.record["drain_current"] * 1e3
        # each stripe's pad runs the finger's width and must hold M1.d's area
        least = math.ceil(RULES["metal1_min_area"] / PAD_WIDTH / 0.01 - 1e-6) * 0.01
        if wf < least - 1e-9:
            raise LayoutError(f"{self.record['cell']}: finger width {wf} um leaves the stripe pads under M1.d's "
                              f"{RULES['metal1_min_area']} um2; the pads need {least:.2f} um")
        dev = device(self.layout, self.cache, fingers, wf, length)
        self.place(dev.cell, 0.0, 0.0)
        # the device's centre line, which the feeds of both buses sit on
        middle = dev.width / 2

        # stripes, each metal held to its own share where both run along it
        stripe = straps.stripe_current_ma(current, fingers)
        self.check_contacts(dev, stripe)
        self.strap("stripes beside Metal2", "Metal1", PCELL_STRIPE_WIDTH,
                   stripe * straps.metal1_share(PAD_WIDTH, COMB_WIDTH))
        # past the stripe's end a finger carries the whole stripe current alone
        self.strap("comb fingers", "Metal2", COMB_WIDTH, stripe)

        # gate bars at both ends, joined by a riser at each end of the row
        bottom_bar = (-GATE_BAR_OFFSET - GATE_BAR, -GATE_BAR_OFFSET)
        top_bar = (wf + GATE_BAR_OFFSET, wf + GATE_BAR_OFFSET + GATE_BAR)
        for bar in (bottom_bar, top_bar):
            self.gate_bar(dev, 0.0, bar)
        self.strap("gate bars", "Metal1", GATE_BAR - 2 * STRAP_INSET, 0.0)
        first = dev.stripes[0]
        riser_x1 = snap((first[0] + first[1]) / 2 - PAD_WIDTH / 2 - RISER_GAP)
        riser_x0 = riser_x1 - RISER_WIDTH
        bar_x0 = dev.gates[0][0] - 0.15
        riser_y0, riser_y1 = bottom_bar[0] + STRAP_INSET, top_bar[1] - STRAP_INSET
        risers = [(riser_x0, riser_x1), (dev.width - riser_x1, dev.width - riser_x0)]
        for x0, x1 in risers:
            self.box("Metal1", x0, riser_y0, x1, riser_y1)
        for bar in (bottom_bar, top_bar):
            y0, y1 = bar[0] + STRAP_INSET, bar[1] - STRAP_INSET
            self.box("Metal1", riser_x0, y0, bar_x0 + GATE_BAR, y1)
            self.box("Metal1", dev.width - bar_x0 - GATE_BAR, y0, dev.width - riser_x0, y1)
        self.strap("gate risers", "Metal1", RISER_WIDTH, 0.0)

        # buses fed from the middle carry half the device current each side
        bus_current = current / 2
        bus_width = straps.width_for("Metal2", bus_current, PIN)
        drain_y0 = wf + BUS_GAP
        drain_y1 = drain_y0 + bus_width
        source_y1 = -BUS_GAP
        source_y0 = source_y1 - bus_width
        self.box("Metal2", 0.0, drain_y0, dev.width, drain_y1)
        self.strap("drain bus", "Metal2", bus_width, bus_current)
        self.box("Metal2", 0.0, source_y0, dev.width, source_y1)
        self.strap("source bus", "Metal2", bus_width, bus_current)

        # combs: every stripe has Via1 along its whole length
        for index, (left, right) in enumerate(dev.stripes):
            centre = (left + right) / 2
            name = "source" if index % 2 == 0 else "drain"
            self.stripe_column(f"{name} stripe {index}", centre, 0.0, wf, stripe)
            if name == "source":
                self.box("Metal2", centre - COMB_WIDTH / 2, source_y0, centre + COMB_WIDTH / 2, wf)
            else:
                self.box("Metal2", centre - COMB_WIDTH / 2, 0.0, centre + COMB_WIDTH / 2, drain_y1)

        # the body carries no current; its tie runs below the source bus
        vss_y1 = source_y0 - TIE_GAP
        vss_y0 = vss_y1 - TIE_WIDTH
        self.box("Metal2", 0.0, vss_y0, dev.width, vss_y1)
        self.strap("VSS tie bus", "Metal2", TIE_WIDTH, 0.0)

        content = self.cell.dbbox()
        well = isolated_well.geometry(content.left, content.bottom, content.right, content.top)
        isolated_well.draw(self, well)
        isolated_well.tie_bus(self, well, vss_y0, vss_y1)

        half = PIN / 2
        drain_mid = (drain_y0 + drain_y1) / 2
        source_mid = (source_y0 + source_y1) / 2
        vss_mid = (vss_y0 + vss_y1) / 2
        self.label("Metal2", "D", middle - half, drain_mid - half, middle + half, drain_mid + half)
        self.label("Metal2", "S", middle - half, source_mid - half, middle + half, source_mid + half)
        self.label("Metal2", "VSS", middle - half, vss_mid - half, middle + half, vss_mid + half)
        gate_mid = wf / 2
        self.label("Metal1", "G", riser_x0, gate_mid - half, riser_x1, gate_mid + half)
        self.label("Metal1", "VDD", middle - half, well.ntap.y0, middle + half, well.ntap.y0 + well.ntap.width)

    def stripe_column(self, name, centre, y0, y1, current_ma):
        """Via1 along a stripe on a widened Metal1 pad, with V1.c1 endcaps at both ends."""
        x0, x1 = centre - PAD_WIDTH / 2, centre + PAD_WIDTH / 2
        self.box("Metal1", x0, y0, x1, y1)
        count = self.cuts("Via1", x0, y0, x1, y1, RULES["via_size"], VIA_PITCH, RULES["via_endcap"])
        straps.check_cuts(name, "Via1", count, current_ma)
        return count
