import copy
import os

import klayout.db as db
import pytest

import scratch_project
from rfprimitives import build
from rfprimitives.cells import kinds, pair
from rfprimitives.checks import ring_check
from rfprimitives.extraction import net_capacitance
from rfprimitives.layout import straps
from rfprimitives.layout.devices import LayoutError
from rfprimitives.layout.technology import LAYERS
from rfprimitives.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIRS = ["pair_m1", "pair_pmos"]


def record(name):
    return kinds.read(os.path.join(ROOT, "records", name + ".yaml"))


def variant(base, **changes):
    data = copy.deepcopy(record(base))
    for key, value in changes.items():
        if key == "fingers":
            data["unit"]["fingers"] = value
        else:
            data[key] = value
    data["cell"] = f"{base}_{'_'.join(f'{key}{value}' for key, value in changes.items())}"
    # the current follows the fingers, as the 1:1 mirror fault cuts both
    base_record = record(base)
    data["side_current"] = base_record["side_current"] * (data["units"] * data["unit"]["fingers"]) / (
        base_record["units"] * base_record["unit"]["fingers"])
    return kinds.validate(data)


# one and five units a side, with units of two and of four fingers
VARIANTS = [("pair_m1", {"units": 1}), ("pair_m1", {"units": 5}), ("pair_m1", {"units": 1, "fingers": 2}),
            ("pair_m1", {"units": 5, "fingers": 2}), ("pair_pmos", {"units": 1}),
            ("pair_pmos", {"units": 5, "fingers": 2}), ("pair_m1", {}), ("pair_pmos", {})]


def variant_id(case):
    base, changes = case
    return base + "".join(f"-{key}{value}" for key, value in changes.items())


@pytest.fixture(scope="module", params=VARIANTS, ids=variant_id)
def drawn(request):
    base, changes = request.param
    data = variant(base, **changes) if changes else record(base)
    layout, top = pair.build(data)
    return data, layout, top


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def sides_of_gates(layout, top):
    """Centre x of each gate, by the side of the row where its poly meets a contact: A below, B above."""
    activ = flat_region(layout, top, "Activ")
    poly = flat_region(layout, top, "GatPoly")
    contacts = flat_region(layout, top, "Cont") - activ
    row = activ.bbox()
    found = {"A": [], "B": [], "dummy": []}
    for gate in (poly & activ).each_merged():
        box = gate.bbox()
        column = db.Region(db.Box(box.left, row.bottom - 2000, box.right, row.top + 2000))
        below = not (contacts & column & db.Region(db.Box(box.left, row.bottom - 2000, box.right, box.bottom))).is_empty()
        above = not (contacts & column & db.Region(db.Box(box.left, box.top, box.right, row.top + 2000))).is_empty()
        if below and above:
            found["dummy"].append(box.center().x)
        elif below:
            found["A"].append(box.center().x)
        elif above:
            found["B"].append(box.center().x)
        else:
            raise AssertionError(f"gate at {box.center()} has no gate contact")
    return found


def test_pattern_is_common_centroid():
    for cells in range(1, 13):
        row = pair.pattern(cells)
        fingers = {"A": 0, "B": 0}
        moments = {"A": 0.0, "B": 0.0}
        position = 0
        for side, count in row:
            for _ in range(count):
                moments[side] += position
                fingers[side] += 1
                position += 1
        assert fingers == {"A": 2 * cells, "B": 2 * cells}
        assert moments["A"] == moments["B"]


def test_pattern_small_cases():
    assert pair.pattern(1) == [("A", 1), ("B", 1), ("B", 1), ("A", 1)]
    assert pair.pattern(2) == [("A", 2), ("B", 2), ("B", 2), ("A", 2)]
    assert pair.pattern(3) == [("A", 1), ("B", 1), ("A", 2), ("B", 2), ("B", 2), ("A", 2), ("B", 1), ("A", 1)]
    with pytest.raises(LayoutError):
        pair.pattern(0)


def test_drawn_gates_share_one_centroid(drawn):
    data, layout, top = drawn
    found = sides_of_gates(layout, top)
    side = data["units"] * data["unit"]["fingers"]
    assert len(found["A"]) == len(found["B"]) == side
    centre_a = sum(found["A"]) / side
    centre_b = sum(found["B"]) / side
    assert abs(centre_a - centre_b) <= 1, (centre_a, centre_b)


def test_dummy_at_each_end(drawn):
    data, layout, top = drawn
    found = sides_of_gates(layout, top)
    count = data["dummies"] * data["unit"]["fingers"]
    assert len(found["dummy"]) == 2 * count
    ordered = sorted(found["A"] + found["B"] + found["dummy"])
    dummies = sorted(found["dummy"])
    assert dummies[:count] == ordered[:count]
    assert dummies[count:] == ordered[-count:]


def swapped(account):
    """An account with the names of side A and side B exchanged."""
    names = {"GA": "GB", "GB": "GA", "DA": "DB", "DB": "DA"}
    crossings = {(layer, names.get(other, other), other_layer): count
                 for (layer, other, other_layer), count in account["crossings"].items()}
    return {"length": account["length"], "cuts": account["cuts"], "crossings": crossings}


def test_both_sides_wired_alike(drawn):
    data, _, _ = drawn
    account = pair.drawing(data).account()
    for first, second in (("GA", "GB"), ("DA", "DB")):
        assert account[first]["length"] and account[first]["cuts"] and account[first]["crossings"]
        assert swapped(account[first]) == account[second], (first, account[first], account[second])


def test_account_sees_a_changed_side():
    drawing = pair.drawing(record("pair_pmos"))
    drawing.wire("DA", "Metal2", 0, -5, 1, -4)
    account = drawing.account()
    assert swapped(account["DA"]) != account["DB"]


def test_ports_labelled(drawn):
    data, layout, top = drawn
    texts = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(layout.layer(*LAYERS[metal + ".text"])).each():
            texts.add(shape.text_string)
    expected = {"GA", "GB", "DA", "DB", "VDD", "VSS"}
    if data["source"] == "port":
        expected.add("S")
    assert texts == expected


def test_rings_closed(drawn, tmp_path):
    data, layout, top = drawn
    path = str(tmp_path / (data["cell"] + ".gds"))
    layout.write(path)
    findings, gates = ring_check.run(path)
    assert findings == []
    assert gates == 2 * data["units"] * data["unit"]["fingers"] + 2 * data["dummies"] * data["unit"]["fingers"]


def test_straps_carry_the_record_currents():
    drawing = pair.drawing(record("pair_m1"))
    checked = {name: (metal, width, current) for name, metal, width, current in drawing.straps}
    metal, width, current = checked["source strap"]
    assert (metal, current) == ("Metal3", pytest.approx(5.0, rel=1e-6, abs=0))
    assert straps.capacity_ma("Metal3", width) >= 5.0
    metal, width, current = checked["DA bus"]
    assert (metal, current) == ("Metal2", pytest.approx(2.5, rel=1e-6, abs=0))
    assert checked["DA stub"][2] == pytest.approx(2 * 5.0 / 80, rel=1e-6, abs=0)
    assert checked["DA bus"] == checked["DB bus"]


def test_odd_unit_fingers_refused(tmp_path):
    path = tmp_path / "pair_m1.yaml"
    text = open(os.path.join(ROOT, "records", "pair_m1.yaml")).read()
    path.write_text(text.replace("fingers: 4", "fingers: 3"))
    with pytest.raises(RecordError, match="unit.fingers: 3 is odd"):
        kinds.read(str(path))
    assert build.main([str(path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("device, source", [("sg13_lv_nmos", "VDD"), ("sg13_lv_pmos", "VSS")])
def test_source_tied_to_the_wrong_rail_refused(device, source):
    data = copy.deepcopy(record("pair_pmos"))
    data.update(device=device, source=source)
    with pytest.raises(RecordError, match="source"):
        kinds.validate(data)


def test_narrow_finger_without_room_for_the_source_strap_stops():
    data = copy.deepcopy(record("pair_m1"))
    data["unit"]["finger_width"] = 1.0
    with pytest.raises(LayoutError, match="no room for the drain vias"):
        pair.build(data)


def test_stripe_past_metal1_stops():
    data = copy.deepcopy(record("pair_pmos"))
    # a two-finger cell's drain stripe takes two fingers' share: 0.36 mA is the stripe's limit
    data["side_current"] = 0.37e-3 * 8 / 2
    with pytest.raises(straps.StrapError, match="drain stripes carry"):
        pair.build(data)
    data["side_current"] = 0.36e-3 * 8 / 2
    pair.build(data)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Both pair records built and extracted by signoff in a project of their own."""
    paths = scratch_project.extract(tmp_path_factory.mktemp("pairs"), PAIRS)
    return {name: path.read_text() for name, path in paths.items()}


@pytest.mark.parametrize("name", PAIRS)
def test_extracted_sides_balance(extracted, name):
    text = extracted[name]
    assert net_capacitance.check(text, [("GA", "GB"), ("DA", "DB")]) == []
    found = net_capacitance.totals(text)
    # the wiring is there to be balanced
    for net in ("GA", "GB", "DA", "DB"):
        assert found[net] > 1e-15
