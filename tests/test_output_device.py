import copy
import os

import klayout.db as db
import pytest

from rfprimitives import build, records
from rfprimitives.cells import kinds, output_device
from rfprimitives.checks import ring_check
from rfprimitives.layout import straps
from rfprimitives.layout.technology import LAYERS, RULES, VIA_PITCH

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "records", "m2_device.yaml")


def record():
    return kinds.read(RECORD)


@pytest.fixture(scope="module")
def built():
    return output_device.build(record())


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def labels(layout, top):
    """Each port's metal and text position, in the top cell only."""
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            found[shape.text_string] = (metal, shape.text.position())
    return found


def net_shapes(layout, top, port, metal="Metal2"):
    """The merged metal under a port's label and the Via1 cuts that touch it."""
    where = labels(layout, top)
    if port not in where or where[port][0] != metal:
        raise AssertionError(f"no {metal} label {port}")
    texts = db.Texts()
    texts.insert(db.Text(port, db.Trans(where[port][1])))
    wire = region(layout, top, metal).merged().interacting(texts)
    cuts = region(layout, top, "Via1").interacting(wire)
    if wire.is_empty():
        raise AssertionError(f"{port}: no {metal} under the label")
    return wire, cuts


def feed_x(layout, top):
    """The feed line, through the D label, in database units."""
    return labels(layout, top)["D"][1].x


def mirror_difference(layout, top, port, metal="Metal2"):
    """What the net's metal and Via1 lack of their mirror image about the feed line."""
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * feed_x(layout, top), 0))
    difference = db.Region()
    for shapes in net_shapes(layout, top, port, metal):
        difference += shapes ^ shapes.transformed(mirror)
    return difference


def device_instance(layout, top):
    found = [inst for inst in top.each_inst() if inst.cell.name.startswith("nmos")]
    assert len(found) == 1
    return found[0]


def stripes(layout, top):
    """The PCell's Metal1 stripes in the top cell's coordinates, left to right."""
    inst = device_instance(layout, top)
    index = layout.find_layer(*LAYERS["Metal1"])
    boxes = [shape.bbox().transformed(inst.trans) for shape in inst.cell.shapes(index).each()]
    return sorted(boxes, key=lambda box: box.left)


def uncovered_stripes(layout, top):
    """Indices of stripes whose Via1 column leaves a stretch longer than a pitch without a cut."""
    dbu = layout.dbu
    cuts = region(layout, top, "Via1")
    reach = round((VIA_PITCH / 2 + RULES["via_endcap"]) / dbu)
    pitch = round(VIA_PITCH / dbu)
    found = []
    for index, stripe in enumerate(stripes(layout, top)):
        column = sorted((box.bottom, box.top) for box in
                        (polygon.bbox() for polygon in cuts.interacting(db.Region(stripe)).each()))
        if (not column or column[0][0] - stripe.bottom > reach or stripe.top - column[-1][1] > reach
                or any(b[0] - a[0] > pitch for a, b in zip(column, column[1:]))):
            found.append(index)
    return found


def test_drain_comb_is_mirror_symmetric(built):
    layout, top = built
    wire, cuts = net_shapes(layout, top, "D")
    # 20 fingers and the bus in one piece, 10 cuts on each finger
    assert wire.count() == 1 and cuts.count() == 200
    assert mirror_difference(layout, top, "D").is_empty()


def test_shortened_drain_finger_breaks_the_symmetry(built):
    layout, top = built
    planted = layout.dup()
    planted_top = planted.cell(top.name)
    wire, _ = net_shapes(planted, planted_top, "D")
    index = planted.find_layer(*LAYERS["Metal2"])
    # the leftmost drain finger, shortened by a micrometre at its lower end
    width = round(output_device.COMB_WIDTH / planted.dbu)
    fingers = [shape for shape in planted_top.shapes(index).each()
               if shape.is_box() and shape.box.width() == width and wire.interacting(db.Region(shape.box)).count()]
    finger = min(fingers, key=lambda shape: shape.box.left)
    box = finger.box
    finger.box = db.Box(box.left, box.bottom + round(1.0 / planted.dbu), box.right, box.top)
    assert not mirror_difference(planted, planted_top, "D").is_empty()
    assert mirror_difference(layout, top, "D").is_empty()


def test_source_comb_is_mirror_symmetric(built):
    layout, top = built
    wire, cuts = net_shapes(layout, top, "S")
    assert wire.count() == 1 and cuts.count() == 210
    assert mirror_difference(layout, top, "S").is_empty()


def test_gate_wiring_is_mirror_symmetric(built):
    layout, top = built
    wire, cuts = net_shapes(layout, top, "G", "Metal1")
    # both gate bars and both risers in one piece
    assert wire.count() == 1 and wire.bbox().width() > device_instance(layout, top).bbox().width()
    assert mirror_difference(layout, top, "G", "Metal1").is_empty()


def test_feeds_sit_on_the_device_centre_line(built):
    layout, top = built
    inst = device_instance(layout, top)
    centre = inst.bbox().center().x
    where = labels(layout, top)
    assert where["D"][1].x == centre
    assert where["S"][1].x == centre


def test_drain_bus_lies_above_and_source_bus_below(built):
    layout, top = built
    box = device_instance(layout, top).bbox()
    drain, _ = net_shapes(layout, top, "D")
    source, _ = net_shapes(layout, top, "S")
    assert drain.bbox().top > box.top and drain.bbox().bottom <= box.bottom + round(0.2 / layout.dbu)
    assert source.bbox().bottom < box.bottom and source.bbox().top >= box.top - round(0.2 / layout.dbu)


def test_every_stripe_has_via1_along_its_length(built):
    layout, top = built
    found = stripes(layout, top)
    assert len(found) == 41
    assert uncovered_stripes(layout, top) == []
    cuts = region(layout, top, "Via1")
    drain, _ = net_shapes(layout, top, "D")
    source, _ = net_shapes(layout, top, "S")
    for index, stripe in enumerate(found):
        column = cuts.interacting(db.Region(stripe))
        # a 4 um stripe holds (4 - 2 x 0.05 - 0.19) / 0.41 + 1 = 10 cuts at the 0.41 um pitch
        assert column.count() == 10
        net = drain if index % 2 else source
        assert column.not_interacting(net).is_empty()


def test_missing_cut_is_found(built):
    layout, top = built
    planted = layout.dup()
    planted_top = planted.cell(top.name)
    stripe = stripes(planted, planted_top)[7]
    index = planted.find_layer(*LAYERS["Via1"])
    column = sorted((shape for shape in planted_top.shapes(index).each()
                     if stripe.overlaps(shape.bbox())), key=lambda shape: shape.bbox().bottom)
    planted_top.shapes(index).erase(column[4])
    assert uncovered_stripes(planted, planted_top) == [7]


def test_straps_carry_the_record_current():
    layout = db.Layout()
    drawing = output_device.OutputDeviceDrawing(record(), layout, layout.create_cell("m2_device"))
    drawing.draw()
    found = {name: (metal, width, current) for name, metal, width, current in drawing.straps}
    # 5 mA fed from the middle: 2.5 mA each side, at 2 mA/um of Metal2
    assert found["drain bus"] == ("Metal2", pytest.approx(1.25, rel=1e-6, abs=0), pytest.approx(2.5, rel=1e-6, abs=0))
    assert found["source bus"] == ("Metal2", pytest.approx(1.25, rel=1e-6, abs=0), pytest.approx(2.5, rel=1e-6, abs=0))
    # 2 x 5 mA / 40 fingers on each inner stripe
    assert found["comb fingers"] == ("Metal2", pytest.approx(0.26, rel=1e-6, abs=0), pytest.approx(0.25, rel=1e-6, abs=0))
    assert found["stripes beside Metal2"][2] < 0.25
    assert found["VSS tie bus"][2] == 0.0


@pytest.mark.parametrize("current, fails", [(12.05e-3, True), (11.95e-3, False)])
def test_stripe_limit(current, fails):
    data = copy.deepcopy(record())
    # a comb finger alone carries 2I/40, and 0.26 um of Metal2 at most 0.6 mA: 12 mA
    data["drain_current"] = current
    if fails:
        with pytest.raises(straps.StrapError, match="comb fingers"):
            output_device.build(data)
    else:
        output_device.build(data)


def test_ports_labelled_in_top_cell(built):
    layout, top = built
    assert {port: metal for port, (metal, _) in labels(layout, top).items()} == {
        "D": "Metal2", "S": "Metal2", "VSS": "Metal2", "G": "Metal1", "VDD": "Metal1"}


def test_built_rings_are_closed(tmp_path):
    written = build.build(RECORD, str(tmp_path), ["gds"])
    findings, gates = ring_check.run(written[0])
    assert findings == []
    assert gates == 40


def test_odd_finger_count_is_refused(tmp_path):
    path = tmp_path / "m2_device.yaml"
    path.write_text(open(RECORD).read().replace("fingers: 40", "fingers: 41"))
    with pytest.raises(records.RecordError, match="odd"):
        build.build(str(path), str(tmp_path / "out"))
    assert build.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
