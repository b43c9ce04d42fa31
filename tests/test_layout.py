import copy
import hashlib
import os

import klayout.db as db
import pytest

from rfprimitives import build
from rfprimitives.cells import isolated_nmos, kinds, mirror, reference_stack
from rfprimitives.checks import ring_check
from rfprimitives.layout import kit, straps
from rfprimitives.layout.technology import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def record(name):
    return kinds.read(os.path.join(ROOT, "records", name + ".yaml"))


def gate_count(layout, top):
    """Gates over Activ in the flattened cell."""
    gates = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["GatPoly"])))
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["Activ"])))
    return (gates & activ).count()


def labels(layout, top):
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            found[shape.text_string] = metal
    return found


@pytest.mark.parametrize("name", ["mirror_1to5", "mirror_1to20"])
def test_mirror_finger_counts_follow_the_ratio(name):
    data = record(name)
    layout, top = mirror.build(data)
    unit = data["unit"]
    output = mirror.output_units(data)
    reference = data["reference_units"]
    expected = (output + reference) * (unit["fingers"] + unit["cascode_fingers"])
    expected += 2 * data["dummies"] * (unit["fingers"] + unit["cascode_fingers"])
    assert gate_count(layout, top) == expected


def test_mirror_ratio_changes_only_the_output_units():
    data = copy.deepcopy(record("mirror_1to20"))
    data["ratio"] = 10
    layout, top = mirror.build(data)
    unit = data["unit"]
    per_unit = unit["fingers"] + unit["cascode_fingers"]
    assert gate_count(layout, top) == (10 + 1 + 2) * per_unit


@pytest.mark.parametrize("name", ["mirror_1to5", "mirror_1to20"])
def test_mirror_ports_labelled_in_top_cell(name):
    layout, top = mirror.build(record(name))
    assert labels(layout, top) == {"IBIAS": "Metal3", "OUT": "Metal2", "VDD": "Metal1", "VSS": "Metal2"}


def test_isolated_nmos_ports_labelled():
    layout, top = isolated_nmos.build(record("isolated_nmos"))
    assert labels(layout, top) == {"D": "Metal2", "G": "Metal1", "VDD": "Metal1", "VSS": "Metal2"}


def test_mirror_origin_at_lower_left():
    layout, top = mirror.build(record("mirror_1to5"))
    box = top.dbbox()
    assert (box.left, box.bottom) == (0, 0)


def test_mirror_straps_carry_the_record_currents():
    layout = db.Layout()
    drawing = mirror.MirrorDrawing(record("mirror_1to20"), layout, layout.create_cell("mirror_1to20"))
    drawing.draw()
    found = {name: (metal, width, current) for name, metal, width, current in drawing.straps}
    # 20 x 0.25 mA on the OUT bus and 21 x 0.25 mA on the VSS bus, at 2 mA/um of Metal2
    assert found["OUT bus"][2] == pytest.approx(5.0, rel=1e-6, abs=0)
    assert found["OUT bus"][1] == pytest.approx(2.5, rel=1e-6, abs=0)
    assert found["VSS bus"][2] == pytest.approx(5.25, rel=1e-6, abs=0)
    assert found["VSS bus"][1] == pytest.approx(2.63, rel=1e-6, abs=0)


def test_unit_too_few_fingers_stops_the_build():
    data = copy.deepcopy(record("mirror_1to20"))
    # one finger a unit at 0.4 mA puts at least 0.4 mA on every stripe, past 0.36 mA
    data["unit"]["fingers"] = 1
    data["reference_current"] = 0.4e-3
    with pytest.raises(straps.StrapError):
        mirror.build(data)


def test_isolated_nmos_past_stripe_limit_stops_the_build():
    data = copy.deepcopy(record("isolated_nmos"))
    # 2 x 1.09 mA / 6 = 0.363 mA a stripe, just past 0.36 mA
    data["drain_current"] = 1.09e-3
    with pytest.raises(straps.StrapError):
        isolated_nmos.build(data)
    data["drain_current"] = 1.08e-3
    isolated_nmos.build(data)


@pytest.mark.parametrize("name", ["isolated_nmos", "mirror_1to5", "mirror_1to20", "reference_stack"])
def test_built_rings_are_closed(tmp_path, name):
    written = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path), ["gds"])
    findings, gates = ring_check.run(written[0])
    assert findings == []
    assert gates > 0


def test_failed_build_leaves_no_output(tmp_path):
    path = tmp_path / "mirror_1to20.yaml"
    text = open(os.path.join(ROOT, "records", "mirror_1to20.yaml")).read()
    path.write_text(text.replace("fingers: 3", "fingers: 1").replace("0.25e-3", "0.4e-3"))
    assert build.main([str(path), "--out", str(tmp_path / "out")]) == 1
    leftovers = [name for _, _, names in os.walk(tmp_path / "out") for name in names]
    assert leftovers == []


def test_wrong_kit_stops_the_build(tmp_path):
    path = tmp_path / "mirror_1to20.yaml"
    text = open(os.path.join(ROOT, "records", "mirror_1to20.yaml")).read()
    path.write_text(text.replace("kit: ihp-sg13g2", "kit: nokit"))
    assert build.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_stack_draws_only_its_reference_units():
    data = record("reference_stack")
    layout, top = reference_stack.build(data)
    unit = data["unit"]
    per_unit = unit["fingers"] + unit["cascode_fingers"]
    assert gate_count(layout, top) == (data["reference_units"] + 2 * data["dummies"]) * per_unit


@pytest.mark.parametrize("units, dummies", [(1, 0), (3, 2), (8, 4)])
def test_stack_gates_follow_units_and_dummies(units, dummies):
    data = copy.deepcopy(record("reference_stack"))
    data["reference_units"], data["dummies"] = units, dummies
    layout, top = reference_stack.build(data)
    assert gate_count(layout, top) == (units + 2 * dummies) * (4 + 2)


def test_stack_ports_labelled_in_top_cell():
    layout, top = reference_stack.build(record("reference_stack"))
    assert labels(layout, top) == {"IBIAS": "Metal3", "TOP": "Metal3", "VDD": "Metal1", "VSS": "Metal2"}
    assert (top.dbbox().left, top.dbbox().bottom) == (0, 0)


def shapes_at(layout, top, name, point):
    """Flat shapes of a layer that hold a point."""
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[name])))
    return region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def test_stack_labels_on_their_risers():
    # TOP on the left riser, which runs down to the common-source gate strap, and IBIAS on the right one,
    # which runs down to the common-gate gate strap
    layout, top = reference_stack.build(record("reference_stack"))
    texts = [(shape.text_string, shape.text.trans.disp)
             for shape in top.shapes(layout.find_layer(*LAYERS["Metal3.text"])).each()]
    risers = {}
    for name, point in texts:
        riser = shapes_at(layout, top, "Metal3", point)
        assert riser.count() == 1, name
        risers[name] = riser.bbox()
    assert risers["TOP"].right < risers["IBIAS"].left
    assert risers["TOP"].bottom < risers["IBIAS"].bottom


def test_stack_straps_carry_the_reference_current():
    layout = db.Layout()
    drawing = reference_stack.ReferenceStackDrawing(record("reference_stack"), layout,
                                                    layout.create_cell("reference_stack"))
    drawing.draw()
    found = {name: (metal, width, current) for name, metal, width, current in drawing.straps}
    assert "OUT bus" not in found and "X bridge" not in found
    for name in ("VSS bus", "TOP strap", "riser", "bias resistor wire", "X plate"):
        assert found[name][2] == pytest.approx(0.25, rel=1e-6, abs=0), name


@pytest.mark.parametrize("current, fails", [(0.30e-3, False), (0.31e-3, True)])
def test_stack_bias_rppd_contacts(current, fails):
    # the 0.5 um rppd has one contact at each end, 0.3 mA
    data = copy.deepcopy(record("reference_stack"))
    data["reference_current"] = current
    if fails:
        with pytest.raises(straps.StrapError, match="bias rppd contacts: 1 Cont carry at most 0.300 mA"):
            reference_stack.build(data)
    else:
        reference_stack.build(data)


@pytest.mark.parametrize("current, fails", [(0.6, False), (0.61, True)])
def test_stack_bias_rppd_density(current, fails):
    # a 0.5 um rppd takes 0.6 mA; the wide PCell's contacts carry more, so the density alone is held
    layout = db.Layout()
    drawing = reference_stack.ReferenceStackDrawing(record("reference_stack"), layout, layout.create_cell("stack"))
    wide = kit.pcell(layout, "rppd", w=kit.um(10.0), l=kit.um(2.65))
    terminals = [shape.dbbox() for shape in wide.shapes(layout.find_layer(*LAYERS["Metal1"])).each()]
    assert len(terminals) == 2
    if fails:
        with pytest.raises(straps.StrapError, match="over 1.2 mA/um"):
            drawing.check_bias_resistor(wide, terminals, current)
    else:
        drawing.check_bias_resistor(wide, terminals, current)


def test_stack_bias_rppd_without_contacts_fails():
    layout = db.Layout()
    drawing = reference_stack.ReferenceStackDrawing(record("reference_stack"), layout, layout.create_cell("stack"))
    rppd = kit.pcell(layout, "rppd", w=kit.um(0.5), l=kit.um(2.65))
    with pytest.raises(straps.StrapError, match="0 Cont"):
        drawing.check_bias_resistor(rppd, [db.DBox(100, 100, 101, 101)], 0.1)



def digest(layout, top):
    """A hash of every layer's merged flat polygons and its texts."""
    lines = []
    for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        polygons = sorted(str(polygon) for polygon in region.each())
        texts = sorted(f"{text.string} {text.trans.disp.x} {text.trans.disp.y}"
                       for text in db.Texts(top.begin_shapes_rec(index)).each())
        if polygons or texts:
            lines.append(f"{info.layer}/{info.datatype}: " + "; ".join(polygons) + " | " + "; ".join(texts))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


# the mirrors as drawn before the reference stack shared their generator, equal to these layouts
# in a KLayout XOR of every layer and in their texts
MIRROR_DIGESTS = {
    "mirror_1to5": "f7b047aa169b0ce01384f457ce338d1659f269aea151e8b9ff079d457972cc3d",
    "mirror_1to20": "253fe589cc1301c9798529a185d4aa2deaa3cfe8323c40af4cab3e19c0ec74d2",
}


@pytest.mark.parametrize("name", MIRROR_DIGESTS)
def test_mirrors_draw_as_before_the_stack(name):
    assert digest(*mirror.build(record(name))) == MIRROR_DIGESTS[name]


def test_digest_sees_a_moved_label():
    layout, top = mirror.build(record("mirror_1to5"))
    before = digest(layout, top)
    shapes = top.shapes(layout.find_layer(*LAYERS["Metal2.text"]))
    label = next(shape for shape in shapes.each() if shape.text_string == "OUT")
    label.text = db.Text("OUT", label.text.trans * db.Trans(5, 0))
    assert digest(layout, top) != before
