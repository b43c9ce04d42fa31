"""Two coils side by side, each as the spiral cell draws it, for the coupling between them.

Each coil is the spiral cell of its record, in its own cut shield ring,
placed so that the two markers' centres lie the record's distance apart at
one height, the second mirrored about its own upright axis if the record
asks. The spiral cells are flattened into the pair's cell, so that each
PCell instance sits directly in it and carries its schematic name, XL1 or
XL2, as gds property 1 for the coupling lines. Each coil's port labels take
its number, LA1 and LB1 for the first, and both rings keep their own VSS
tie, which the substrate joins.
"""
import os
import re

import klayout.db as db

from rfprimitives.cells import spiral
from rfprimitives.layout.devices import DeviceDrawing, LayoutError, new_cell
from rfprimitives.layout.drawing import snap
from rfprimitives.layout.technology import LAYERS, RULES
from rfprimitives.models.partial_inductance import NAME_PROPERTY
from rfprimitives.records import RecordError, flag, length_um, load, text, validate

# the labels that stay on VSS
SHARED_PORTS = ("VSS",)


KIND = "coil_pair"
# the project's records, where a coil pair finds its coils by name
DIRECTORY = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "records")
# two of the driver's coils 1 mm apart couple by 0.0003, so a test cell gains nothing further out
PAIR_DISTANCE_MAX = 1000.0
PAIR_COILS = ("first", "second")


FIELDS = {
    # spiral_inductor records of the project, the first on the left
    "first": text,
    "second": text,
    # between the markers' centres, at one height; the least follows the coils
    "distance": length_um(0.0, PAIR_DISTANCE_MAX, "as a distance is never negative", "where two of the driver's coils couple by 0.0003"),
    # the second coil mirrored about its own upright axis
    "mirrored": flag,
}


def check(path, record):
    """Both coils are spiral_inductor records, and their shield rings keep apart."""
    first, second = pair_coils(record, path)
    least = pair_distance_min(first, second)
    if record["distance"] < least - 1e-9:
        raise RecordError(path, "distance", f"{record['distance']} um is below {least:.3f} um, where the shield "
                          f"rings of {first['cell']} and {second['cell']} would lie closer than the Metal1 space")


def pair_coils(record, path="<record>"):
    """The two spiral_inductor records that a coil pair names, read from the project's records."""
    found = []
    for key in PAIR_COILS:
        name = record[key]
        if not re.fullmatch(r"\w+", name):
            raise RecordError(path, key, f"{name!r} is not a record name")
        source = os.path.join(DIRECTORY, name + ".yaml")
        if not os.path.isfile(source):
            raise RecordError(path, key, f"no record {name} among the project's records")
        try:
            coil = load(source)
        except RecordError as error:
            raise RecordError(path, key, f"record {name} is refused ({error.key}: {error.reason})") from None
        # the kind first, so that a pair naming a pair never reads itself round
        kind = coil.get("kind") if isinstance(coil, dict) else None
        if kind != "spiral_inductor":
            raise RecordError(path, key, f"record {name} is of kind {kind}, not spiral_inductor")
        try:
            found.append(validate(coil, source, {spiral.KIND: spiral}))
        except RecordError as error:
            raise RecordError(path, key, f"record {name} is refused ({error.key}: {error.reason})") from None
    return found


def pair_distance_min(first, second):
    """Least centre distance of two coil records side by side, in um: both shield rings and the Metal1 space."""
    markers = [spiral.marker_size(coil["width"], coil["spacing"], coil["inner_diameter"], coil["turns"])
               for coil in (first, second)]
    return sum(markers) / 2 + 2 * (spiral.RING_CLEARANCE + spiral.RING_WIDTH) + RULES["metal1_wide_space"]


def pair_terminals(record):
    """The coil ports in the cell's port order, each coil's terminals with its number."""
    return tuple(f"{terminal}{number}" for number, coil in enumerate(pair_coils(record), start=1)
                 for terminal in spiral.coil_terminals(coil))


def ports(record):
    return (*pair_terminals(record), "VSS")


def build(record):
    return new_cell(record, PairDrawing)


def drawing(record):
    """The drawing object of a record, drawn, for its coils and straps."""
    layout = db.Layout()
    layout.dbu = 0.001
    result = PairDrawing(record, layout, layout.create_cell(record["cell"]))
    result.draw()
    return result


def label_layers(layout):
    return [layout.find_layer(*number) for name, number in LAYERS.items() if name.endswith(".text")
            and layout.find_layer(*number) is not None]


def number_labels(layout, cell, number):
    """Add the coil's number to each port label of the cell but VSS; return the labels renamed."""
    renamed = []
    for index in label_layers(layout):
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string not in SHARED_PORTS:
                text = shape.text
                text.string = f"{text.string}{number}"
                shape.text = text
                renamed.append(text.string)
    return renamed


class PairDrawing(DeviceDrawing):
    def draw(self):
        record = self.record
        first, second = pair_coils(record)
        least = pair_distance_min(first, second)
        if record["distance"] < least - 1e-9:
            raise LayoutError(f"{record['cell']}: {record['distance']} um between centres is below {least:.3f} um")
        self.coils = []
        placed = []
        for number, (coil, x, mirrored) in enumerate(((first, 0.0, False),
                                                      (second, record["distance"], record["mirrored"])), start=1):
            name = f"XL{number}"
            cell = self.layout.create_cell(f"{record['cell']}_{name}")
            coil_drawing = spiral.SpiralDrawing(coil, self.layout, cell)
            coil_drawing.draw()
            self.straps += [(f"{name} {strap}", *rest) for strap, *rest in coil_drawing.straps]
            number_labels(self.layout, cell, number)
            centre = coil_drawing.marker.center()
            # the mirror maps x to -x about the cell's origin, and the PCell's marker is centred on x = 0
            if mirrored:
                trans = db.DCplxTrans(1.0, 180.0, True, snap(x + centre.x), snap(-centre.y))
            else:
                trans = db.DCplxTrans(1.0, 0.0, False, snap(x - centre.x), snap(-centre.y))
            self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
            placed.append((name, coil_drawing.coil.cell_index()))
            self.coils.append((name, coil, coil_drawing, trans))
        # the PCells move up into this cell, and the spiral cells go
        self.cell.flatten(1, True)
        for name, pcell_index in placed:
            found = [instance for instance in self.cell.each_inst() if instance.cell_index == pcell_index]
            if len(found) != 1:
                raise LayoutError(f"{record['cell']}: {len(found)} instances of coil {name}'s PCell")
            found[0].set_property(NAME_PROPERTY, name)
