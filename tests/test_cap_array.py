import copy
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from rfprimitives import build, netlist, records
from rfprimitives.cells import cap_array, kinds
from rfprimitives.checks import ring_check
from rfprimitives.layout import passives, straps
from rfprimitives.layout.devices import LayoutError
from rfprimitives.layout.technology import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CAPS = ["cap_dc_in", "cap_dc_out", "cap_bypass", "cap_decap", "cap_feedback"]
# the records draw no dummy ring, so these variants keep it tested
RINGED = ["cap_dc_in", "cap_dc_out", "cap_feedback"]
DRAWN = CAPS + [name + " ringed" for name in RINGED]
PATCH = os.path.join(ROOT, "tests", "faults", "cap_spacing.patch")
# conductors from the ptap ring's Metal1 up to the top plates, and the cuts between them
CONDUCTORS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}


def record(name):
    return kinds.read(os.path.join(ROOT, "records", name + ".yaml"))


def variant(name, checked=True, **changes):
    """A record with changed fields; a changed unit gets the target of its units.

    With checked false the record reader is left out, so that the generator's own refusals are reached.
    """
    data = copy.deepcopy(record(name))
    side = changes.pop("side", None)
    if side is not None:
        data["unit"] = {"width": side, "length": side}
        data["target"] = data["rows"] * data["columns"] * passives.cmim_unit_f(side, side)
    data.update(changes)
    return kinds.validate(data) if checked else data


def drawn_record(name):
    """A record by name, or its variant with a dummy ring for a name ending in ringed."""
    if name.endswith(" ringed"):
        return variant(name.split()[0], dummy_ring=True)
    return record(name)


@pytest.fixture(scope="module", params=DRAWN)
def drawn(request):
    data = drawn_record(request.param)
    layout, top = cap_array.build(data)
    return data, layout, top


def test_ring_variants_carry_dummies():
    for name in RINGED:
        assert record(name)["dummy_ring"] is False
        assert netlist_counts(drawn_record(name + " ringed"))[1] == 2 * (record(name)["rows"] + record(name)["columns"]) + 4


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def netlist_counts(data):
    lines = netlist.text(data).splitlines()
    units = sum(line.startswith("XC") for line in lines)
    dummies = sum(line.startswith("XDUMMY") for line in lines)
    return units, dummies


def nets_of_mims(layout, top):
    """For each MIM, the labelled net of the Metal5 that encloses it and of the TopMetal1 over all its Vmim."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {}
    for name in CONDUCTORS + list(CUTS):
        made[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
        l2n.connect(made[name])
    for cut, (lower, upper) in CUTS.items():
        l2n.connect(made[lower], made[cut])
        l2n.connect(made[cut], made[upper])
    for metal in ("Metal1", "Metal5", "TopMetal1"):
        text = l2n.make_text_layer(layout.layer(*LAYERS[metal + ".text"]), metal + ".text")
        l2n.connect(made[metal], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    plates = {"Metal5": {}, "TopMetal1": {}}
    for net in circuit.each_net():
        for metal in plates:
            shapes = l2n.shapes_of_net(net, made[metal], True)
            if not shapes.is_empty():
                plates[metal][net.expanded_name()] = shapes.merged()
    vmim = region(layout, top, "Vmim")
    found = []
    for box in cap_array.mim_boxes(layout, top):
        mim = db.Region(box.to_itype(layout.dbu))
        cuts = vmim & mim
        assert not cuts.is_empty(), f"MIM at {box} has no Vmim"
        bottom = [name for name, shapes in plates["Metal5"].items() if (mim - shapes).is_empty()]
        top_plate = [name for name, shapes in plates["TopMetal1"].items() if (cuts - shapes).is_empty()]
        found.append((box, tuple(bottom), tuple(top_plate)))
    return found


def test_each_record_builds(tmp_path):
    for name in CAPS:
        written = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path))
        assert sorted(os.path.basename(path) for path in written) == [name + ".gds", name + ".lef", name + ".spice"]


def test_units_and_dummies_as_the_netlist(drawn):
    data, layout, top = drawn
    units, dummies = netlist_counts(data)
    assert units == data["rows"] * data["columns"]
    assert dummies == (2 * (data["rows"] + data["columns"]) + 4 if data["dummy_ring"] else 0)
    assert wired_as_the_netlist(data, layout, top)


def wired_as_the_netlist(data, layout, top):
    units, dummies = netlist_counts(data)
    nets = nets_of_mims(layout, top)
    return (len(nets) == units + dummies
            and sum((bottom, top_plate) == (("BOTTOM",), ("TOP",)) for _, bottom, top_plate in nets) == units
            and sum((bottom, top_plate) == (("VSS",), ("VSS",)) for _, bottom, top_plate in nets) == dummies)


def erase(layout, top, name, chosen):
    shapes = top.shapes(layout.layer(*LAYERS[name]))
    doomed = [shape for shape in shapes.each() if chosen(shape.dbbox())]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)


def test_planted_breaks_are_found():
    data = drawn_record("cap_dc_in ringed")
    layout, top = cap_array.build(data)
    assert wired_as_the_netlist(data, layout, top)
    boxes = cap_array.mim_boxes(layout, top)
    corner = min(boxes, key=lambda box: (box.bottom, box.left))
    lowest_active = min(box.bottom for box in boxes if box.bottom > corner.bottom)

    # a Metal5 bar across the bottom dummies onto the BOTTOM bus
    shorted, shorted_top = cap_array.build(data)
    shorted_top.shapes(shorted.layer(*LAYERS["Metal5"])).insert(db.DBox(0, 0, shorted_top.dbbox().right, 3))
    assert not wired_as_the_netlist(data, shorted, shorted_top)

    # the TopVia1 of the corner dummy taken away
    untied, untied_top = cap_array.build(data)
    erase(untied, untied_top, "TopVia1",
          lambda box: corner.left <= box.center().x <= corner.right and box.center().y < corner.bottom)
    assert not wired_as_the_netlist(data, untied, untied_top)

    # the top strip of the bottom row taken away
    opened, opened_top = cap_array.build(data)
    erase(opened, opened_top, "TopMetal1",
          lambda box: box.bottom > lowest_active and box.top < lowest_active + data["unit"]["length"]
          and box.width() > data["unit"]["width"])
    assert not wired_as_the_netlist(data, opened, opened_top)


def test_units_at_one_pitch(drawn):
    data, layout, top = drawn
    boxes = cap_array.mim_boxes(layout, top)
    width, length = data["unit"]["width"], data["unit"]["length"]
    assert all(abs(box.width() - width) < 1e-6 and abs(box.height() - length) < 1e-6 for box in boxes)
    xs = sorted({round(box.left, 3) for box in boxes})
    ys = sorted({round(box.bottom, 3) for box in boxes})
    ring = 2 if data["dummy_ring"] else 0
    assert (len(xs), len(ys)) == (data["columns"] + ring, data["rows"] + ring)
    if len(boxes) == 1:
        # cap_feedback's one unit has no pitch to hold
        return
    pitches_x = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
    pitches_y = {round(b - a, 3) for a, b in zip(ys, ys[1:])}
    assert len(pitches_x) == len(pitches_y) == 1
    # the same gap in rows and columns
    assert round(pitches_x.pop() - width, 3) == round(pitches_y.pop() - length, 3)
    # every place of the grid holds one MIM
    assert sorted((round(box.left, 3), round(box.bottom, 3)) for box in boxes) == [(x, y) for x in xs for y in ys]


def test_neighbouring_mims_equally_spaced(drawn):
    data, layout, top = drawn
    boxes = cap_array.mim_boxes(layout, top)
    if sum(netlist_counts(data)) == 1:
        assert len(boxes) == 1
        return
    spaces = cap_array.nearest_spaces(boxes)
    assert max(spaces) - min(spaces) < 1e-6
    assert min(spaces) >= cap_array.MIM_SPACE - 1e-9


@pytest.mark.parametrize("name", RINGED)
def test_dummies_at_the_pitch_of_the_array(name):
    data = drawn_record(name + " ringed")
    drawing = cap_array.drawing(data)
    units = {(x, y) for _, _, x, y in drawing.units}
    dummies = {(x, y) for _, _, x, y in drawing.dummies}
    assert len(dummies) == netlist_counts(data)[1]
    assert not units & dummies
    for x, y in dummies:
        assert abs(x / drawing.pitch_x - round(x / drawing.pitch_x)) < 1e-9
        assert abs(y / drawing.pitch_y - round(y / drawing.pitch_y)) < 1e-9


def test_nearest_spaces_measure():
    boxes = [db.DBox(0, 0, 2, 2), db.DBox(2.59, 0, 4.59, 2), db.DBox(5.29, 0, 7.29, 2)]
    assert cap_array.nearest_spaces(boxes) == pytest.approx([0.59, 0.59, 0.70], rel=1e-6, abs=0)
    # unequal spaces in the other order
    assert cap_array.nearest_spaces(boxes[::-1]) == pytest.approx([0.70, 0.59, 0.59], rel=1e-6, abs=0)
    # corner to corner
    assert cap_array.nearest_spaces([db.DBox(0, 0, 1, 1), db.DBox(1.3, 1.4, 2, 2)]) == pytest.approx([0.5, 0.5], rel=1e-6, abs=0)
    assert cap_array.nearest_spaces([db.DBox(0, 0, 1, 1), db.DBox(1.6, 0, 2, 1)]) == pytest.approx([0.6, 0.6], rel=1e-6, abs=0)
    with pytest.raises(LayoutError, match="no space to measure"):
        cap_array.nearest_spaces([db.DBox(0, 0, 1, 1)])


def test_mim_boxes_refuses_missing_and_odd_shapes():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("empty")
    with pytest.raises(LayoutError, match="no MIM layer"):
        cap_array.mim_boxes(layout, cell)
    index = layout.layer(*LAYERS["MIM"])
    cell.shapes(index).insert(db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(2000, 1000),
                                          db.Point(1000, 1000), db.Point(1000, 2000), db.Point(0, 2000)]))
    with pytest.raises(LayoutError, match="not a rectangle"):
        cap_array.mim_boxes(layout, cell)


def test_no_metal_wider_than_slit_limit(drawn):
    data, layout, top = drawn
    assert cap_array.wide_metal(layout, top) == []


@pytest.mark.parametrize("width, wide", [(30.0, False), (30.01, True), (29.99, False)])
def test_wide_metal_limit(width, wide):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sheet")
    metal5 = layout.layer(*LAYERS["Metal5"])
    cell.shapes(metal5).insert(db.DBox(0, 0, width, 100))
    # a narrow strip beside it adds no width
    cell.shapes(layout.layer(*LAYERS["TopMetal1"])).insert(db.DBox(0, 0, 10, 100))
    assert cap_array.wide_metal(layout, cell) == (["Metal5"] if wide else [])


def test_wide_metal_sees_pieces_merged():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sheet")
    metal5 = layout.layer(*LAYERS["Metal5"])
    cell.shapes(metal5).insert(db.DBox(0, 0, 16, 50))
    cell.shapes(metal5).insert(db.DBox(16, 0, 31, 50))
    assert cap_array.wide_metal(layout, cell) == ["Metal5"]
    # a comb of strips 27 um high on a spine 10 um wide is narrow everywhere
    other = layout.create_cell("comb")
    other.shapes(metal5).insert(db.DBox(0, 0, 10, 100))
    for y in (0, 30, 60):
        other.shapes(metal5).insert(db.DBox(10, y, 100, y + 27))
    assert cap_array.wide_metal(layout, other) == []


def test_straps_at_the_record_current():
    for name in DRAWN:
        data = drawn_record(name)
        checked = {strap: (metal, width, current) for strap, metal, width, current in cap_array.drawing(data).straps}
        whole = data["current"] * 1e3
        assert checked["BOTTOM bus"][0] == "Metal5" and checked["TOP bus"][0] == "TopMetal1"
        assert checked["BOTTOM bus"][2] == pytest.approx(whole, rel=1e-6, abs=0)
        assert checked["TOP bus"][2] == pytest.approx(whole, rel=1e-6, abs=0)
        assert checked["BOTTOM row strip"][2] == pytest.approx(whole / data["rows"], rel=1e-6, abs=0)
        assert checked["TOP row strip"][2] == pytest.approx(whole / data["rows"], rel=1e-6, abs=0)
        # the buses lie one over the other, alike wide
        assert checked["BOTTOM bus"][1] == checked["TOP bus"][1]
        for metal, width, current in checked.values():
            assert straps.capacity_ma(metal, width) >= current


def test_bus_width_by_hand():
    # 20 mA on Metal5 at 2 mA/um is 10 um, and the TopMetal1 bus over it takes the same width
    checked = {strap: width for strap, _, width, _ in cap_array.drawing(record("cap_decap")).straps}
    assert checked["BOTTOM bus"] == pytest.approx(10.0, rel=1e-6, abs=0)
    assert checked["TOP bus"] == pytest.approx(10.0, rel=1e-6, abs=0)
    # 3 mA needs 1.5 um of Metal5, and TM1.a sets 1.64 um for both
    checked = {strap: width for strap, _, width, _ in cap_array.drawing(record("cap_bypass")).straps}
    assert checked["BOTTOM bus"] == pytest.approx(1.64, rel=1e-6, abs=0)
    assert checked["TOP bus"] == pytest.approx(1.64, rel=1e-6, abs=0)


def test_bus_past_its_limit_stops_the_build():
    # a Metal5 bus may be at most 30 um wide (Slt.c), 60 mA at 2 mA/um
    with pytest.raises(straps.StrapError, match="BOTTOM bus"):
        cap_array.build(variant("cap_decap", current=60.01e-3))
    cap_array.build(variant("cap_decap", current=60.0e-3))


def test_row_strip_past_its_limit_stops_the_build():
    # a row strip of 7.26 + 1.2 um Metal5 carries 16.92 mA, half of what the two rows share
    with pytest.raises(straps.StrapError, match="BOTTOM row strip"):
        cap_array.build(variant("cap_dc_out", current=33.85e-3))
    cap_array.build(variant("cap_dc_out", current=33.84e-3))


def test_bottom_plate_past_the_slit_limit_refused():
    # the record reader refuses the size first, and the generator on its own as well
    with pytest.raises(records.RecordError, match="Slt.c"):
        variant("cap_bypass", side=28.81)
    with pytest.raises(LayoutError, match="Slt.c"):
        cap_array.build(variant("cap_bypass", checked=False, side=28.81))
    layout, top = cap_array.build(variant("cap_bypass", side=28.8))
    assert cap_array.wide_metal(layout, top) == []


def test_top_plate_below_topmetal1_width_refused():
    # the PCell draws a top plate of 1.26 um up to a unit of 2.35 um, and 2.52 um at 2.4 um
    with pytest.raises(records.RecordError, match="TM1.a"):
        variant("cap_bypass", side=2.39)
    with pytest.raises(LayoutError, match="TM1.a"):
        cap_array.build(variant("cap_bypass", checked=False, side=2.35))
    cap_array.build(variant("cap_bypass", side=2.4))


def test_ports_labelled(drawn):
    data, layout, top = drawn
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        for shape in top.shapes(layout.layer(*LAYERS[metal + ".text"])).each():
            found[shape.text_string] = metal
    assert found == {"TOP": "TopMetal1", "BOTTOM": "Metal5", "VSS": "Metal1"}
    box = top.dbbox()
    assert (box.left, box.bottom) == (0, 0)


def test_ports_side_by_side(drawn):
    data, layout, top = drawn
    assert cap_array.loop_findings(layout, top) == []
    loop = cap_array.port_loop(layout, top)
    assert loop.label_distance <= cap_array.LOOP_LABEL_DISTANCE_MAX
    assert min(loop.top_cover, loop.bottom_cover) >= cap_array.LOOP_COVER_MIN
    # both at the cell's lower edge
    for metal, text in (("TopMetal1", "TOP"), ("Metal5", "BOTTOM")):
        position = cap_array.port_label(layout, top, metal, text)
        assert position.y * layout.dbu <= cap_array.PIN_LENGTH


def bus_shape(layout, top, metal):
    """The bus of a metal in a built cell without dummies: its one shape that reaches the cell's lower edge."""
    found = [shape for shape in top.shapes(layout.layer(*LAYERS[metal])).each() if shape.bbox().bottom == 0]
    assert len(found) == 1
    return found[0]


def move_port(layout, top, metal, text, dx):
    """Move a port's pin and label sideways by dx um."""
    for name in (metal + ".pin", metal + ".text"):
        for shape in top.shapes(layout.layer(*LAYERS[name])).each():
            if name.endswith(".pin") or shape.text_string == text:
                shape.transform(db.DTrans(dx, 0))


def test_planted_loops_are_found():
    data = record("cap_bypass")
    boxes = cap_array.mim_boxes(*cap_array.build(data))
    left = min(box.left for box in boxes)

    # the TOP bus left of the array, as the array was drawn before, BOTTOM still on the right
    opposite, opposite_top = cap_array.build(data)
    bus = bus_shape(opposite, opposite_top, "TopMetal1")
    box = bus.dbbox()
    width = box.width()
    opposite_top.shapes(opposite.layer(*LAYERS["TopMetal1"])).erase(bus)
    new_left = left - cap_array.METAL5_ENCLOSURE - width
    topmetal = opposite_top.shapes(opposite.layer(*LAYERS["TopMetal1"]))
    topmetal.insert(db.DBox(new_left, box.bottom, new_left + width, box.top))
    for strip in [shape.dbbox() for shape in topmetal.each() if shape.dbbox().width() > data["unit"]["width"]]:
        topmetal.insert(db.DBox(new_left, strip.bottom, strip.left + 1, strip.top))
    move_port(opposite, opposite_top, "TopMetal1", "TOP", new_left - box.left)
    assert wired_as_the_netlist(data, opposite, opposite_top)
    found = cap_array.loop_findings(opposite, opposite_top)
    assert len(found) == 2 and "labels" in found[0] and "TOP bus over BOTTOM 0.000" in found[1]

    # the TOP bus 1 um to the right: its label stays near, but it leaves the BOTTOM bus
    moved, moved_top = cap_array.build(data)
    bus = bus_shape(moved, moved_top, "TopMetal1")
    box = bus.dbbox()
    bus.transform(db.DTrans(1.0, 0))
    topmetal = moved_top.shapes(moved.layer(*LAYERS["TopMetal1"]))
    for strip in [shape.dbbox() for shape in topmetal.each() if shape.dbbox().width() > data["unit"]["width"]]:
        topmetal.insert(db.DBox(strip.right - 0.1, strip.bottom, box.left + 1.0, strip.top))
    move_port(moved, moved_top, "TopMetal1", "TOP", 1.0)
    assert wired_as_the_netlist(data, moved, moved_top)
    loop = cap_array.port_loop(moved, moved_top)
    assert loop.label_distance == pytest.approx(1.0, rel=1e-6, abs=0)
    found = cap_array.loop_findings(moved, moved_top)
    assert len(found) == 1 and found[0].startswith("TOP bus over BOTTOM")

    # the BOTTOM label 3 um along its own bus, away from TOP's
    apart, apart_top = cap_array.build(data)
    for shape in apart_top.shapes(apart.layer(*LAYERS["Metal5.text"])).each():
        shape.transform(db.DTrans(0, 3.0))
    found = cap_array.loop_findings(apart, apart_top)
    assert found == ["TOP and BOTTOM labels 3.000 um apart, more than 2 um"]


def loop_cell(top_length=45.0, bottom_length=45.0, top_at=(11.6, 5.0), bottom_at=(11.6, 5.0), mim=True,
              texts=(("TopMetal1", "TOP"), ("Metal5", "BOTTOM"))):
    """One 10 um MIM with a 2 um TopMetal1 bus over a 2 um Metal5 bus right of it; both buses end at y = 9 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("loop")

    def put(name, shape):
        cell.shapes(layout.layer(*LAYERS[name])).insert(shape)
    if mim:
        put("MIM", db.DBox(0, 0, 10, 10))
    put("Metal5", db.DBox(-0.6, -0.6, 10.6, 10.6))
    put("TopMetal1", db.DBox(1, 1, 10.6, 9))
    if bottom_length:
        put("Metal5", db.DBox(10.6, 9 - bottom_length, 12.6, 9))
    if top_length:
        put("TopMetal1", db.DBox(10.6, 9 - top_length, 12.6, 9))
    for (metal, text), (x, y) in zip(texts, (top_at, bottom_at)):
        put(metal + ".text", db.DText(text, db.DTrans(x, y)))
    return layout, cell


def test_loop_measure_by_hand():
    loop = cap_array.port_loop(*loop_cell(top_length=45.0, bottom_length=50.0))
    assert (loop.label_distance, loop.top_cover, loop.bottom_cover) == pytest.approx((0.0, 1.0, 0.9), rel=1e-6, abs=0)
    assert cap_array.loop_findings(*loop_cell()) == []


@pytest.mark.parametrize("offset, fails", [(2.0, False), (2.01, True), (1.99, False)])
def test_loop_label_distance_limit(offset, fails):
    found = cap_array.loop_findings(*loop_cell(bottom_at=(11.6, 5.0 - offset)))
    assert bool(found) == fails
    if fails:
        assert found == ["TOP and BOTTOM labels 2.010 um apart, more than 2 um"]


@pytest.mark.parametrize("top_length, bottom_length, message", [
    (45.0, 50.0, None),
    (45.0, 50.01, "BOTTOM bus under TOP 0.900 of its area"),
    (50.0, 45.0, None),
    (50.01, 45.0, "TOP bus over BOTTOM 0.900 of its area"),
    (45.0, 55.0, "BOTTOM bus under TOP 0.818"),
    (55.0, 45.0, "TOP bus over BOTTOM 0.818"),
])
def test_loop_cover_limit_in_both_orders(top_length, bottom_length, message):
    found = cap_array.loop_findings(*loop_cell(top_length=top_length, bottom_length=bottom_length))
    if message is None:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(message)


@pytest.mark.parametrize("changes, message", [
    ({"texts": (("TopMetal1", "BOTTOM"), ("Metal5", "BOTTOM"))}, "0 TOP labels on TopMetal1"),
    ({"texts": (("Metal5", "TOP"), ("Metal5", "BOTTOM"))}, "0 TOP labels on TopMetal1"),
    ({"texts": (("TopMetal1", "TOP"), ("Metal5", "bottom"))}, "0 BOTTOM labels on Metal5"),
    ({"texts": (("TopMetal1", "TOP"), ("TopMetal1", "TOP"))}, "2 TOP labels on TopMetal1"),
    ({"top_at": (20.0, 5.0)}, "TOP label on no TopMetal1"),
    ({"bottom_at": (20.0, 5.0)}, "BOTTOM label on no Metal5"),
    ({"mim": False}, "TOP covers no MIM"),
    ({"top_length": 0, "bottom_length": 0, "top_at": (5.0, 5.0), "bottom_at": (5.0, 5.0)}, "no TOP or BOTTOM bus"),
])
def test_loop_measure_refuses_what_it_cannot_read(changes, message):
    with pytest.raises(LayoutError, match=message):
        cap_array.loop_findings(*loop_cell(**changes))


def test_lef_pins(tmp_path):
    for name in CAPS:
        written = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path), ["lef"])
        text = open(written[0]).read()
        pins = {}
        for block in text.split("  PIN ")[1:]:
            pin = block.split()[0]
            body = block.split(f"END {pin}")[0]
            pins[pin] = [line.split()[1] for line in body.splitlines() if line.strip().startswith("LAYER")]
        assert pins == {"TOP": ["TopMetal1"], "BOTTOM": ["Metal5"], "VSS": ["Metal1"]}


def test_rings_closed(drawn, tmp_path):
    data, layout, top = drawn
    path = str(tmp_path / (data["cell"] + ".gds"))
    layout.write(path)
    findings, devices = ring_check.run(path)
    assert findings == []
    assert devices == sum(netlist_counts(data))


def least_space_of(project, name):
    """The least MIM space of a record or ring variant drawn by the generator of a project folder, in a process of
    its own."""
    path = os.path.join(ROOT, "records", name.split()[0] + ".yaml")
    script = ("import sys; from rfprimitives.cells import cap_array, kinds; "
              f"data = kinds.read({path!r}); data['dummy_ring'] = data['dummy_ring'] or {name.endswith(' ringed')}; "
              "layout, top = cap_array.build(data); "
              "print(min(cap_array.nearest_spaces(cap_array.mim_boxes(layout, top))))")
    result = subprocess.run([sys.executable, "-c", script], cwd=project, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PYTHONPATH=str(project)))
    assert result.returncode == 0, result.stderr
    return float(result.stdout.split()[-1])


def test_spacing_fault_cuts_one_space(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    text = open(PATCH).read()
    assert text.lower().startswith("deliberate test bug")
    copy_root = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rfprimitives"), copy_root / "rfprimitives",
                    ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=copy_root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # a single unit without a ring has no neighbour to move
    single = [name for name in CAPS if record(name)["rows"] * record(name)["columns"] == 1]
    assert single == ["cap_feedback"]
    for name in DRAWN:
        if name in single:
            continue
        assert least_space_of(copy_root, name) == pytest.approx(0.5, rel=1e-6, abs=0)
        assert least_space_of(ROOT, name) >= cap_array.MIM_SPACE - 1e-9
