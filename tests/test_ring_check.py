import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from rfprimitives import build
from rfprimitives.cells import kinds
from rfprimitives.checks.ring_check import RingCheckError, check, main

ACTIV, GATPOLY, METAL1, PSD, IND, NWELL, NBULAY = (1, 0), (5, 0), (8, 0), (14, 0), (27, 0), (31, 0), (32, 0)
CONT, METAL2, VIA1 = (6, 0), (10, 0), (19, 0)
LOOP_LAYERS = {"Metal2": [METAL2], "Metal3": [(30, 0)], "Metal4": [(50, 0)], "Metal5": [(67, 0)],
               "TopMetal1": [(126, 0)], "TopMetal2": [(134, 0)], "GatPoly": [GATPOLY],
               "ptap": [ACTIV, PSD], "ntap": [ACTIV, NWELL]}
MARKER = db.Box(-50000, -50000, 50000, 50000)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ring(inner, width, x=0, drop=None, gap=None, slot=None):
    """Four rectangles around (x, 0): one side dropped, the lower right corner opened, or a slot cut.

    Sides are numbered bottom, top, left, right. A slot is 500 nm wide across
    the middle of its side.
    """
    i, o = inner, inner + width
    bottom, top = db.Box(-o, -o, o, -i), db.Box(-o, i, o, o)
    left, right = db.Box(-o, -i, -i, i), db.Box(i, -i, o, i)
    if gap is not None:
        # gap 0 leaves the corners touching at one point
        bottom, right = db.Box(-o, -o, i - gap, -i), db.Box(i, -i + gap, o, i)
    boxes = [bottom, top, left, right]
    if drop is not None:
        del boxes[drop]
    shape = db.Region(boxes)
    if slot is not None:
        across = [db.Box(-250, -o, 250, -i), db.Box(-250, i, 250, o),
                  db.Box(-o, -250, -i, 250), db.Box(i, -250, o, 250)][slot]
        shape -= db.Region(across)
    return [polygon.moved(x, 0) for polygon in shape.each()]


def draw(cell, layer, boxes):
    shapes = cell.shapes(cell.layout().layer(*layer))
    for box in boxes:
        shapes.insert(box)


def gate(cell, x=0):
    draw(cell, ACTIV, [db.Box(x - 1000, -500, x + 1000, 500)])
    draw(cell, GATPOLY, [db.Box(x - 65, -800, x + 65, 800)])


# inner edge and width of each ring of the isolated NMOS, nm
RINGS = {"inner ptap ring": (2000, 500), "NWell ring": (2900, 1300), "ntap ring": (3300, 500),
         "outer ptap ring": (4700, 500)}


def nmos(cell, x=0, nbulay=None, **changed):
    """Isolated NMOS at (x, 0): nBuLay and the four rings, any of them given in changed instead."""
    gate(cell, x)
    draw(cell, NBULAY, [nbulay or db.Box(x - 4200, -4200, x + 4200, 4200)])
    shapes = {name: ring(*RINGS[name], x) for name in RINGS}
    shapes.update({name.replace("_", " ") + " ring": value for name, value in changed.items()})
    draw(cell, NWELL, shapes["NWell ring"])
    for name in ("inner ptap ring", "outer ptap ring"):
        draw(cell, ACTIV, shapes[name])
        draw(cell, PSD, shapes[name])
    draw(cell, ACTIV, shapes["ntap ring"])


def contact_rings(cell):
    """Contacts along every closed tie ring drawn, as a bar 70 nm inside its diffusion."""
    layout = cell.layout()

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region(cell.shapes(index)) if index is not None else db.Region()
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    for tie in ((activ & psd) - nwell, (activ & nwell) - psd):
        for polygon in tie.each_merged():
            if polygon.holes():
                draw(cell, CONT, list(db.Region(polygon).sized(-70).each()))


def gds(tmp_path, build, name="TOP", contacts=True):
    """A GDS of one cell; closed tie rings get their contacts unless told not to."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    build(cell)
    if contacts:
        contact_rings(cell)
    path = str(tmp_path / "ring.gds")
    layout.write(path)
    return path


def opened(finding):
    """The ring named open in a finding and the point it is open at, in um."""
    found = re.search(r"((?:inner |outer )?(?:ptap|ntap|NWell) ring) open at \((-?[\d.]+), (-?[\d.]+)\)$", finding)
    assert found, finding
    return found.group(1), (float(found.group(2)), float(found.group(3)))


def near(point, expected, tolerance):
    return abs(point[0] - expected[0]) <= tolerance and abs(point[1] - expected[1]) <= tolerance


def test_intact_passes(tmp_path):
    assert check(gds(tmp_path, nmos)) == []


# side of each cut and where its gap lies, in units of the ring's mean radius
CUTS = {"slot bottom": ({"slot": 0}, (0, -1)), "slot top": ({"slot": 1}, (0, 1)),
        "slot left": ({"slot": 2}, (-1, 0)), "slot right": ({"slot": 3}, (1, 0)),
        "left side deleted": ({"drop": 2}, (-1, 0)), "bottom side deleted": ({"drop": 0}, (0, -1)),
        "corner gap": ({"gap": 200}, (1, -1))}


@pytest.mark.parametrize("cut", CUTS)
@pytest.mark.parametrize("name", RINGS)
def test_each_ring_opened_alone_fails(tmp_path, name, cut):
    options, (sx, sy) = CUTS[cut]
    inner, width = RINGS[name]
    changed = {name.replace(" ring", "").replace(" ", "_"): ring(inner, width, **options)}
    findings = check(gds(tmp_path, lambda cell: nmos(cell, **changed)))
    prefix = f"{tmp_path / 'ring.gds'}: cell TOP: NMOS gate at (0.000, 0.000): "
    assert all(finding.startswith(prefix) for finding in findings), findings
    # a cut through the NWell ring takes the ntap diffusion out of the well with it
    expected = {name, "ntap ring"} if name == "NWell ring" else {name}
    assert {opened(finding)[0] for finding in findings} == expected
    mean = (inner + width / 2) / 1000
    # a deleted side is found anywhere along it, and where the full sides are
    # deleted the remaining ends stop one ring width short of its line
    along, across = (mean, width / 1000 + 0.1) if "deleted" in cut else (0.3, 0.3)
    # the convex hull cuts across a missing corner
    if cut == "corner gap":
        along = across = width / 1000
    for finding in findings:
        point = opened(finding)[1]
        assert abs(point[0] - sx * mean) <= (along if sx == 0 else across), finding
        assert abs(point[1] - sy * mean) <= (along if sy == 0 else across), finding


@pytest.mark.parametrize("name", ["inner ptap ring", "ntap ring", "outer ptap ring"])
def test_missing_ring_fails(tmp_path, name):
    changed = {name.replace(" ring", "").replace(" ", "_"): []}
    findings = check(gds(tmp_path, lambda cell: nmos(cell, **changed)))
    assert [finding.split(": ")[-1] for finding in findings] == [f"no closed {name}"]


def test_missing_nwell_ring_fails(tmp_path):
    # with the cell's only NWell gone the check cannot place the rings
    with pytest.raises(RingCheckError, match="layer NWell 31/0 absent"):
        check(gds(tmp_path, lambda cell: nmos(cell, NWell=[])))
    # with NWell elsewhere, the ntap diffusion is no ntap either
    def build(cell):
        nmos(cell, NWell=[])
        draw(cell, NWELL, [db.Box(20000, 0, 30000, 10000)])
    endings = [finding.split(": ")[-1] for finding in check(gds(tmp_path, build))]
    assert endings == ["no closed NWell ring", "no closed ntap ring"]


def test_rings_swapped_fail(tmp_path):
    # the ntap ring drawn outside the NWell is no ntap, and the ptap rings trade places
    def build(cell):
        gate(cell)
        draw(cell, NBULAY, [db.Box(-4200, -4200, 4200, 4200)])
        draw(cell, NWELL, ring(*RINGS["NWell ring"]))
        draw(cell, ACTIV, ring(*RINGS["outer ptap ring"]))
        draw(cell, PSD, ring(*RINGS["outer ptap ring"]))
    endings = [finding.split(": ")[-1] for finding in check(gds(tmp_path, build))]
    assert endings == ["no closed inner ptap ring", "no closed ntap ring"]


def test_metal1_cut_over_closed_tap_passes(tmp_path):
    # the diffusion is the guard ring; its Metal1 is wiring
    def build(cell):
        nmos(cell)
        draw(cell, METAL1, ring(*RINGS["inner ptap ring"], slot=0))
    assert check(gds(tmp_path, build)) == []


def test_nbulay_not_under_gate_fails(tmp_path):
    path = gds(tmp_path, lambda cell: nmos(cell, nbulay=db.Box(20000, 0, 30000, 10000)))
    assert [finding.split(": ")[-1] for finding in check(path)] == ["not over nBuLay"]


def test_nbulay_absent_raises(tmp_path):
    def build(cell):
        nmos(cell)
        cell.shapes(cell.layout().layer(*NBULAY)).clear()
    with pytest.raises(RingCheckError, match="cell TOP: layer nBuLay 32/0 absent"):
        check(gds(tmp_path, build))


@pytest.mark.parametrize("x", [-12000, 12000])
def test_two_gates_one_enclosed_fails(tmp_path, x):
    def build(cell):
        # the loose gate is drawn first on the left, last on the right
        if x < 0:
            gate(cell, x)
        nmos(cell)
        if x > 0:
            gate(cell, x)
        draw(cell, NBULAY, [db.Box(x - 2000, -2000, x + 2000, 2000)])
    findings = check(gds(tmp_path, build))
    assert len(findings) == 4
    assert all(f"NMOS gate at ({x / 1000:.3f}, 0.000): no closed" in finding for finding in findings)


def test_gates_sharing_an_open_ring_give_one_finding(tmp_path):
    def build(cell):
        nmos(cell, inner_ptap=ring(*RINGS["inner ptap ring"], slot=1))
        gate(cell, 1500)
    findings = check(gds(tmp_path, build))
    assert len(findings) == 1
    assert ": 2 NMOS gates from (0.000, 0.000): inner ptap ring open at " in findings[0]


def test_bad_inputs_raise(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    path = gds(tmp_path, nmos)
    for args, reason in [((str(tmp_path / "none.gds"),), "file not found"),
                         ((str(garbled),), "unreadable GDS"),
                         ((path, "NOCELL"), "cell NOCELL: not found")]:
        with pytest.raises(RingCheckError, match=reason):
            check(*args)
    assert main([path, "--cell", "NOCELL"]) == 1
    assert capsys.readouterr().out == f"ring check: FAIL ({path}: cell NOCELL: not found)\n"


def test_nothing_to_check_fails(tmp_path):
    # a Metal1 ring is no tie ring, and the cell holds no device or coil
    path = gds(tmp_path, lambda cell: draw(cell, METAL1, ring(2000, 500)))
    assert check(path) == [f"{path}: cell TOP: no gate, coil, MIM, rppd or tie ring to check"]


@pytest.mark.parametrize("cut", [{}, {"slot": 0}])
def test_nwell_ring_alone(tmp_path, cut):
    # a closed NWell ring is no tie ring, so nothing is left to check; an open one is a finding
    path = gds(tmp_path, lambda cell: draw(cell, NWELL, ring(2000, 500, **cut)))
    findings = check(path)
    if not cut:
        assert findings == [f"{path}: cell TOP: no gate, coil, MIM, rppd or tie ring to check"]
    else:
        assert len(findings) == 1 and opened(findings[0])[0] == "NWell ring"


def ptap_ring(cell, x=0, **cut):
    boxes = ring(2000, 500, x, **cut)
    draw(cell, ACTIV, boxes)
    draw(cell, PSD, boxes)


def test_closed_tie_ring_alone_passes(tmp_path):
    assert check(gds(tmp_path, ptap_ring)) == []


def test_open_tie_ring_alone_fails(tmp_path):
    findings = check(gds(tmp_path, lambda cell: ptap_ring(cell, slot=0)))
    assert [opened(finding)[0] for finding in findings] == ["ptap ring"]
    assert near(opened(findings[0])[1], (0, -2.25), 0.3)


# a passive device's body: MIM for cap_cmim, PolyRes for rppd
PASSIVE_LAYERS = {"MIM": (36, 0), "rppd": (128, 0)}


def passive(cell, kind, x=0):
    draw(cell, PASSIVE_LAYERS[kind], [db.Box(x - 1000, -1000, x + 1000, 1000)])


@pytest.mark.parametrize("kind", list(PASSIVE_LAYERS))
def test_passive_in_closed_ptap_ring_passes(tmp_path, kind, capsys):
    def build(cell):
        passive(cell, kind)
        ptap_ring(cell)
    assert main([gds(tmp_path, build)]) == 0
    line = f"ring check: TOP PASS: 1 {kind} body in 1 ptap ring, 1 tie ring closed and contacted"
    assert capsys.readouterr().out == line + "\n"


@pytest.mark.parametrize("cut", [{"slot": side} for side in range(4)] + [{"drop": side} for side in range(4)]
                         + [{"gap": 0}, {"gap": 300}])
@pytest.mark.parametrize("kind", list(PASSIVE_LAYERS))
def test_passive_in_open_ptap_ring_fails(tmp_path, kind, cut):
    def build(cell):
        passive(cell, kind)
        ptap_ring(cell, **cut)
    findings = check(gds(tmp_path, build))
    assert len(findings) == 1, findings
    assert f"{kind} at (0.000, 0.000): ptap ring open at" in findings[0]


@pytest.mark.parametrize("kind", list(PASSIVE_LAYERS))
def test_passive_without_ring_fails(tmp_path, kind):
    path = gds(tmp_path, lambda cell: passive(cell, kind))
    assert check(path) == [f"{path}: cell TOP: {kind} at (0.000, 0.000): no closed ptap ring"]


@pytest.mark.parametrize("kind", list(PASSIVE_LAYERS))
def test_passive_in_ntap_ring_fails(tmp_path, kind):
    def build(cell):
        passive(cell, kind)
        draw(cell, NWELL, [db.Box(-3000, -3000, 3000, 3000)])
        draw(cell, ACTIV, ring(2000, 500))
    findings = check(gds(tmp_path, build))
    assert findings == [f"{findings[0].split(': ')[0]}: cell TOP: {kind} at (0.000, 0.000): no closed ptap ring"]


@pytest.mark.parametrize("ringed", [0, 1])
@pytest.mark.parametrize("kind", list(PASSIVE_LAYERS))
def test_two_passives_one_outside(tmp_path, kind, ringed):
    # two devices side by side, only one of them in a ring, drawn in both orders
    def build(cell):
        for index in (0, 1):
            passive(cell, kind, x=index * 10000)
        ptap_ring(cell, x=ringed * 10000)
    findings = check(gds(tmp_path, build))
    outside = (1 - ringed) * 10
    assert len(findings) == 1 and f"{kind} at ({outside:.3f}, 0.000): no closed ptap ring" in findings[0]


def test_passives_sharing_a_fault_give_one_finding(tmp_path):
    def build(cell):
        for x in (-1200, 1200):
            draw(cell, PASSIVE_LAYERS["MIM"], [db.Box(x - 500, -500, x + 500, 500)])
        ptap_ring(cell, drop=3)
    findings = check(gds(tmp_path, build))
    assert len(findings) == 1 and "2 MIM devices from (-1.200, 0.000): ptap ring open at" in findings[0]


# inner edge and width of each ring of a PMOS well, and the half width of the well, nm
PMOS_RINGS = {"ntap ring": (2500, 500), "outer ptap ring": (4000, 500)}
PMOS_WELL = 3500


def pmos(cell, ntap=None, x=0, nwell=None, outer_ptap=None):
    """PMOS at (x, 0) in a square NWell, its ntap ring inside and outer ptap ring round it, any given instead."""
    gate(cell, x)
    draw(cell, PSD, [db.Box(x - 1200, -700, x + 1200, 700)])
    if nwell is None:
        nwell = [db.Box(x - PMOS_WELL, -PMOS_WELL, x + PMOS_WELL, PMOS_WELL)]
    draw(cell, NWELL, nwell)
    draw(cell, ACTIV, ring(*PMOS_RINGS["ntap ring"], x) if ntap is None else ntap)
    outer = ring(*PMOS_RINGS["outer ptap ring"], x) if outer_ptap is None else outer_ptap
    draw(cell, ACTIV, outer)
    draw(cell, PSD, outer)


@pytest.mark.parametrize("cut, gap", [
    pytest.param({}, None, id="closed"),
    pytest.param({"slot": 3}, (2.75, 0), id="slot"),
    pytest.param({"drop": 1}, (0, 2.5), id="side deleted"),
    pytest.param(None, None, id="none"),
])
def test_pmos_ntap_ring(tmp_path, cut, gap):
    path = gds(tmp_path, lambda cell: pmos(cell, [] if cut is None else ring(2500, 500, **cut)))
    findings = check(path)
    prefix = f"{path}: cell TOP: PMOS gate at (0.000, 0.000): "
    if cut == {}:
        assert findings == []
    elif cut is None:
        assert findings == [prefix + "no closed ntap ring"]
    else:
        assert len(findings) == 1 and findings[0].startswith(prefix)
        assert opened(findings[0])[0] == "ntap ring"
        assert near(opened(findings[0])[1], gap, 0.3)


def test_pmos_intact_passes(tmp_path):
    assert check(gds(tmp_path, pmos)) == []


def cut_near(point, whole, kept, tolerance=300):
    """True if a point in um lies within tolerance nm of what a cut took out of a ring."""
    x, y = round(point[0] * 1000), round(point[1] * 1000)
    taken = db.Region(whole) - db.Region(kept)
    around = db.Region(db.Box(x - tolerance, y - tolerance, x + tolerance, y + tolerance))
    return not taken.interacting(around).is_empty()


@pytest.mark.parametrize("cut", CUTS)
@pytest.mark.parametrize("name", PMOS_RINGS)
def test_pmos_ring_opened_alone_fails(tmp_path, name, cut):
    whole = ring(*PMOS_RINGS[name])
    kept = ring(*PMOS_RINGS[name], **CUTS[cut][0])
    changed = {name.replace(" ring", "").replace(" ", "_"): kept}
    path = gds(tmp_path, lambda cell: pmos(cell, **changed))
    findings = check(path)
    assert len(findings) == 1, findings
    assert findings[0].startswith(f"{path}: cell TOP: PMOS gate at (0.000, 0.000): "), findings
    assert opened(findings[0])[0] == name
    assert cut_near(opened(findings[0])[1], whole, kept), findings[0]


@pytest.mark.parametrize("name", PMOS_RINGS)
def test_pmos_missing_ring_fails(tmp_path, name):
    changed = {name.replace(" ring", "").replace(" ", "_"): []}
    path = gds(tmp_path, lambda cell: pmos(cell, **changed))
    assert check(path) == [f"{path}: cell TOP: PMOS gate at (0.000, 0.000): no closed {name}"]


# a well 16 um wide with a hole at its right end
FRAMED = list((db.Region(db.Box(-3500, -3500, 12500, 3500)) - db.Region(db.Box(6500, -2500, 11500, 2500))).each())


@pytest.mark.parametrize("outer_ptap, nwell, stray", [
    # pSD diffusion in the well is no ptap
    pytest.param(ring(3100, 300), None, None, id="inside the well"),
    pytest.param(ring(1500, 500, 9000), FRAMED, None, id="in a hole of the well"),
    # only the part outside the well is ptap, and it touches the well
    pytest.param(ring(3100, 900), None, None, id="across the well edge"),
    pytest.param(None, [db.Box(-3500, -3500, 8000, 3500)], (4.25, 0), id="round part of the well"),
])
def test_pmos_outer_ring_not_round_whole_well_fails(tmp_path, outer_ptap, nwell, stray):
    path = gds(tmp_path, lambda cell: pmos(cell, nwell=nwell, outer_ptap=outer_ptap))
    findings = check(path)
    assert findings[0] == f"{path}: cell TOP: PMOS gate at (0.000, 0.000): no closed outer ptap ring"
    # a ring crossed by the well is open where the well runs through it
    assert len(findings) == (1 if stray is None else 2), findings
    if stray is not None:
        assert ": cell TOP: ptap ring open at (" in findings[1]
        assert near(opened(findings[1])[1], stray, 0.3), findings[1]


@pytest.mark.parametrize("space", [0, 1])
def test_pmos_outer_ring_touching_well_fails(tmp_path, space):
    # the spacing itself is left to DRC, the check asks only that the ring not touch the well
    outer = ring(PMOS_WELL + space, 500)
    findings = [finding.split(": ")[-1] for finding in check(gds(tmp_path, lambda cell: pmos(cell, outer_ptap=outer)))]
    assert findings == (["no closed outer ptap ring"] if space == 0 else [])


@pytest.mark.parametrize("joined", [False, True])
def test_pmos_ntap_ring_outside_its_well_fails(tmp_path, joined):
    # an NWell ring round the gate's well holds the only ntap ring, and counts once it merges with the well
    half = 2500 if joined else 2000
    def build(cell):
        pmos(cell, ntap=[], nwell=[db.Box(-half, -half, half, half)], outer_ptap=ring(4500, 500))
        draw(cell, NWELL, ring(2500, 1500))
        draw(cell, ACTIV, ring(3000, 500))
    path = gds(tmp_path, build)
    assert check(path) == ([] if joined else [f"{path}: cell TOP: PMOS gate at (0.000, 0.000): no closed ntap ring"])


@pytest.mark.parametrize("fault", ["missing", "open"])
@pytest.mark.parametrize("first", ["bare", "ringed"])
@pytest.mark.parametrize("bare", [-6000, 6000])
def test_two_pmos_wells_one_outer_ring_fails(tmp_path, bare, first, fault):
    def build(cell):
        wells = [(bare, [] if fault == "missing" else ring(*PMOS_RINGS["outer ptap ring"], bare, slot=1)),
                 (-bare, None)]
        for x, outer in wells if first == "bare" else wells[::-1]:
            pmos(cell, x=x, outer_ptap=outer)
    path = gds(tmp_path, build)
    findings = check(path)
    assert len(findings) == 1, findings
    assert findings[0].startswith(f"{path}: cell TOP: PMOS gate at ({bare / 1000:.3f}, 0.000): "), findings
    if fault == "missing":
        assert findings[0].endswith(": no closed outer ptap ring")
    else:
        assert opened(findings[0])[0] == "outer ptap ring"
        assert near(opened(findings[0])[1], (bare / 1000, 4.25), 0.3), findings[0]


def test_pmos_gates_sharing_an_open_outer_ring_give_one_finding(tmp_path):
    def build(cell):
        pmos(cell, outer_ptap=ring(*PMOS_RINGS["outer ptap ring"], slot=2))
        draw(cell, GATPOLY, [db.Box(535, -800, 665, 800)])
    findings = check(gds(tmp_path, build))
    assert len(findings) == 1
    assert ": 2 PMOS gates from (0.000, 0.000): outer ptap ring open at " in findings[0]


# each ring of the isolated NMOS at 0 and of the PMOS well beside it
MIXED = [("NMOS", name) for name in RINGS] + [("PMOS", name) for name in PMOS_RINGS]
PMOS_X = 15000


@pytest.mark.parametrize("pmos_first", [False, True])
@pytest.mark.parametrize("cut", [None, "missing", *CUTS])
@pytest.mark.parametrize("kind, name", MIXED)
def test_pmos_beside_isolated_nmos_rings_judged_alone(tmp_path, kind, name, cut, pmos_first):
    x = 0 if kind == "NMOS" else PMOS_X
    inner, width = (RINGS if kind == "NMOS" else PMOS_RINGS)[name]
    whole = ring(inner, width, x)
    kept = {None: whole, "missing": []}[cut] if cut in (None, "missing") else ring(inner, width, x, **CUTS[cut][0])
    changed = {name.replace(" ring", "").replace(" ", "_"): kept}
    def build(cell):
        if pmos_first:
            pmos(cell, x=PMOS_X, **(changed if kind == "PMOS" else {}))
        nmos(cell, **(changed if kind == "NMOS" else {}))
        if not pmos_first:
            pmos(cell, x=PMOS_X, **(changed if kind == "PMOS" else {}))
    path = gds(tmp_path, build)
    findings = check(path)
    if cut is None:
        assert findings == []
        return
    prefix = f"{path}: cell TOP: {kind} gate at ({x / 1000:.3f}, 0.000): "
    assert findings and all(finding.startswith(prefix) for finding in findings), findings
    # without its NWell ring the NMOS's ntap diffusion is no ntap
    also = ["ntap ring"] if name == "NWell ring" else []
    if cut == "missing":
        assert [finding[len(prefix):] for finding in findings] == [f"no closed {ring}" for ring in [name] + also]
        return
    assert {opened(finding)[0] for finding in findings} == {name, *also}
    # as for the NMOS alone, a deleted side of the wide NWell ring is named one ring width in from its line
    reach = width + 100 if kind == "NMOS" and "deleted" in cut else 300
    for finding in findings:
        assert cut_near(opened(finding)[1], whole, kept, reach), finding


@pytest.mark.parametrize("layers, name", [([ACTIV, PSD], "ptap"), ([NWELL], "NWell")])
@pytest.mark.parametrize("cut", [{"slot": 0}, {"drop": 3}, {"gap": 0}])
def test_open_ring_away_from_gates_fails(tmp_path, layers, name, cut):
    def build(cell):
        nmos(cell)
        for layer in layers:
            draw(cell, layer, ring(2000, 500, 20000, **cut))
    findings = check(gds(tmp_path, build))
    assert len(findings) == 1
    assert opened(findings[0].split(": ")[-1])[0] == f"{name} ring"
    assert ": cell TOP: " + name + " ring open at (" in findings[0]


def test_open_ntap_ring_in_well_plate_fails(tmp_path):
    def build(cell):
        nmos(cell)
        draw(cell, NWELL, [db.Box(15000, -5000, 25000, 5000)])
        draw(cell, ACTIV, ring(2000, 500, 20000, slot=1))
    findings = check(gds(tmp_path, build))
    assert len(findings) == 1
    assert opened(findings[0])[0] == "ntap ring"
    assert near(opened(findings[0])[1], (20, 2.25), 0.3)


@pytest.mark.parametrize("shape", [
    pytest.param([db.Box(15000, -250, 25000, 250)], id="strip"),
    pytest.param([db.Box(15000, -250, 25000, 250), db.Box(15000, -250, 15500, 6000)], id="L"),
    pytest.param([db.Box(15000, -5000, 25000, 5000)], id="plate"),
    pytest.param(ring(2000, 500, 20000), id="closed ring"),
])
def test_tie_shapes_not_drawn_as_open_rings_pass(tmp_path, shape):
    def build(cell):
        nmos(cell)
        draw(cell, ACTIV, shape)
        draw(cell, PSD, shape)
    assert check(gds(tmp_path, build)) == []


@pytest.mark.parametrize("gap", [500, 3000])
def test_ring_cut_twice_fails(tmp_path, gap):
    # cut across the top and the bottom; narrow cuts leave one open ring, wide ones two halves
    halves = db.Region(ring(*RINGS["outer ptap ring"])) - db.Region(db.Box(-gap // 2, -6000, gap // 2, 6000))
    findings = check(gds(tmp_path, lambda cell: nmos(cell, outer_ptap=list(halves.each()))))
    endings = [finding.split(": ")[-1] for finding in findings]
    if gap == 500:
        assert len(endings) == 1 and opened(endings[0])[0] == "outer ptap ring"
        assert near(opened(endings[0])[1], (0, -4.95), 0.3) or near(opened(endings[0])[1], (0, 4.95), 0.3)
    else:
        assert endings[0] == "no closed outer ptap ring"
        assert [opened(ending)[0] for ending in endings[1:]] == ["ptap ring", "ptap ring"]


@pytest.mark.parametrize("shield", [None, "Metal1", "ptap", "cut"])
def test_inductor_shield_ring(tmp_path, shield):
    def build(cell):
        nmos(cell)
        draw(cell, IND, [db.Box(17000, -3000, 23000, 3000)])
        if shield in ("Metal1", "cut"):
            draw(cell, METAL1, ring(4000, 500, 20000, gap=2000 if shield == "cut" else None))
        if shield == "ptap":
            draw(cell, ACTIV, ring(4000, 500, 20000))
            draw(cell, PSD, ring(4000, 500, 20000))
    findings = check(gds(tmp_path, build))
    at = "IND marker at (20.000, 0.000): "
    assert [finding.split(": ", 2)[-1] for finding in findings] == {
        None: [at + "no Metal1 shield ring"],
        "Metal1": [at + "closed Metal1 loop round the coil"],
        "ptap": [at + "no Metal1 shield ring", at + "closed Activ loop round the coil"],
        "cut": []}[shield]


def square(inner=60000, width=10000, x=0, cuts=()):
    """Square ring around (x, 0), each cut (start, length) taken out of the top side."""
    outer = inner + width
    shape = db.Region(db.Box(-outer, -outer, outer, outer)) - db.Region(db.Box(-inner, -inner, inner, inner))
    for start, length in cuts:
        shape -= db.Region(db.Box(start, inner, start + length, outer))
    return shape.moved(x, 0)


def coil(tmp_path, drawn, markers=(0,)):
    """IND markers at x with no gates, each (layer, shapes) drawn; the faults found."""
    def build(cell):
        draw(cell, IND, [MARKER.moved(x, 0) for x in markers])
        for layer, shapes in drawn:
            draw(cell, layer, shapes)
    return [finding.split(": ", 2)[-1] for finding in check(gds(tmp_path, build))]


@pytest.mark.parametrize("shape, fault", [
    pytest.param(square(cuts=[(0, 4000)]), None, id="one gap"),
    pytest.param(square(cuts=[(0, 10000)]), None, id="widest gap"),
    pytest.param(ring(60000, 10000, gap=6000), None, id="gap at corner"),
    pytest.param(square(), "closed Metal1 loop round the coil", id="closed"),
    pytest.param(ring(60000, 10000, gap=0), "closed Metal1 loop round the coil", id="corner contact"),
    pytest.param(square(inner=45000), "closed Metal1 loop round the coil", id="closed over marker edge"),
    pytest.param([db.Box(-65000, -65000, 65000, 65000)], "closed Metal1 loop round the coil", id="plate"),
    pytest.param(square(cuts=[(-30000, 4000), (30000, 4000)]),
                 "2 Metal1 pieces round the marker, need one ring with one gap", id="two gaps"),
    pytest.param(square(cuts=[(0, 10100)]), "Metal1 shield ring open 10.100 um, wider than 10 um", id="wide gap"),
    # a gap across a corner is measured at its diagonal: 7.07 by 7.07 um is 9.998 um, 7.08 by 7.08 um 10.013 um
    pytest.param(ring(60000, 10000, gap=7070), None, id="corner gap just inside"),
    pytest.param(ring(60000, 10000, gap=7080), "Metal1 shield ring open 10.013 um, wider than 10 um",
                 id="corner gap just past"),
    pytest.param(ring(60000, 10000, gap=9900), "Metal1 shield ring open 14.001 um, wider than 10 um",
                 id="corner gap of 14 um"),
    pytest.param(list(square(cuts=[(0, 4000)]).each()) + list(square(inner=72000, width=2000, cuts=[(0, 4000)]).each()),
                 "2 Metal1 shield rings round the coil, need one", id="two rings"),
    pytest.param(ring(60000, 10000, drop=2), "Metal1 shield ring open wider than 10 um or not round the coil",
                 id="side missing"),
    pytest.param([], "no Metal1 shield ring", id="no ring"),
])
def test_inductor_shield(tmp_path, shape, fault):
    expected = [] if fault is None else [f"IND marker at (0.000, 0.000): {fault}"]
    assert coil(tmp_path, [(METAL1, shape)]) == expected


@pytest.mark.parametrize("name", LOOP_LAYERS)
def test_closed_loop_round_coil_fails(tmp_path, name):
    loop = [(layer, square(inner=90000, width=5000)) for layer in LOOP_LAYERS[name]]
    fault = "closed Activ loop" if name.endswith("tap") else f"closed {name} loop"
    assert coil(tmp_path, [(METAL1, square(cuts=[(0, 4000)]))] + loop) == [
        f"IND marker at (0.000, 0.000): {fault} round the coil"]


@pytest.mark.parametrize("where", ["beside", "in the band corner", "inside the ring"])
def test_unrelated_metal1_near_the_coil_passes(tmp_path, where):
    # a wire within 30 um of the marker that is no part of the shield ring
    wire = {"beside": db.Box(75000, -20000, 80000, 20000),
            "in the band corner": db.Box(72000, 72000, 78000, 78000),
            "inside the ring": db.Box(52000, -20000, 55000, 20000)}[where]
    assert coil(tmp_path, [(METAL1, list(square(cuts=[(0, 4000)]).each()) + [wire])]) == []


@pytest.mark.parametrize("layers", [[METAL2], [METAL1, METAL2]])
def test_loop_partly_inside_the_marker_fails(tmp_path, layers):
    # a loop round the marker's centre whose top and bottom run across the marker,
    # on one layer or as a Metal1 half and a Metal2 half joined by vias inside the marker
    left = [db.Box(-70000, -15000, -65000, 15000), db.Box(-70000, 10000, 2000, 15000), db.Box(-70000, -15000, 2000, -10000)]
    right = [db.Box(65000, -15000, 70000, 15000), db.Box(-2000, 10000, 70000, 15000), db.Box(-2000, -15000, 70000, -10000)]
    drawn = [(METAL1, square(cuts=[(0, 4000)]))]
    if layers == [METAL2]:
        drawn.append((METAL2, left + right))
        fault = "closed Metal2 loop round the coil"
    else:
        drawn += [(METAL1, left), (METAL2, right),
                  (VIA1, [db.Box(-1000, 12000, 1000, 13000), db.Box(-1000, -13000, 1000, -12000)])]
        fault = "closed Metal1 and Metal2 loop round the coil"
    assert coil(tmp_path, drawn) == [f"IND marker at (0.000, 0.000): {fault}"]


def test_coil_metal_inside_the_marker_passes(tmp_path):
    # the coil's own TopMetal2 turn and TopMetal1 underpass inside the marker are no loop
    turn = square(inner=30000, width=5000, cuts=[(-2000, 4000)])
    drawn = [(METAL1, square(cuts=[(0, 4000)])), ((134, 0), turn), ((126, 0), [db.Box(-3000, 28000, 3000, 37000)]),
             ((133, 0), [db.Box(-2500, 31000, -1500, 33000), db.Box(1500, 31000, 2500, 33000)])]
    assert coil(tmp_path, drawn) == []


def test_two_markers_one_closed_fails(tmp_path):
    drawn = [(METAL1, square(cuts=[(0, 4000)])), (METAL1, square(x=300000))]
    assert coil(tmp_path, drawn, markers=(0, 300000)) == [
        "IND marker at (300.000, 0.000): closed Metal1 loop round the coil"]


@pytest.mark.parametrize("vias", [1, 2])
@pytest.mark.parametrize("notch", [False, True])
def test_gap_bridged_through_vias(tmp_path, vias, notch):
    def build(cell):
        marker = db.Region(MARKER)
        if notch:
            # the bbox centre lies outside an L-shaped marker
            marker -= db.Region(db.Box(-10000, -10000, 50000, 50000))
        draw(cell, IND, marker)
        draw(cell, METAL1, square(cuts=[(0, 4000)]))
        draw(cell, METAL2, [db.Box(-3000, 62000, 7000, 68000)])
        draw(cell, VIA1, [db.Box(-2000, 64000, -1000, 65000), db.Box(5000, 64000, 6000, 65000)][:vias])
    findings = [finding.split(": ", 2)[-1] for finding in check(gds(tmp_path, build))]
    assert findings == (
        [] if vias == 1 else ["IND marker at (0.000, 0.000): closed Metal1 and Metal2 loop round the coil"])


@pytest.mark.parametrize("cut", [0, -40000])
def test_ptap_under_shield(tmp_path, cut):
    # a tie ring round a coil is a shorted turn when closed and an open tie ring
    # when cut, so coils carry no tie ring at all
    contacts = [db.Box(x, 64000, x + 500, 64500) for x in (-20000, 20000)]
    tap = square(cuts=[(cut, 4000)])
    drawn = [(METAL1, square(cuts=[(0, 4000)])), (ACTIV, tap), (PSD, tap), (CONT, contacts)]
    findings = coil(tmp_path, drawn)
    assert [opened(finding)[0] for finding in findings[:1]] == ["ptap ring"]
    assert near(opened(findings[0])[1], (cut / 1000 + 2, 65), 0.3)
    assert findings[1:] == (
        [] if cut == 0 else ["IND marker at (0.000, 0.000): closed Activ and Metal1 loop round the coil"])


def test_inductor_without_gates_passes(tmp_path, capsys):
    def build(cell):
        draw(cell, IND, [MARKER])
        draw(cell, METAL1, square(cuts=[(0, 4000)]))
    assert main([gds(tmp_path, build)]) == 0
    assert capsys.readouterr().out == "ring check: TOP PASS: 1 coil in its shield ring cut once\n"


def test_command_line(tmp_path):
    path = gds(tmp_path, nmos, name="NMOS_ISO")
    result = subprocess.run([sys.executable, "-m", "rfprimitives.checks.ring_check", path, "--cell", "NMOS_ISO"],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (
        0, "ring check: NMOS_ISO PASS: 1 NMOS gate in 4 rings, 3 tie rings closed and contacted\n")


def passives_in_rings(cell, rings):
    """Two MIM bodies at 0 and 10 um, in one ptap ring round both or in a ring each."""
    for x in (0, 10000):
        passive(cell, "MIM", x)
    if rings == 1:
        draw(cell, ACTIV, ring(7000, 500, 5000))
        draw(cell, PSD, ring(7000, 500, 5000))
    else:
        ptap_ring(cell)
        ptap_ring(cell, x=10000)


def two_coils(cell):
    draw(cell, IND, [MARKER, MARKER.moved(300000, 0)])
    draw(cell, METAL1, square(cuts=[(0, 4000)]))
    draw(cell, METAL1, square(x=300000, cuts=[(0, 4000)]))


@pytest.mark.parametrize("build, line", [
    pytest.param(lambda cell: (nmos(cell), pmos(cell, x=PMOS_X)),
                 "1 NMOS gate in 4 rings, 1 PMOS gate in 2 rings, 5 tie rings closed and contacted",
                 id="NMOS and PMOS"),
    pytest.param(lambda cell: (nmos(cell), gate(cell, 1500)),
                 "2 NMOS gates in 4 rings each, 3 tie rings closed and contacted", id="two gates"),
    pytest.param(lambda cell: passives_in_rings(cell, 1),
                 "2 MIM bodies in 1 ptap ring, 1 tie ring closed and contacted", id="one ring"),
    pytest.param(lambda cell: passives_in_rings(cell, 2),
                 "2 MIM bodies in 2 ptap rings, 2 tie rings closed and contacted", id="two rings"),
    pytest.param(lambda cell: (nmos(cell), passive(cell, "rppd")),
                 "1 NMOS gate in 4 rings, 1 rppd body in 1 ptap ring, 3 tie rings closed and contacted",
                 id="rppd in the well"),
    pytest.param(two_coils, "2 coils in their shield rings cut once", id="two coils"),
    pytest.param(ptap_ring, "1 tie ring closed and contacted", id="tie ring alone"),
])
def test_pass_line_counts(tmp_path, capsys, build, line):
    assert main([gds(tmp_path, build)]) == 0
    assert capsys.readouterr().out == f"ring check: TOP PASS: {line}\n"


def test_pass_line_names_the_cell_checked(tmp_path, capsys):
    # the isolated NMOS in a cell of its own, placed in the top cell
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("DEVICE")
    nmos(device)
    contact_rings(device)
    layout.create_cell("WRAPPER").insert(db.CellInstArray(device.cell_index(), db.Trans()))
    path = str(tmp_path / "ring.gds")
    layout.write(path)
    line = "PASS: 1 NMOS gate in 4 rings, 3 tie rings closed and contacted"
    for args, name in [([path], "WRAPPER"), ([path, "--cell", "DEVICE"], "DEVICE")]:
        assert main(args) == 0
        assert capsys.readouterr().out == f"ring check: {name} {line}\n"


@pytest.mark.parametrize("names", [["inner ptap ring"], ["outer ptap ring"], ["inner ptap ring", "outer ptap ring"]])
def test_fail_lines_name_the_cell(tmp_path, capsys, names):
    # the words that the planted faults of the sign-off configuration look for
    changed = {name.replace(" ring", "").replace(" ", "_"): ring(*RINGS[name], slot=1) for name in names}
    path = gds(tmp_path, lambda cell: nmos(cell, **changed), name="NMOS_ISO")
    assert main([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(names) + 1, lines
    for line, name in zip(lines, names):
        assert line.startswith(f"{path}: cell NMOS_ISO: NMOS gate at (0.000, 0.000): {name} open at ("), line
    assert lines[-1] == f"ring check: NMOS_ISO FAIL: {len(names)} finding{'s' if len(names) > 1 else ''}"


def test_nothing_to_check_fail_line(tmp_path, capsys):
    path = gds(tmp_path, lambda cell: draw(cell, METAL1, ring(2000, 500)), name="EMPTY")
    assert main([path]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"{path}: cell EMPTY: no gate, coil, MIM, rppd or tie ring to check", "ring check: EMPTY FAIL: 1 finding"]


def expected_pass_line(name):
    """The pass line of a built cell, with its counts taken from its record."""
    data = kinds.read(os.path.join(ROOT, "records", name + ".yaml"))
    kind, unit = data["kind"], data.get("unit", {})
    nmos_rings = "3 tie rings closed and contacted"
    if kind == "isolated_nmos":
        parts = [f"{data['device']['fingers']} NMOS gates in 4 rings each", nmos_rings]
    elif kind == "cascode_mirror":
        # reference and output units and a row's dummies, in both rows; the bias resistor lies in the inner ptap ring
        units = data["reference_units"] * (1 + data["ratio"]) + 2 * data["dummies"]
        gates = units * (unit["fingers"] + unit["cascode_fingers"])
        parts = [f"{gates} NMOS gates in 4 rings each", "1 rppd body in 1 ptap ring", nmos_rings]
    elif kind == "reference_stack":
        gates = (data["reference_units"] + 2 * data["dummies"]) * (unit["fingers"] + unit["cascode_fingers"])
        parts = [f"{gates} NMOS gates in 4 rings each", "1 rppd body in 1 ptap ring", nmos_rings]
    elif kind == "common_centroid_pair":
        gates = 2 * (data["units"] + data["dummies"]) * unit["fingers"]
        if data["device"] == "sg13_lv_pmos":
            parts = [f"{gates} PMOS gates in 2 rings each", "2 tie rings closed and contacted"]
        else:
            parts = [f"{gates} NMOS gates in 4 rings each", nmos_rings]
    elif kind == "cap_cmim_array":
        units = data["rows"] * data["columns"]
        if data["dummy_ring"]:
            units += 2 * (data["rows"] + data["columns"]) + 4
        parts = [f"{units} MIM bodies in 1 ptap ring", "1 tie ring closed and contacted"]
    elif kind == "rppd_array":
        units = data["series"] * data["parallel"] + 2 * data["dummies"]
        parts = [f"{units} rppd bodies in 1 ptap ring", "1 tie ring closed and contacted"]
    elif kind == "spiral_inductor":
        parts = ["1 coil in its shield ring cut once"]
    else:
        parts = ["2 coils in their shield rings cut once"]
    return f"ring check: {name} PASS: {', '.join(parts)}"


# a cell of each kind, the mirror for gates and a resistor together and the pair of coils for two coils
KINDS = ["isolated_nmos", "mirror_1to5", "reference_stack", "pair_pmos", "cap_decap", "res_input", "coil_input",
         "coil_pair_test"]


@pytest.mark.parametrize("name", KINDS)
def test_built_cell_pass_line(tmp_path, capsys, name):
    path = build.build(os.path.join(ROOT, "records", name + ".yaml"), str(tmp_path), ["gds"])[0]
    assert main([path]) == 0
    assert capsys.readouterr().out == expected_pass_line(name) + "\n"


CELLS = ["isolated_nmos", "mirror_1to5", "mirror_1to20", "reference_stack", "pair_m1", "pair_pmos"]
# each ring of each built cell, the PMOS pair's two rings and the four of every isolated well
CELL_RINGS = [(cell, name) for cell in CELLS if cell != "pair_pmos" for name in RINGS] + [
    ("pair_pmos", "ntap ring"), ("pair_pmos", "outer ptap ring")]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("cells"))
    return {name: build.build(os.path.join(ROOT, "records", name + ".yaml"), out, ["gds"])[0] for name in CELLS}


def drawn_rings(layout, top):
    """Each ring of a built isolated well or PMOS well: its layer and its polygon, found on the flat cell."""
    def region(layer):
        return db.Region(top.shapes(layout.layer(*layer)))
    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    closed = {}
    for name, shape in (("ptap", (activ & psd) - nwell), ("ntap", (activ & nwell) - psd), ("NWell", nwell)):
        closed[name] = sorted((polygon for polygon in shape.each_merged() if polygon.holes()),
                              key=lambda polygon: polygon.area())
    if not closed["NWell"]:
        # a PMOS well is an NWell plate
        assert [len(closed[name]) for name in ("ptap", "ntap")] == [1, 1]
        return {"ntap ring": (ACTIV, closed["ntap"][0]), "outer ptap ring": (ACTIV, closed["ptap"][0])}
    assert [len(closed[name]) for name in ("ptap", "ntap", "NWell")] == [2, 1, 1]
    return {"inner ptap ring": (ACTIV, closed["ptap"][0]), "NWell ring": (NWELL, closed["NWell"][0]),
            "ntap ring": (ACTIV, closed["ntap"][0]), "outer ptap ring": (ACTIV, closed["ptap"][1])}


# where each cut lies: (side, fraction along it) for a slot, the side alone for a deleted side
REAL_CUTS = [("slot", "bottom", 0.5), ("slot", "bottom", 0.2), ("slot", "top", 0.7), ("slot", "left", 0.5),
             ("slot", "right", 0.3), ("deleted", "left", None), ("deleted", "top", None)]


@pytest.mark.parametrize("how, side, fraction", REAL_CUTS)
@pytest.mark.parametrize("cell, name", CELL_RINGS)
def test_built_cell_each_ring_cut_fails(tmp_path, built, cell, name, how, side, fraction):
    layout = db.Layout()
    layout.read(built[cell])
    top = layout.top_cell()
    top.flatten(-1, True)
    layer, polygon = drawn_rings(layout, top)[name]
    box = polygon.bbox()
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    width = hole.left - box.left
    if how == "slot":
        x = round(box.left + fraction * box.width())
        y = round(box.bottom + fraction * box.height())
        cut = {"bottom": db.Box(x - 250, box.bottom, x + 250, box.bottom + width),
               "top": db.Box(x - 250, box.top - width, x + 250, box.top),
               "left": db.Box(box.left, y - 250, box.left + width, y + 250),
               "right": db.Box(box.right - width, y - 250, box.right, y + 250)}[side]
        expected, along = cut.center(), 300
    else:
        cut = {"left": db.Box(box.left, box.bottom, box.left + width, box.top),
               "top": db.Box(box.left, box.top - width, box.right, box.top)}[side]
        expected, along = cut.center(), max(box.width(), box.height())
    shapes = top.shapes(layout.layer(*layer))
    kept = db.Region(shapes) - (db.Region(cut) & db.Region(polygon))
    shapes.clear()
    shapes.insert(kept)
    path = str(tmp_path / f"{cell}.gds")
    layout.write(path)

    findings = check(path)
    names = {"NWell ring", "ntap ring"} if name == "NWell ring" else {name}
    assert {opened(finding)[0] for finding in findings} == names, findings
    # a whole side deleted leaves the gap where the remaining sides end
    across = 300 if how == "slot" else width + 100
    for finding in findings:
        point = opened(finding)[1]
        offset = (abs(point[0] * 1000 - expected.x), abs(point[1] * 1000 - expected.y))
        if side in ("bottom", "top"):
            assert offset[0] <= along and offset[1] <= across, finding
        else:
            assert offset[0] <= across and offset[1] <= along, finding


def octagon(inner, width, x=0, cut=False):
    """An octagonal ring round (x, 0), cut across its top flat side when asked."""
    def outline(radius):
        side = round(radius * 0.4142)
        return db.Polygon([db.Point(x + px, py) for px, py in [
            (-side, -radius), (side, -radius), (radius, -side), (radius, side),
            (side, radius), (-side, radius), (-radius, side), (-radius, -side)]])
    shape = db.Region(outline(inner + width)) - db.Region(outline(inner))
    if cut:
        shape -= db.Region(db.Box(x - 250, inner - 100, x + 250, inner + width + 100))
    return list(shape.each())


@pytest.mark.parametrize("cut", [False, True])
def test_octagonal_ring_away_from_gates(tmp_path, cut):
    def build(cell):
        nmos(cell)
        draw(cell, ACTIV, octagon(5000, 500, 30000, cut))
        draw(cell, PSD, octagon(5000, 500, 30000, cut))
    findings = check(gds(tmp_path, build))
    if not cut:
        assert findings == []
    else:
        assert len(findings) == 1 and opened(findings[0])[0] == "ptap ring"
        assert near(opened(findings[0])[1], (30, 5.25), 0.3)


def test_octagonal_inner_ring_cut_fails(tmp_path):
    findings = check(gds(tmp_path, lambda cell: nmos(cell, inner_ptap=octagon(1400, 400, cut=True))))
    assert [opened(finding)[0] for finding in findings] == ["inner ptap ring"]
    assert near(opened(findings[0])[1], (0, 1.6), 0.3)


@pytest.mark.parametrize("first", [True, False])
def test_innermost_nwell_ring_sets_the_well(tmp_path, first):
    # a second NWell ring outside the outer ptap ring, drawn before or after the well
    extra = ring(6000, 500)
    def build(cell):
        if first:
            draw(cell, NWELL, extra)
        nmos(cell)
        if not first:
            draw(cell, NWELL, extra)
    assert check(gds(tmp_path, build)) == []


@pytest.mark.parametrize("wide", [-1, 1])
def test_widest_gap_is_named(tmp_path, wide):
    # slots of 0.3 and 0.9 um across the top, close enough to be one open ring
    inner, width = RINGS["outer ptap ring"]
    shape = db.Region(ring(inner, width))
    for x, size in ((wide * 1500, 900), (-wide * 1500, 300)):
        shape -= db.Region(db.Box(x - size // 2, inner, x + size // 2, inner + width))
    findings = check(gds(tmp_path, lambda cell: nmos(cell, outer_ptap=list(shape.each()))))
    assert len(findings) == 1
    assert near(opened(findings[0])[1], (wide * 1.5, 4.95), 0.2), findings[0]


def contacts_with_gap(cell, gap):
    """A closed ptap ring with a contact bar along it, cut for gap nm across the middle of its bottom side."""
    ptap_ring(cell)
    bars = db.Region(ring(2070, 360))
    bars -= db.Region(db.Box(-gap // 2, -3000, gap // 2, -2000))
    draw(cell, CONT, list(bars.each()))


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tie_ring_without_contacts_fails(tmp_path, kind):
    def build(cell):
        boxes = ring(2000, 500)
        draw(cell, ACTIV, boxes)
        draw(cell, PSD if kind == "ptap" else NWELL, boxes if kind == "ptap" else [db.Box(-3000, -3000, 3000, 3000)])
    path = gds(tmp_path, build, contacts=False)
    findings = check(path)
    assert len(findings) == 1, findings
    assert findings[0].startswith(f"{path}: cell TOP: {kind} ring at (0.000, 0.000) has no contact within 1 um of")


@pytest.mark.parametrize("gap, fails", [(1900, False), (2100, True)])
def test_stretch_without_contacts(tmp_path, gap, fails):
    # a point of the ring lies half the gap from the nearest contact, so 1 um allows a 2 um gap
    findings = check(gds(tmp_path, lambda cell: contacts_with_gap(cell, gap), contacts=False))
    if not fails:
        assert findings == []
    else:
        assert len(findings) == 1 and "ptap ring at (0.000, 0.000) has no contact within 1 um of (0.000, -2.250)" in findings[0]


@pytest.mark.parametrize("cell, name", [("isolated_nmos", "inner ptap ring"), ("isolated_nmos", "ntap ring"),
                                        ("isolated_nmos", "outer ptap ring"), ("pair_pmos", "ntap ring"),
                                        ("pair_pmos", "outer ptap ring")])
def test_built_ring_without_contacts_fails(tmp_path, built, cell, name):
    layout = db.Layout()
    layout.read(built[cell])
    top = layout.top_cell()
    top.flatten(-1, True)
    _, polygon = drawn_rings(layout, top)[name]
    contacts = top.shapes(layout.layer(*CONT))
    kept = db.Region(contacts) - db.Region(polygon)
    contacts.clear()
    contacts.insert(kept)
    path = str(tmp_path / f"{cell}.gds")
    layout.write(path)
    findings = check(path)
    assert len(findings) == 1, findings
    assert f"{name.split()[-2]} ring at" in findings[0] and "has no contact within 1 um" in findings[0]


@pytest.mark.parametrize("cell", ["res_input", "cap_bypass"])
def test_passive_array_ring_without_contacts_fails(tmp_path, cell):
    path = build.build(os.path.join(ROOT, "records", cell + ".yaml"), str(tmp_path), ["gds"])[0]
    assert check(path) == []
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    activ = db.Region(top.shapes(layout.layer(*ACTIV)))
    psd = db.Region(top.shapes(layout.layer(*PSD)))
    rings = [polygon for polygon in (activ & psd).each_merged() if polygon.holes()]
    assert len(rings) == 1
    contacts = top.shapes(layout.layer(*CONT))
    kept = db.Region(contacts) - db.Region(rings[0])
    contacts.clear()
    contacts.insert(kept)
    stripped = str(tmp_path / "stripped.gds")
    layout.write(stripped)
    findings = check(stripped)
    assert len(findings) == 1 and "ptap ring at" in findings[0] and "has no contact within 1 um" in findings[0]
