import copy
import os

import klayout.db as db
import pytest

from rfprimitives import build
from rfprimitives.cells import isolated_nmos, kinds, mirror
from rfprimitives.checks import ring_check
from rfprimitives.layout import straps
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


@pytest.mark.parametrize("name", ["isolated_nmos", "mirror_1to5", "mirror_1to20"])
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
