import os
import subprocess
import sys

import klayout.db as db
import pytest

from rfprimitives.ring_check import RingCheckError, check, main

ACTIV, GATPOLY, METAL1, PSD, IND, NWELL, NBULAY = (1, 0), (5, 0), (8, 0), (14, 0), (27, 0), (31, 0), (32, 0)
CONT, METAL2, VIA1 = (6, 0), (10, 0), (19, 0)
LOOP_LAYERS = {"Metal2": [METAL2], "Metal3": [(30, 0)], "Metal4": [(50, 0)], "Metal5": [(67, 0)],
               "TopMetal1": [(126, 0)], "TopMetal2": [(134, 0)], "GatPoly": [GATPOLY],
               "ptap": [ACTIV, PSD], "ntap": [ACTIV, NWELL]}
MARKER = db.Box(-50000, -50000, 50000, 50000)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ring(inner, width, x=0, drop=None, gap=None):
    """Four rectangles around (x, 0), one dropped or the lower right corner opened."""
    i, o = inner, inner + width
    bottom, top = db.Box(-o, -o, o, -i), db.Box(-o, i, o, o)
    left, right = db.Box(-o, -i, -i, i), db.Box(i, -i, o, i)
    if gap is not None:
        # gap 0 leaves the corners touching at one point
        bottom, right = db.Box(-o, -o, i - gap, -i), db.Box(i, -i + gap, o, i)
    boxes = [bottom, top, left, right]
    if drop is not None:
        del boxes[drop]
    return [box.moved(x, 0) for box in boxes]


def draw(cell, layer, boxes):
    shapes = cell.shapes(cell.layout().layer(*layer))
    for box in boxes:
        shapes.insert(box)


def gate(cell, x=0):
    draw(cell, ACTIV, [db.Box(x - 1000, -500, x + 1000, 500)])
    draw(cell, GATPOLY, [db.Box(x - 65, -800, x + 65, 800)])


def nmos(cell, x=0, nwell=None, ptap=None, nbulay=None):
    """Isolated NMOS at (x, 0) with nBuLay, NWell ring and ptap ring."""
    gate(cell, x)
    draw(cell, NBULAY, [nbulay or db.Box(x - 5000, -5000, x + 5000, 5000)])
    draw(cell, NWELL, nwell or ring(3500, 1000, x))
    ptap = ptap or ring(2000, 500, x)
    draw(cell, ACTIV, ptap)
    draw(cell, PSD, ptap)


def gds(tmp_path, build, name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout.create_cell(name))
    path = str(tmp_path / "ring.gds")
    layout.write(path)
    return path


def test_intact_passes(tmp_path):
    assert check(gds(tmp_path, nmos)) == []


@pytest.mark.parametrize("gap", [None, 200, 0])
@pytest.mark.parametrize("layer", ["NWell", "ptap"])
def test_broken_ring_fails(tmp_path, layer, gap):
    broken = ring(3500, 1000, drop=2 if gap is None else None, gap=gap)
    if layer == "ptap":
        broken = ring(2000, 500, drop=2 if gap is None else None, gap=gap)
    path = gds(tmp_path, lambda cell: nmos(cell, **{layer.lower(): broken}))
    assert check(path) == [f"{path}: cell TOP: NMOS gate at (0.000, 0.000): no closed {layer} ring"]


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
    assert len(findings) == 2
    assert all(f"NMOS gate at ({x / 1000:.3f}, 0.000)" in finding for finding in findings)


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


def test_no_gates_fails(tmp_path):
    path = gds(tmp_path, lambda cell: draw(cell, METAL1, ring(2000, 500)))
    assert check(path) == [f"{path}: cell TOP: no gates (GatPoly over Activ)"]


@pytest.mark.parametrize("ntap", [False, True])
def test_pmos_ntap_ring(tmp_path, ntap):
    def build(cell):
        gate(cell)
        draw(cell, PSD, [db.Box(-1200, -700, 1200, 700)])
        draw(cell, NWELL, [db.Box(-5000, -5000, 5000, 5000)])
        if ntap:
            draw(cell, ACTIV, ring(2500, 500))
    path = gds(tmp_path, build)
    assert check(path) == ([] if ntap else [f"{path}: cell TOP: PMOS gate at (0.000, 0.000): no closed ntap ring"])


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
                 "2 Metal1 pieces within 30 um of the marker, need one ring with one gap", id="two gaps"),
    pytest.param(square(cuts=[(0, 10100)]),
                 "Metal1 shield ring open wider than 10 um or not round the coil", id="wide gap"),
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
    # contacts on both sides of both gaps
    contacts = [db.Box(x, 64000, x + 500, 64500) for x in (-20000, 20000)]
    tap = square(cuts=[(cut, 4000)])
    drawn = [(METAL1, square(cuts=[(0, 4000)])), (ACTIV, tap), (PSD, tap), (CONT, contacts)]
    assert coil(tmp_path, drawn) == (
        [] if cut == 0 else ["IND marker at (0.000, 0.000): closed Activ and Metal1 loop round the coil"])


def test_inductor_without_gates_passes(tmp_path, capsys):
    def build(cell):
        draw(cell, IND, [MARKER])
        draw(cell, METAL1, square(cuts=[(0, 4000)]))
    assert main([gds(tmp_path, build)]) == 0
    assert capsys.readouterr().out == "ring check: PASS (0 gates)\n"


def test_command_line(tmp_path):
    path = gds(tmp_path, nmos, name="NMOS_ISO")
    result = subprocess.run([sys.executable, "-m", "rfprimitives.ring_check", path, "--cell", "NMOS_ISO"],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (0, "ring check: PASS (1 gates)\n")
