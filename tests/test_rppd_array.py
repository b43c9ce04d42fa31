import copy
import os

import klayout.db as db
import pytest

from rfprimitives import build, netlist
from rfprimitives.cells import kinds, rppd_array
from rfprimitives.checks import ring_check
from rfprimitives.layout import kit, passives, straps
from rfprimitives.layout.devices import LayoutError
from rfprimitives.layout.technology import LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["res_input", "res_feedback", "res_cascode_feed", "res_bias"]


def record(name):
    return kinds.read(os.path.join(ROOT, "records", name + ".yaml"))


def variant(base, **changes):
    """A record of another arrangement, its target set to what the units give."""
    data = copy.deepcopy(record(base))
    data.update(changes)
    data["cell"] = f"{base}_{'_'.join(f'{key}{value}' for key, value in changes.items())}"
    data["target"] = passives.rppd_array_ohm(data)
    return kinds.validate(data)


# the four records, and chains of two and three in two branches
ARRANGEMENTS = [(name, {}) for name in CELLS] + [
    ("res_cascode_feed", {"parallel": 2}), ("res_cascode_feed", {"series": 3, "parallel": 2}),
    ("res_input", {"series": 3, "parallel": 3, "dummies": 2})]


def arrangement_id(case):
    base, changes = case
    return base + "".join(f"-{key}{value}" for key, value in changes.items())


@pytest.fixture(scope="module", params=ARRANGEMENTS, ids=arrangement_id)
def drawn(request):
    base, changes = request.param
    data = variant(base, **changes) if changes else record(base)
    layout, top = rppd_array.build(data)
    return data, layout, top


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def units(layout, top):
    """Each placed rppd PCell, left to right, as its body and its bottom and top terminals."""
    found = []
    metal1 = layout.find_layer(*LAYERS["Metal1"])
    body = layout.find_layer(*LAYERS["PolyRes"])
    for inst in top.each_inst():
        if not inst.cell.name.startswith("rppd"):
            continue
        trans = inst.dcplx_trans
        terminals = sorted((shape.dbbox().transformed(trans) for shape in inst.cell.shapes(metal1).each()),
                           key=lambda box: box.bottom)
        bodies = [shape.dbbox().transformed(trans) for shape in inst.cell.shapes(body).each()]
        assert len(terminals) == 2 and len(bodies) == 1
        found.append((bodies[0], terminals[0], terminals[1]))
    return sorted(found, key=lambda unit: unit[0].left)


def terminal_nets(layout, top):
    """The metal net of each unit's bottom and top terminal, by the name of its label or a number."""
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat_top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    layers = {}
    for name in ("Metal1", "Via1", "Metal2"):
        layers[name] = l2n.make_layer(flat.layer(*LAYERS[name]), name)
    for name in ("Metal1", "Metal2"):
        text = l2n.make_text_layer(flat.layer(*LAYERS[name + ".text"]), name + "_text")
        l2n.connect(layers[name])
        l2n.connect(layers[name], text)
    l2n.connect(layers["Metal1"], layers["Via1"])
    l2n.connect(layers["Via1"], layers["Metal2"])
    l2n.extract_netlist()

    def net(box):
        found = l2n.probe_net(layers["Metal1"], box.center())
        if found is None:
            return None
        return found.name or f"net{found.cluster_id}"

    return [(net(bottom), net(top_end)) for _, bottom, top_end in units(layout, top)]


def signature(edges):
    """Series lengths of the paths from A to B, and resistors with both ends on VSS.

    edges is a list of node pairs, one a resistor. A node other than A, B and
    VSS must join exactly two resistors, or the arrangement is not a set of
    series chains in parallel, and the signature says where.
    """
    faults = []
    dummies = sum(1 for a, b in edges if a == b == "VSS")
    active = [(a, b) for a, b in edges if not a == b == "VSS"]
    degree = {}
    for a, b in active:
        for node in (a, b):
            degree[node] = degree.get(node, 0) + 1
    used = set()
    lengths = []
    for start, edge in enumerate(active):
        if "A" not in edge or start in used:
            continue
        node = edge[1] if edge[0] == "A" else edge[0]
        used.add(start)
        length = 1
        while node != "B":
            if node in ("A", "VSS", None) or degree.get(node) != 2:
                faults.append(f"chain from A stops at {node}")
                break
            following = [index for index, pair in enumerate(active) if node in pair and index not in used]
            if len(following) != 1:
                faults.append(f"chain from A forks at {node}")
                break
            used.add(following[0])
            pair = active[following[0]]
            node = pair[1] if pair[0] == node else pair[0]
            length += 1
        else:
            lengths.append(length)
    left = [active[index] for index in range(len(active)) if index not in used]
    if left:
        faults.append(f"resistors on no chain from A to B: {left}")
    return sorted(lengths), dummies, faults


def netlist_edges(data):
    """The schematic's resistors as node pairs, from the netlist writer."""
    edges = []
    for line in netlist.text(data).splitlines():
        if line.startswith("X"):
            words = line.split()
            assert words[4] == "rppd" and words[3] == "VSS"
            edges.append((words[1], words[2]))
    return edges


def connectivity_faults(data, layout, top):
    """What the drawn metal lacks against the record: chains, ends on A and B, and dummies on VSS."""
    nets = terminal_nets(layout, top)
    faults = []
    drawn = signature(nets)
    wanted = signature(netlist_edges(data))
    if drawn != wanted:
        faults.append(f"drawn {drawn}, schematic {wanted}")
    series, parallel, dummies = data["series"], data["parallel"], data["dummies"]
    ends = rppd_array.chain(series)
    b_end = 0 if ends[-1] == "top" else 1
    expected = {}
    for branch in range(parallel):
        start = dummies + branch * series
        expected[(start, 0)] = "A"
        expected[(start + series - 1, b_end)] = "B"
    for index in list(range(dummies)) + list(range(len(nets) - dummies, len(nets))):
        expected[(index, 0)] = expected[(index, 1)] = "VSS"
    for index, pair in enumerate(nets):
        for end in (0, 1):
            want = expected.get((index, end))
            if want and pair[end] != want:
                faults.append(f"unit {index} {'bottom top'.split()[end]} end on {pair[end]}, not {want}")
            if not want and pair[end] in ("A", "B", "VSS"):
                faults.append(f"unit {index} {'bottom top'.split()[end]} end on {pair[end]}")
    return faults


def test_units_count_size_and_pitch(drawn):
    data, layout, top = drawn
    found = units(layout, top)
    assert len(found) == data["series"] * data["parallel"] + 2 * data["dummies"]
    bodies = [body for body, _, _ in found]
    assert flat_region(layout, top, "PolyRes").merged().count() == len(bodies)
    for body in bodies:
        assert body.width() == pytest.approx(data["unit"]["width"], abs=1e-6)
        assert body.height() == pytest.approx(data["unit"]["length"], abs=1e-6)
        assert body.bottom == pytest.approx(bodies[0].bottom, abs=1e-6)
    steps = {round(b.left - a.left, 3) for a, b in zip(bodies, bodies[1:])}
    assert len(steps) <= 1


def test_drawn_connectivity_matches_the_schematic(drawn):
    data, layout, top = drawn
    assert connectivity_faults(data, layout, top) == []


def test_signature_sees_a_fork_and_a_dead_end():
    chain = [("A", "n1"), ("n1", "B"), ("VSS", "VSS")]
    assert signature(chain) == ([2], 1, [])
    assert signature([("A", "n1"), ("n1", "B"), ("n1", "B")])[2]
    assert signature([("A", "n1"), ("n2", "B")])[2]
    # unequal branches, in both orders
    assert signature([("A", "B"), ("A", "n1"), ("n1", "B")])[0] == [1, 2]
    assert signature([("A", "n1"), ("n1", "B"), ("A", "B")])[0] == [1, 2]


def erase(layout, top, name, wanted):
    """Erase the shapes of a layer in the top cell for which wanted(box) holds; returns how many."""
    index = layout.find_layer(*LAYERS[name])
    doomed = [shape for shape in top.shapes(index).each() if wanted(shape.dbbox())]
    for shape in doomed:
        top.shapes(index).erase(shape)
    return len(doomed)


def planted_copy(data):
    layout, top = rppd_array.build(data)
    copy_layout = layout.dup()
    return copy_layout, copy_layout.cell(top.name)


def test_removed_series_link_is_found():
    data = record("res_cascode_feed")
    layout, top = planted_copy(data)
    found = units(layout, top)
    first, second = found[data["dummies"]], found[data["dummies"] + 1]
    # the link joins the top ends of the chain's two units
    assert erase(layout, top, "Metal1", lambda box: box.overlaps(first[2]) and box.overlaps(second[2])) == 1
    assert connectivity_faults(data, layout, top)


def test_removed_branch_vias_are_found():
    data = record("res_input")
    layout, top = planted_copy(data)
    second = units(layout, top)[data["dummies"] + 1]
    # the Via1 cuts that join the second branch's A stub to the A strap
    assert erase(layout, top, "Via1", lambda box: box.bottom < second[1].bottom and
                 second[1].left <= box.left and box.right <= second[1].right) > 0
    assert connectivity_faults(data, layout, top)


def test_removed_dummy_tie_is_found():
    data = record("res_bias")
    layout, top = planted_copy(data)
    dummy = units(layout, top)[0]
    assert erase(layout, top, "Metal1", lambda box: box.overlaps(dummy[1]) and box.left < dummy[1].left) == 1
    assert connectivity_faults(data, layout, top)


def test_straps_carry_the_record_current():
    for name in CELLS:
        data = record(name)
        layout = db.Layout()
        drawing = rppd_array.RppdArrayDrawing(data, layout, layout.create_cell(name))
        drawing.draw()
        total = data["current"] * 1e3
        branch = total / data["parallel"]
        found = {}
        for strap, metal, width, current in drawing.straps:
            found.setdefault(strap, set()).add((metal, round(width, 3), round(current, 6)))
            assert straps.capacity_ma(metal, width) >= current - 1e-12
        assert {key: {current for _, _, current in value} for key, value in found.items()} == {
            "A stub": {round(branch, 6)}, "B stub": {round(branch, 6)},
            "A strap": {round(total, 6)}, "B strap": {round(total, 6)},
            **({"series link": {round(branch, 6)}} if data["series"] > 1 else {})}


def test_feedback_straps_at_two_milliamperes():
    layout = db.Layout()
    drawing = rppd_array.RppdArrayDrawing(record("res_feedback"), layout, layout.create_cell("res_feedback"))
    drawing.draw()
    found = {name: (metal, width, current) for name, metal, width, current in drawing.straps}
    # 2 mA on 2 um/mA of Metal2 is 1 um; each branch takes 1 mA
    assert found["A strap"] == ("Metal2", pytest.approx(1.0, rel=1e-6, abs=0), pytest.approx(2.0, rel=1e-6, abs=0))
    assert found["A stub"] == ("Metal1", pytest.approx(1.96, rel=1e-6, abs=0), pytest.approx(1.0, rel=1e-6, abs=0))


@pytest.mark.parametrize("branch_ma, fails", [(1.81, True), (1.79, False)])
def test_contact_limit(branch_ma, fails):
    # a 1.86 um contact bar counts as six contacts of 0.3 mA
    data = variant("res_feedback", current=round(2 * branch_ma * 1e-3, 8))
    if fails:
        with pytest.raises(straps.StrapError, match="rppd contacts"):
            rppd_array.build(data)
    else:
        rppd_array.build(data)


@pytest.mark.parametrize("branch_ma, fails", [(1.81, True), (1.79, False)])
def test_contact_limit_in_a_chain(branch_ma, fails):
    data = variant("res_cascode_feed", current=round(branch_ma * 1e-3, 8))
    if fails:
        with pytest.raises(straps.StrapError):
            build.layout(data)
    else:
        build.layout(data)


def test_contact_count_of_the_pcell():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = kit.pcell(layout, "rppd", w=kit.um(2.0), l=kit.um(2.65))
    _, bottom, top, _ = rppd_array.unit_geometry(layout, cell)
    assert rppd_array.contact_count(layout, cell, bottom) == 6
    assert rppd_array.contact_count(layout, cell, top) == 6
    narrow = kit.pcell(layout, "rppd", w=kit.um(0.5), l=kit.um(0.5))
    _, bottom, _, _ = rppd_array.unit_geometry(layout, narrow)
    assert rppd_array.contact_count(layout, narrow, bottom) == 1


def test_pcell_without_contacts_or_body_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = kit.pcell(layout, "rppd", w=kit.um(2.0), l=kit.um(2.65))
    _, bottom, _, _ = rppd_array.unit_geometry(layout, cell)
    cell.shapes(layout.find_layer(*LAYERS["Cont"])).clear()
    assert rppd_array.contact_count(layout, cell, bottom) == 0
    with pytest.raises(straps.StrapError):
        straps.check_cuts("rppd contacts", "Cont", 0, 0.1)
    cell.shapes(layout.find_layer(*LAYERS["PolyRes"])).clear()
    with pytest.raises(LayoutError, match="one body"):
        rppd_array.unit_geometry(layout, cell)


def test_ring_clears_the_implants(drawn):
    data, layout, top = drawn
    ring_psd = db.Region(top.shapes(layout.find_layer(*LAYERS["pSD"])))
    extblock = db.Region(top.begin_shapes_rec(layout.find_layer(*rppd_array.PCELL_LAYERS["EXTBlock"])))
    dbu = layout.dbu
    assert extblock.separation_check(ring_psd, round(rppd_array.EXTBLOCK_TO_PSD / dbu)).is_empty()
    assert (extblock & ring_psd).is_empty()
    assert flat_region(layout, top, "pSD").space_check(round(0.31 / dbu)).is_empty()


def test_ports_labelled_and_lef_written(tmp_path):
    for name in CELLS:
        written = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path))
        layout = db.Layout()
        layout.read(written[0])
        top = layout.top_cell()
        found = {}
        for metal in ("Metal1", "Metal2"):
            index = layout.find_layer(*LAYERS[metal + ".text"])
            for shape in top.shapes(index).each():
                found[shape.text_string] = metal
        assert found == {"A": "Metal2", "B": "Metal2", "VSS": "Metal1"}
        lef = open(os.path.join(tmp_path, "lef", name + ".lef")).read()
        for port in ("A", "B", "VSS"):
            assert f"  PIN {port}\n" in lef
        assert f"MACRO {name}\n" in lef


def test_rings_closed_and_every_body_inside(tmp_path):
    for name in CELLS:
        data = record(name)
        written = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path), ["gds"])
        findings, devices = ring_check.run(written[0])
        assert findings == []
        assert devices == data["series"] * data["parallel"] + 2 * data["dummies"]


def test_opened_ring_is_found(tmp_path):
    data = record("res_input")
    layout, top = planted_copy(data)
    right = top.dbbox().right
    # the right side of the ring on every layer
    for name in ("Activ", "Metal1", "pSD", "Cont"):
        erase(layout, top, name, lambda box: box.right > right - 0.5 and box.height() > 1.0 or
              (name == "Cont" and box.left > right - 0.5))
    path = str(tmp_path / "res_input.gds")
    layout.write(path)
    findings = ring_check.check(path)
    assert findings and all("ptap ring open" in finding for finding in findings)
