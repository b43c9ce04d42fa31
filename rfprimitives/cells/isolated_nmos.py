"""One sg13_lv_nmos in an isolated NMOS well, its source on VSS.

The smallest cell that signs off the isolated well on its own: the gate strap
below the device carries G, sources drop to a VSS bus below it, drains rise
to a D strap above it.
"""
from rfprimitives.cells.fields import DEVICE
from rfprimitives.layout import isolated_well, straps
from rfprimitives.layout.devices import (BUS_CLEARANCE, DeviceDrawing, GATE_BAR, GATE_BAR_OFFSET, LayoutError,
                                         STRAP_INSET, STUB_WIDTH, device, new_cell)
from rfprimitives.layout.technology import RULES
from rfprimitives.records import current_a

KIND = "isolated_nmos"
PORTS = ("D", "G", "VDD", "VSS")
# the kit states no range for the current, so its bound lies well past what the driver needs
FIELDS = {
    "device": DEVICE,
    # the record takes 1 mA, and a figure in mA read as A is refused
    "drain_current": current_a(0.1),
}


def check(path, record):
    """No check across fields."""


def ports(record):
    return PORTS


def build(record):
    return new_cell(record, IsolatedNmosDrawing)


class IsolatedNmosDrawing(DeviceDrawing):
    def draw(self):
        spec = self.record["device"]
        wf, length, fingers = spec["finger_width"], spec["length"], spec["fingers"]
        current = self.record["drain_current"] * 1e3
        if straps.stripe_needs_metal2(current, fingers):
            raise straps.StrapError(
                f"{self.record['cell']}: stripes carry {straps.stripe_current_ma(current, fingers):.3f} mA; "
                "give the device more fingers")
        # each stripe holds a source or a drain pad on half its width, 0.2 um in from each end
        least = 2 * (0.4 + RULES["via_size"] + 2 * RULES["via_endcap"])
        if wf < least - 1e-9:
            raise LayoutError(f"{self.record['cell']}: finger width {wf} um leaves no room for the straps; "
                              f"the source and drain pads need {least:.2f} um")
        dev = device(self.layout, self.cache, fingers, wf, length)
        self.place(dev.cell, 0.0, 0.0)
        bar = (-GATE_BAR_OFFSET - GATE_BAR, -GATE_BAR_OFFSET)
        self.gate_bar(dev, 0.0, bar)
        gate_strap = (bar[0] + STRAP_INSET, bar[1] - STRAP_INSET)
        self.strap("gate strap", "Metal1", gate_strap[1] - gate_strap[0], 0.0)

        bus_width = straps.width_for("Metal2", current, 0.5)
        vss_y1 = gate_strap[0] - BUS_CLEARANCE
        vss_y0 = vss_y1 - bus_width
        drain_y0 = wf + 0.5
        drain_y1 = drain_y0 + bus_width
        stripe = straps.stripe_current_ma(current, fingers)
        self.check_contacts(dev, stripe)
        for index, (left, right) in enumerate(dev.stripes):
            centre = (left + right) / 2
            if index % 2 == 0:
                self.stripe_vias("source", centre, 0.2, wf / 2 - 0.2, stripe)
                self.box("Metal2", centre - STUB_WIDTH / 2, vss_y0 + 0.1, centre + STUB_WIDTH / 2, wf / 2 - 0.2)
            else:
                self.stripe_vias("drain", centre, wf / 2 + 0.2, wf - 0.2, stripe)
                self.box("Metal2", centre - STUB_WIDTH / 2, wf / 2 + 0.2, centre + STUB_WIDTH / 2, drain_y1 - 0.1)
        self.strap("source and drain stubs", "Metal2", STUB_WIDTH, stripe)
        self.box("Metal2", 0.0, vss_y0, dev.width, vss_y1)
        self.strap("VSS bus", "Metal2", bus_width, current)
        self.box("Metal2", 0.0, drain_y0, dev.width, drain_y1)
        self.strap("D strap", "Metal2", bus_width, current)

        content = self.cell.dbbox()
        well = isolated_well.geometry(content.left, content.bottom, content.right, content.top)
        isolated_well.draw(self, well)
        isolated_well.tie_bus(self, well, vss_y0, vss_y1)

        middle = dev.width / 2
        pin = min(0.5, bus_width - 0.2)
        self.label("Metal2", "VSS", middle - pin / 2, vss_y0 + 0.1, middle + pin / 2, vss_y0 + 0.1 + pin)
        self.label("Metal2", "D", middle - pin / 2, drain_y1 - 0.1 - pin, middle + pin / 2, drain_y1 - 0.1)
        x0 = dev.gates[0][0]
        self.label("Metal1", "G", x0, gate_strap[0], x0 + 0.26, gate_strap[1])
        self.label("Metal1", "VDD", middle - 0.25, well.ntap.y0, middle + 0.25, well.ntap.y0 + well.ntap.width)
