import copy
import os

import klayout.db as db
import pytest

from rfprimitives import build, lef, netlist
from rfprimitives.cells import kinds, spiral
from rfprimitives.checks import ring_check
from rfprimitives.layout import kit, straps
from rfprimitives.layout.devices import LayoutError
from rfprimitives.layout.technology import CURRENT_LIMITS, CUT_LIMITS_MA, LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COILS = ["coil_input", "coil_load", "coil_load_ct"]
# drawn sizes within 1 nm of the PCell's own arithmetic, which rounds half steps of 5 nm
DRAWN_TOLERANCE = 0.002


def record(name):
    return kinds.read(os.path.join(ROOT, "records", name + ".yaml"))


def variant(name, **changes):
    data = copy.deepcopy(record(name))
    data.update(changes)
    return kinds.validate(data)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def um(box, layout):
    return box.to_dtype(layout.dbu)


@pytest.fixture(scope="module", params=COILS)
def drawn(request):
    data = record(request.param)
    layout, top = spiral.build(data)
    return data, layout, top


def crossings(layout, cell):
    """TopMetal2 pieces on the horizontal line through the marker's centre, left and right of it, in um."""
    metal = region(layout, cell, "TopMetal2").merged()
    marker = region(layout, cell, "IND").bbox()
    middle = marker.center()
    line = db.Region(db.Box(marker.left, middle.y, marker.right, middle.y + 1))
    pieces = sorted((um(piece.bbox(), layout).left, um(piece.bbox(), layout).right)
                    for piece in (metal & line).each_merged())
    centre = middle.x * layout.dbu
    left = [piece for piece in pieces if piece[1] <= centre]
    right = [piece for piece in pieces if piece[0] >= centre]
    return left, right


def inner_diameter(layout, cell):
    left, right = crossings(layout, cell)
    return right[0][0] - left[-1][1]


def test_records_build(tmp_path):
    for name in COILS:
        written = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path))
        assert sorted(os.path.basename(path) for path in written) == sorted(
            [name + ".gds", name + ".spice", name + ".lef"])


def test_records_within_the_drain_budget_geometry():
    # two turns of inductor2 at 2.1 um for the halves, an even count of inductor3 for the centre tap
    for name in ("coil_input", "coil_load"):
        data = record(name)
        assert (data["pcell"], data["turns"], data["spacing"]) == ("inductor2", 2, 2.1)
        assert 8.0 <= data["width"] <= 10.0
    data = record("coil_load_ct")
    assert data["pcell"] == "inductor3" and data["turns"] % 2 == 0


def test_marker_and_turns_follow_the_record(drawn):
    data, layout, top = drawn
    marker = region(layout, top, "IND")
    assert marker.merged().count() == 1
    box = um(marker.bbox(), layout)
    expected = spiral.marker_size(data["width"], data["spacing"], data["inner_diameter"], data["turns"])
    assert box.width() == pytest.approx(expected, abs=DRAWN_TOLERANCE)
    assert box.height() == pytest.approx(expected, abs=DRAWN_TOLERANCE)
    left, right = crossings(layout, top)
    assert len(left) == len(right) == data["turns"]
    for side in (left, right):
        for x0, x1 in side:
            assert x1 - x0 == pytest.approx(data["width"], abs=DRAWN_TOLERANCE)
        # each turn outward adds one 10 nm grid step to the spacing
        for (_, x1), (x0, _) in zip(side, side[1:]):
            assert x0 - x1 == pytest.approx(data["spacing"] + 0.01, abs=DRAWN_TOLERANCE)


def test_inner_diameter_drawn_as_recorded(drawn):
    data, layout, top = drawn
    measured = inner_diameter(layout, top)
    assert measured == pytest.approx(data["inner_diameter"], abs=DRAWN_TOLERANCE)
    assert measured >= spiral.minimum_inner_diameter(data["width"], data["spacing"], data["turns"])


def test_many_turns_drawn_at_the_recorded_diameter(tmp_path):
    # stands in for lvs of the sweep case, where the kit's deck reads d 46.44 um from this coil
    path = os.path.join(ROOT, "tests", "cases", "sweep", "coil_input_turns_greatest.yaml")
    data = kinds.read(path)
    build.build(path, str(tmp_path), ["gds"])
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "coil_input_turns_greatest.gds"))
    assert data["turns"] == 36
    assert inner_diameter(layout, layout.top_cell()) == pytest.approx(data["inner_diameter"], abs=DRAWN_TOLERANCE)


# the PCell raises a smaller d to inductor_minD; asked for 1 um it draws that minimum
MINIMUM_CASES = [("inductor2", 2.0, 2.1, 1), ("inductor2", 2.0, 2.1, 2), ("inductor2", 10.0, 2.1, 2),
                 ("inductor2", 8.3, 2.7, 2), ("inductor2", 5.0, 3.0, 3), ("inductor2", 29.99, 2.1, 1),
                 ("inductor3", 2.0, 2.1, 2), ("inductor3", 7.5, 2.1, 4), ("inductor3", 3.3, 2.2, 6)]


@pytest.mark.parametrize("pcell, width, spacing, turns", MINIMUM_CASES)
def test_minimum_inner_diameter_matches_the_pcell(pcell, width, spacing, turns):
    layout = db.Layout()
    layout.dbu = 0.001
    minimum = spiral.minimum_inner_diameter(width, spacing, turns)
    raised = spiral.coil(layout, pcell, width, spacing, 1.0, turns)
    assert inner_diameter(layout, raised) == pytest.approx(minimum, abs=DRAWN_TOLERANCE)
    marker = um(region(layout, raised, "IND").bbox(), layout)
    assert marker.width() == pytest.approx(spiral.marker_size(width, spacing, 1.0, turns), abs=DRAWN_TOLERANCE)
    # 10 nm above the minimum is drawn as asked
    asked = round(minimum + 0.01, 2)
    kept = spiral.coil(layout, pcell, width, spacing, asked, turns)
    assert inner_diameter(layout, kept) == pytest.approx(asked, abs=DRAWN_TOLERANCE)


def test_pcell_given_a_turn_count_as_text_stops():
    # the PCell fails inside on a text nr_r and KLayout leaves the cell empty
    layout = db.Layout()
    kit.library()
    proxy = layout.create_cell("inductor2", "SG13_dev", {"w": "10u", "s": "2.1u", "d": "150u", "nr_r": "2"})
    assert proxy.bbox().empty()
    with pytest.raises(kit.KitError, match="drew nothing"):
        kit.pcell(layout, "inductor2", w="10u", s="2.1u", d="150u", nr_r="2")
    # the spiral hands the PCell its turns as a whole number
    assert not spiral.coil(layout, "inductor2", 10.0, 2.1, 150.0, 2).bbox().empty()


def shield(layout, top):
    """The cell's Metal1 outside the marker, and the marker's box."""
    marker = region(layout, top, "IND")
    return region(layout, top, "Metal1").merged() - marker, marker.bbox()


def test_one_shield_ring_cut_once(drawn):
    data, layout, top = drawn
    metal1, marker = shield(layout, top)
    assert metal1.count() == 1
    ring = next(metal1.each())
    assert ring.holes() == 0
    outer = ring.bbox()
    assert outer.contains(marker.p1) and outer.contains(marker.p2)
    assert region(layout, top, "Metal1").inside(region(layout, top, "IND")).is_empty()
    # the band the ring would fill if it were closed, less the ring, is the one gap
    width = round(spiral.RING_WIDTH / layout.dbu)
    band = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    gaps = list((band - metal1).each_merged())
    assert len(gaps) == 1
    gap = um(gaps[0].bbox(), layout)
    assert gap.width() <= ring_check.SHIELD_GAP
    assert gap.width() == pytest.approx(spiral.RING_GAP, abs=0.01)
    # on the upper side, clear of every lead
    assert gap.bottom > um(marker, layout).top
    for metal in ("TopMetal1", "TopMetal2"):
        assert region(layout, top, metal).interacting(db.Region(gaps[0].bbox())).is_empty()


def test_shield_ring_tied_to_vss_at_one_point(drawn):
    data, layout, top = drawn
    ptap = region(layout, top, "Activ") & region(layout, top, "pSD")
    assert ptap.merged().count() == 1
    assert region(layout, top, "Activ").merged().count() == 1
    contacts = region(layout, top, "Cont")
    assert contacts.count() >= 1
    assert contacts.not_inside(ptap).is_empty()
    metal1, _ = shield(layout, top)
    assert ptap.not_inside(metal1).is_empty()
    # nothing else reaches the ring from above
    for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        assert region(layout, top, cut).is_empty(), cut
    labels = [shape for shape in top.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each()]
    assert [shape.text_string for shape in labels] == ["VSS"]
    where = labels[0].dtext.position()
    tie = um(ptap.bbox(), layout)
    assert tie.contains(where)


def port_labels(layout, top):
    found = {}
    for metal in ("TopMetal1", "TopMetal2", "Metal1"):
        index = layout.find_layer(*LAYERS[metal + ".text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            found.setdefault(shape.text_string, []).append((metal, shape.dtext.position()))
    return found


def pcell_terminals(layout, top):
    """Each PCell terminal's pin box in the cell's coordinates, by name."""
    instance = next(top.each_inst())
    found = {}
    for name, (metal, box) in spiral.terminals(layout, instance.cell).items():
        found[name] = (metal, box.transformed(instance.dcplx_trans))
    return found


def test_labels_on_stubs_outside_the_marker(drawn):
    data, layout, top = drawn
    ports = netlist.ports(data)
    labels = port_labels(layout, top)
    assert sorted(labels) == sorted(ports)
    marker = um(region(layout, top, "IND").bbox(), layout)
    terminals = pcell_terminals(layout, top)
    for port in ports:
        if port == "VSS":
            continue
        assert len(labels[port]) == 1
        metal, where = labels[port][0]
        # the lead and its stub lie on the terminal's own metal
        assert metal == terminals[port][0]
        assert where.y < marker.bottom
        stub = [box for box in (um(shape.bbox(), layout) for shape in top.shapes(layout.find_layer(*LAYERS[metal])).each())
                if box.contains(where)]
        assert len(stub) == 1
        assert stub[0].bottom < marker.bottom and stub[0].top <= marker.bottom + 1e-6
        # the stub meets its own terminal and no other
        for other, (_, pin) in terminals.items():
            meets = stub[0].overlaps(pin) and terminals[other][0] == metal
            assert meets == (other == port), (port, other)


def test_lef_pins_on_the_leads_metals(drawn):
    data, layout, top = drawn
    text = lef.text(layout, top, netlist.ports(data))
    expected = {"LA": "TopMetal1", "LB": "TopMetal1", "LC": "TopMetal2", "VSS": "Metal1"}
    for port in netlist.ports(data):
        block = text.split(f"  PIN {port}\n")[1].split(f"  END {port}")[0]
        assert f"LAYER {expected[port]} ;" in block, port
    assert "LAYER TopMetal2 ;" in text.split("  OBS")[1]


def test_ring_check_passes_on_each_record(tmp_path):
    for name in COILS:
        build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path), ["gds"])
        path = str(tmp_path / "gds" / (name + ".gds"))
        assert ring_check.check(path) == [], name


def test_ring_check_fails_with_the_gap_closed(tmp_path):
    for name in COILS:
        drawing = spiral.drawing(record(name))
        closed = min(drawing.ring[3][2], drawing.ring[4][0]), drawing.ring[3][1], \
            max(drawing.ring[3][2], drawing.ring[4][0]), drawing.ring[3][3]
        drawing.box("Metal1", *closed)
        path = str(tmp_path / (name + ".gds"))
        drawing.layout.write(path)
        findings = ring_check.check(path)
        assert any("closed Metal1 loop round the coil" in finding for finding in findings), (name, findings)


def test_straps_at_the_record_current(drawn):
    data, layout, top = drawn
    drawing = spiral.drawing(data)
    current = data["current"] * 1e3
    names = {name for name, _, _, _ in drawing.straps}
    assert {"LA and LB stubs", "turns", "underpasses"} <= names
    if data["pcell"] == "inductor3":
        assert "LC stub" in names
    for name, metal, width, carried in drawing.straps:
        assert carried == pytest.approx(current, rel=1e-6, abs=0)
        assert width == pytest.approx(data["width"], rel=1e-6, abs=0)
        assert carried <= CURRENT_LIMITS[metal]["ma_per_um"] * width
    assert [(name, cut) for name, cut, _, _ in drawing.vias] == [("crossing vias", "TopVia2")]
    _, _, count, carried = drawing.vias[0]
    assert carried <= count * CUT_LIMITS_MA["TopVia2"]


# the narrowest part's limit and 0.1 mA past it: one TopVia2 of 10 mA at 2 um, TopMetal1
# stubs of 90 mA at 6 um beside nine TopVia2, and TopMetal2 leads of 32 mA at one turn
LIMITS = [
    ({"width": 2.0, "inner_diameter": 30.0}, 0.010, "TopVia2"),
    ({"width": 6.0, "inner_diameter": 80.0}, 0.090, "TopMetal1"),
    ({"width": 2.0, "turns": 1, "inner_diameter": 30.0}, 0.032, "TopMetal2"),
]


@pytest.mark.parametrize("changes, limit, metal", LIMITS)
def test_one_past_the_strap_limit_stops_the_build(changes, limit, metal):
    assert spiral.drawing(variant("coil_input", current=limit, **changes)).straps
    with pytest.raises(straps.StrapError, match=metal):
        spiral.drawing(variant("coil_input", current=limit + 1e-4, **changes))


def test_topvia2_check():
    # SG13G2 Process Specification, section 2.15: 10 mA a TopVia2
    assert CUT_LIMITS_MA["TopVia2"] == 10.0
    straps.check_cuts("vias", "TopVia2", 2, 20.0)
    for count, current in ((2, 20.0001), (0, 0.0), (1, -1.0)):
        with pytest.raises(straps.StrapError, match="vias"):
            straps.check_cuts("vias", "TopVia2", count, current)


def test_marker_other_than_the_record_stops_the_build(monkeypatch):
    # a PCell that raised d silently would draw a larger marker than the record's
    monkeypatch.setattr(spiral, "marker_size", lambda *sizes: 100.0)
    with pytest.raises(LayoutError, match="marker"):
        spiral.drawing(record("coil_input"))
