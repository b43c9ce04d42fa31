import klayout.db as db
import pytest

from rfprimitives.layout.drawing import Drawing
from rfprimitives.layout.technology import LAYERS, RULES, VIA_PITCH

def drawn_cuts(name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    count = Drawing(layout, cell).cuts(name, 0, 0, width, height, RULES["via_size"], VIA_PITCH, 0.05)
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*LAYERS[name])).each()]
    assert len(boxes) == count
    return boxes


def spaces(boxes):
    """Least space between neighbouring cuts along x and along y."""
    xs = sorted({round(box.left, 3) for box in boxes})
    ys = sorted({round(box.bottom, 3) for box in boxes})
    size = RULES["via_size"]
    along_x = min((b - a - size for a, b in zip(xs, xs[1:])), default=None)
    along_y = min((b - a - size for a, b in zip(ys, ys[1:])), default=None)
    return xs, ys, along_x, along_y


@pytest.mark.parametrize("name", ["Via1", "Via2", "Via3", "Via4"])
def test_large_array_takes_the_wider_space(name):
    # 2 um by 2 um holds 4 by 4 cuts at the 0.41 um pitch, more than 3 by 3
    xs, ys, along_x, along_y = spaces(drawn_cuts(name, 2.0, 2.0))
    assert len(xs) > 3
    assert along_x == pytest.approx(RULES["via_space"], abs=1e-6)
    assert along_y >= RULES["via_array_space"] - 1e-6


@pytest.mark.parametrize("width, height", [(2.0, 1.3), (1.3, 2.0), (1.3, 1.3)])
def test_array_of_three_keeps_the_pitch(width, height):
    # 1.3 um holds 3 cuts, so the array is 3 wide at most one way
    xs, ys, along_x, along_y = spaces(drawn_cuts("Via1", width, height))
    assert min(len(xs), len(ys)) <= 3
    for space in (along_x, along_y):
        assert space is None or space == pytest.approx(RULES["via_space"], abs=1e-6)


def test_contacts_keep_their_pitch():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    Drawing(layout, cell).cuts("Cont", 0, 0, 2.0, 2.0, 0.16, 0.34, 0.07)
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*LAYERS["Cont"])).each()]
    ys = sorted({round(box.bottom, 3) for box in boxes})
    assert ys[1] - ys[0] == pytest.approx(0.34, abs=1e-6)
