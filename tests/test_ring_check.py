import os
import subprocess
import sys

import klayout.db as db
import pytest

from rfprimitives.ring_check import RingCheckError, check, main

ACTIV, GATPOLY, METAL1, PSD, IND, NWELL, NBULAY = (1, 0), (5, 0), (8, 0), (14, 0), (27, 0), (31, 0), (32, 0)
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


@pytest.mark.parametrize("shield", [None, "Metal1", "ptap"])
def test_inductor_shield_ring(tmp_path, shield):
    def build(cell):
        nmos(cell)
        draw(cell, IND, [db.Box(17000, -3000, 23000, 3000)])
        if shield == "Metal1":
            draw(cell, METAL1, ring(4000, 500, 20000))
        if shield == "ptap":
            draw(cell, ACTIV, ring(4000, 500, 20000))
            draw(cell, PSD, ring(4000, 500, 20000))
    findings = check(gds(tmp_path, build))
    assert [finding.split(": ", 2)[-1] for finding in findings] == (
        [] if shield else ["IND marker at (20.000, 0.000): no closed Metal1 or ptap shield ring"])


def test_command_line(tmp_path):
    path = gds(tmp_path, nmos, name="NMOS_ISO")
    result = subprocess.run([sys.executable, "-m", "rfprimitives.ring_check", path, "--cell", "NMOS_ISO"],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (0, "ring check: PASS (1 gates)\n")
