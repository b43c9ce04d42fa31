import math
import os
import re

import klayout.db as db
import numpy as np
import pytest
from scipy import integrate, special

from rfprimitives import build
from rfprimitives.cells import kinds, spiral
from rfprimitives.layout import files
from rfprimitives.models import inductor_model, partial_inductance as partial
from rfprimitives.models.partial_inductance import CoilError, Segment

DRIVER = ("inductor2", 10.0, 2.1, 150.0, 2)
RECORDS = ("coil_input", "coil_load", "coil_load_ct")

# the segment sum of a drawn coil against the current-sheet expression (see the coupling manual)
SHEET_TOLERANCE = 0.08
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def coil_layout(path, placements, dbu=0.001):
    """A made-up layout of kit coils: (pcell, w, s, d, turns, trans, name) each; name None leaves no property."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("coils")
    cells = {}
    for pcell, width, spacing, diameter, turns, trans, name in placements:
        key = (pcell, width, spacing, diameter, turns)
        if key not in cells:
            cells[key] = spiral.coil(layout, pcell, width, spacing, diameter, turns).cell_index()
        instance = top.insert(db.DCellInstArray(cells[key], trans))
        if name is not None:
            instance.set_property(partial.NAME_PROPERTY, name)
    layout.write(str(path))
    return path


def polygon_ring(radius, sides, height=0.0, width=1.0):
    points = [(radius * math.cos(2 * math.pi * k / sides), radius * math.sin(2 * math.pi * k / sides), height)
              for k in range(sides + 1)]
    return [Segment(points[k], points[k + 1], width, "TopMetal2") for k in range(sides)]


def maxwell_h(a, b, height):
    """Maxwell's mutual inductance of two coaxial circular filaments, radii and height in um."""
    a, b, height = a * 1e-6, b * 1e-6, height * 1e-6
    k2 = 4 * a * b / ((a + b) ** 2 + height ** 2)
    k = math.sqrt(k2)
    return partial.MU0 * math.sqrt(a * b) * ((2 / k - k) * special.ellipk(k2) - 2 / k * special.ellipe(k2))


def quadrature(p0, p1, q0, q1):
    """The Neumann integral by numerical quadrature, for the closed form to be held against."""
    p0, p1, q0, q1 = (np.array(v, dtype=float) for v in (p0, p1, q0, q1))
    dp, dq = p1 - p0, q1 - q0

    def integrand(t, s):
        return float(dp @ dq) / np.linalg.norm(p0 + s * dp - q0 - t * dq)
    return integrate.dblquad(integrand, 0, 1, 0, 1, epsabs=1e-13, epsrel=1e-11)[0]


# the closed form of two filaments

@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_skew_filaments_against_quadrature(seed):
    rng = np.random.default_rng(seed)
    p0, p1, q0, q1 = rng.normal(size=(4, 3)) * 20
    assert partial.neumann(p0, p1, q0, q1) == pytest.approx(quadrature(p0, p1, q0, q1), rel=1e-8, abs=0)


@pytest.mark.parametrize("q0, q1", [
    ((10, 0, 0), (15, 5, 0)),      # meeting at a corner
    ((12, 3, 0), (15, 8, 0)),      # coplanar apart
    ((12, 3, 1), (15, 8, 1)),      # one level up
    ((20, 0, 0), (0, 0.5, 0)),     # crossing at a shallow angle
    ((3, 4, 5.3), (3, -4, 5.3)),   # at right angles, over and under
])
def test_filament_positions_against_quadrature(q0, q1):
    p0, p1 = (0, 0, 0), (10, 0, 0)
    assert partial.neumann(p0, p1, q0, q1) == pytest.approx(quadrature(p0, p1, q0, q1), rel=1e-7, abs=1e-12)


# a tilt either side of each bound of the numerical band round parallel, and inside it
@pytest.mark.parametrize("tilt", [0.99e-10, 1.01e-10, 1e-8, 1e-5, 1e-3, 0.99e-2, 1.01e-2, 0.1])
@pytest.mark.parametrize("distance", [12.1, 0.0])
def test_nearly_parallel_filaments_against_quadrature(tilt, distance):
    # at distance 0 the second filament lies in line beyond the first
    start = (0.0, distance, 0.0) if distance else (120.0, 0.0, 0.0)
    end = (start[0] + 100.0, distance + 100.0 * tilt, 0.0)
    found = partial.neumann((0, 0, 0), (100, 0, 0), start, end)
    assert found == pytest.approx(quadrature((0, 0, 0), (100, 0, 0), start, end), rel=1e-8, abs=0)


@pytest.mark.parametrize("length, distance", [(100.0, 12.1), (50.0, 50.0), (300.0, 5.3)])
def test_parallel_filaments_against_grover(length, distance):
    # Grover's equal parallel filaments; both the parallel branch and a 1e-5 rad tilt through the skew branch
    grover = partial.parallel_filaments_h(length, distance)
    straight = partial.filament_mutual_h((0, 0, 0), (length, 0, 0), (0, distance, 0), (length, distance, 0))
    tilted = partial.filament_mutual_h((0, 0, 0), (length, 0, 0), (0, distance, 0),
                                       (length, distance + length * 1e-5, 0))
    assert straight == pytest.approx(grover, rel=0.02, abs=0)
    assert straight == pytest.approx(grover, rel=1e-9, abs=0)
    assert tilted == pytest.approx(grover, rel=1e-4, abs=0)


def test_parallel_filaments_opposed_and_offset():
    forward = partial.filament_mutual_h((0, 0, 0), (100, 0, 0), (40, 7, 2), (90, 7, 2))
    backward = partial.filament_mutual_h((0, 0, 0), (100, 0, 0), (90, 7, 2), (40, 7, 2))
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-12, abs=0)
    assert partial.neumann((0, 0, 0), (100, 0, 0), (40, 7, 2), (90, 7, 2)) == pytest.approx(
        quadrature((0, 0, 0), (100, 0, 0), (40, 7, 2), (90, 7, 2)), rel=1e-8, abs=0)


def test_collinear_filaments_end_to_end():
    # (l + m) ln(l + m) - l ln l - m ln m, the limit of Grover's formula for filaments in line
    l, m = 30.0, 70.0
    hand = (l + m) * math.log(l + m) - l * math.log(l) - m * math.log(m)
    assert partial.neumann((0, 0, 0), (l, 0, 0), (l, 0, 0), (l + m, 0, 0)) == pytest.approx(hand, rel=1e-9, abs=0)


@pytest.mark.parametrize("a, b, height", [(100.0, 150.0, 20.0), (80.0, 92.1, 0.0), (120.0, 120.0, 5.3)])
def test_coaxial_circles_against_maxwell(a, b, height):
    sides = 720
    first = polygon_ring(a, sides)
    second = polygon_ring(b, sides, height)
    starts_a = np.array([s.start for s in first])
    ends_a = np.array([s.end for s in first])
    starts_b = np.array([s.start for s in second])
    ends_b = np.array([s.end for s in second])
    total = partial.filament_mutual_h(starts_a[:, None], ends_a[:, None], starts_b[None], ends_b[None]).sum()
    assert total == pytest.approx(maxwell_h(a, b, height), rel=0.02, abs=0)
    # the polygons fall short of the circles by about (pi / sides) squared
    assert total == pytest.approx(maxwell_h(a, b, height), rel=1e-3, abs=0)


def test_reversed_circle_flips_the_sign():
    first = polygon_ring(100.0, 64)
    second = polygon_ring(150.0, 64, 20.0)
    backwards = [Segment(s.end, s.start, s.width, s.layer) for s in reversed(second)]
    forward = partial.mutual_h(first, second)
    assert forward > 0
    assert partial.mutual_h(first, backwards) == pytest.approx(-forward, rel=1e-9, abs=0)


# self terms

def test_long_bar_against_greenhouse():
    # Greenhouse: L = mu0 l / 2 pi (ln(2l / (w + t)) + 0.50049 + (w + t) / 3l)
    length, width, thickness = 1000.0, 10.0, 3.0
    hand = 2e-7 * length * 1e-6 * (math.log(2 * length / (width + thickness)) + 0.50049
                                   + (width + thickness) / (3 * length))
    assert partial.bar_self_h(length, width, thickness) == pytest.approx(hand, rel=0.005, abs=0)


@pytest.mark.parametrize("length, width, thickness", [(0, 10, 3), (10, 0, 3), (10, 10, 0), (-5, 10, 3)])
def test_bar_without_size_fails(length, width, thickness):
    with pytest.raises(CoilError):
        partial.bar_self_h(length, width, thickness)


def test_ring_against_circular_loop():
    # mu0 R (ln(8R / g) - 2), g the geometric mean distance of a 10 by 3 um section, 0.2235 (w + t)
    radius = 500.0
    ring = polygon_ring(radius, 128, width=10.0)
    hand = partial.MU0 * radius * 1e-6 * (math.log(8 * radius / (0.2235 * 13.0)) - 2)
    assert partial.inductance_h(ring) == pytest.approx(hand, rel=0.01, abs=0)


def test_path_without_segments_fails():
    with pytest.raises(CoilError):
        partial.inductance_h([])


# current sheet

def test_current_sheet_by_hand():
    # 2 turns, 150 and 194.22 um: d_avg 172.11 um, fill 44.22 / 344.22 = 0.128464
    fill = 44.22 / 344.22
    hand = 4e-7 * math.pi * 4 * 172.11e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill * fill)
    assert partial.current_sheet_h(150.0, 194.22, 2) == pytest.approx(hand, rel=1e-12, abs=0)
    assert partial.current_sheet_h(150.0, 194.22, 2) == pytest.approx(1.3347e-9, rel=1e-3, abs=0)


@pytest.mark.parametrize("inner, outer", [(150.0, 150.0), (0.0, 100.0), (200.0, 150.0)])
def test_current_sheet_of_no_coil_fails(inner, outer):
    with pytest.raises(CoilError):
        partial.current_sheet_h(inner, outer, 2)


@pytest.mark.parametrize("pcell, width, spacing, diameter, turns", [
    DRIVER,
    ("inductor2", 10.0, 2.1, 209.48, 2),
    ("inductor2", 8.0, 2.1, 150.0, 2),
    ("inductor2", 10.0, 2.1, 150.0, 3),
    ("inductor3", 7.5, 2.1, 122.7, 4),
])
def test_coil_against_current_sheet(pcell, width, spacing, diameter, turns):
    coil = partial.drawn_coil(pcell, width, spacing, diameter, turns)
    inner, outer = coil.diameters
    sheet = partial.current_sheet_h(inner, outer, turns)
    ratio = partial.inductance_h(coil.segments) / sheet
    assert abs(ratio - 1) < SHEET_TOLERANCE, ratio


@pytest.mark.parametrize("name", RECORDS)
def test_model_against_segment_sum(name):
    # the model's current sheet against the drawn segments, both with the PCell's diameters
    record = kinds.read(os.path.join(ROOT, "records", name + ".yaml"))
    geometry = (record["pcell"], record["width"], record["spacing"], record["inner_diameter"], record["turns"])
    coil = partial.drawn_coil(*geometry)
    assert coil.diameters == pytest.approx(inductor_model.diameters(*geometry), abs=0.002)
    ratio = partial.inductance_h(coil.segments) / inductor_model.inductance_h(*geometry)
    assert abs(ratio - 1) < SHEET_TOLERANCE, ratio


@pytest.mark.parametrize("name", RECORDS)
def test_record_cells_read_as_drawn(tmp_path, name):
    path = os.path.join(ROOT, "records", name + ".yaml")
    record = kinds.read(path)
    build.build(path, str(tmp_path), ["gds"])
    (coil,) = partial.read_gds(str(tmp_path / "gds" / (name + ".gds")))
    geometry = (record["pcell"], record["width"], record["spacing"], record["inner_diameter"], record["turns"])
    assert coil.name == "XL1"
    assert coil.pcell == record["pcell"]
    assert coil.parameters == {"w": record["width"], "s": record["spacing"], "d": record["inner_diameter"],
                               "nr": record["turns"]}
    # the shield ring and the stubs outside the marker leave the coil as the bare PCell has it
    assert partial.inductance_h(coil.segments) == pytest.approx(
        partial.inductance_h(partial.drawn_coil(*geometry).segments), rel=1e-6, abs=0)


def test_label_above_the_marker_is_read(tmp_path):
    # 36 turns of 2 um round 45.54 um, where the PCell writes its sizes 28 um above the marker
    path = os.path.join(ROOT, "tests", "cases", "sweep", "coil_input_turns_greatest.yaml")
    record = kinds.read(path)
    build.build(path, str(tmp_path), ["gds"])
    layout, cell = files.read_layout(str(tmp_path / "gds" / "coil_input_turns_greatest.gds"))
    marker = db.Region(cell.begin_shapes_rec(layout.find_layer(*partial.IND))).merged()
    (text,) = [shape for shape in db.Texts(cell.begin_shapes_rec(layout.find_layer(*partial.TEXT))).each()
               if "width" in shape.string]
    assert text.position().y > marker.bbox().top
    (piece,) = list(marker.each())
    assert partial._parameters(layout, cell, piece, "XL1") == {"w": 2.0, "s": 2.1, "d": record["inner_diameter"],
                                                               "nr": 36}


def test_many_turns_read_as_drawn(tmp_path):
    # a listed miss: the segment reader takes the PCell's TopMetal1 underpass of 36 turns of 2 um for no band
    path = os.path.join(ROOT, "tests", "cases", "sweep", "coil_input_turns_greatest.yaml")
    build.build(path, str(tmp_path), ["gds"])
    (coil,) = partial.read_gds(str(tmp_path / "gds" / "coil_input_turns_greatest.gds"))
    assert coil.parameters["nr"] == 36


def test_drawn_diameters():
    # the PCell's inner diameter d, and d + 2 (turns - 1)(s + w + 0.01) + 2 w outside
    assert partial.drawn_coil(*DRIVER).diameters == pytest.approx((150.0, 194.22), abs=0.002)


def test_filament_count_converges():
    segments = partial.drawn_coil(*DRIVER).segments
    assert partial.inductance_h(segments, nodes=4) == pytest.approx(partial.inductance_h(segments, nodes=8), rel=1e-3, abs=0)


# segments of drawn coils

def test_segments_run_from_la_to_lb():
    coil = partial.drawn_coil(*DRIVER)
    assert coil.pcell == "inductor2"
    segments = coil.elements["LS"]
    assert segments[0].start[:2] == pytest.approx(coil.terminals["LA"], rel=1e-6, abs=0)
    assert segments[-1].end[:2] == pytest.approx(coil.terminals["LB"], rel=1e-6, abs=0)
    for before, after in zip(segments, segments[1:]):
        assert before.end[:2] == pytest.approx(after.start[:2], abs=1e-6)
    # two leads and the crossing on TopMetal1, the turns on TopMetal2
    layers = [s.layer for s in segments]
    assert layers[0] == layers[-1] == "TopMetal1"
    assert layers.count("TopMetal2") == len(layers) - 5
    assert all(s.width == pytest.approx(10.0, rel=1e-6, abs=0) for s in segments)
    assert [s.start[2] for s in segments if s.layer == "TopMetal2"] == pytest.approx([12.33] * (len(layers) - 5), rel=1e-6, abs=0)
    assert [s.start[2] for s in segments if s.layer == "TopMetal1"] == pytest.approx([7.03] * 5, rel=1e-6, abs=0)


def test_segments_cover_the_drawn_metal(tmp_path):
    path = coil_layout(tmp_path / "one.gds", [(*DRIVER, db.DCplxTrans(), None)])
    layout = db.Layout()
    layout.read(str(path))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*partial.TOPMETAL2)))
    metal += db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*partial.TOPMETAL1)))
    metal.merge()
    coil = partial.read_gds(str(path))[0]
    bands = db.Region()
    for segment in coil.segments:
        points = db.DPath([db.DPoint(*segment.start[:2]), db.DPoint(*segment.end[:2])], segment.width,
                          segment.width / 2, segment.width / 2).polygon()
        bands.insert(points.to_itype(layout.dbu))
    bands.merge()
    inside = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*partial.IND)))
    drawn = metal & inside
    # what the bands miss is the dead end beyond each junction and the mitres' tips
    assert (drawn - bands).area() * layout.dbu ** 2 < 0.01 * drawn.area() * layout.dbu ** 2


def test_centre_tapped_halves():
    coil = partial.drawn_coil("inductor3", 10.0, 2.1, 150.0, 4)
    assert coil.pcell == "inductor3"
    first, second = coil.elements["LSA"], coil.elements["LSB"]
    assert first[0].start[:2] == pytest.approx(coil.terminals["LA"], rel=1e-6, abs=0)
    assert second[-1].end[:2] == pytest.approx(coil.terminals["LB"], rel=1e-6, abs=0)
    # the halves meet on the tap's centre line, where the tap lead joins the outer turn
    assert first[-1].end[:2] == pytest.approx(second[0].start[:2], rel=1e-6, abs=0)
    assert first[-1].end[0] == pytest.approx(coil.terminals["LC"][0], rel=1e-6, abs=0)
    assert sum(s.length for s in first) == pytest.approx(sum(s.length for s in second), rel=1e-6, abs=0)
    whole = partial.inductance_h(first + second)
    halves = partial.inductance_h(first) + partial.inductance_h(second) + 2 * partial.mutual_h(first, second)
    assert whole == pytest.approx(halves, rel=1e-9, abs=0)
    assert partial.mutual_h(first, second) > 0


# the sign of the mutual inductance

def two_driver_halves(distance=260.0, mirrored=False):
    first = partial.drawn_coil(*DRIVER, name="XL1")
    if mirrored:
        second = first.placed(distance, 0.0, angle=180.0, mirror=True, name="XL2")
    else:
        second = first.placed(distance, 0.0, name="XL2")
    return first, second


def test_joined_path_is_l1_plus_l2_plus_2m():
    first, second = two_driver_halves()
    one = partial.inductance_h(first.segments)
    two = partial.inductance_h(second.segments)
    mutual = partial.mutual_h(first.segments, second.segments)
    # aiding: LB of the first into LA of the second
    assert partial.inductance_h(first.segments + second.segments) == pytest.approx(one + two + 2 * mutual, rel=1e-9, abs=0)
    # opposing: the second from LB to LA
    backwards = [Segment(s.end, s.start, s.width, s.layer) for s in reversed(second.segments)]
    assert partial.inductance_h(first.segments + backwards) == pytest.approx(one + two - 2 * mutual, rel=1e-9, abs=0)
    # coplanar coils side by side and wound alike oppose each other
    assert mutual < 0


def test_mirrored_copy_flips_the_sign(tmp_path):
    alike = coil_layout(tmp_path / "alike.gds", [
        (*DRIVER, db.DCplxTrans(), "XL1"),
        (*DRIVER, db.DCplxTrans(260.0, 0.0), "XL2")])
    mirrored = coil_layout(tmp_path / "mirrored.gds", [
        (*DRIVER, db.DCplxTrans(), "XL1"),
        (*DRIVER, db.DCplxTrans(1.0, 180.0, True, 260.0, 0.0), "XL2")])
    both = coil_layout(tmp_path / "both.gds", [
        (*DRIVER, db.DCplxTrans(1.0, 180.0, True, 0.0, 0.0), "XL1"),
        (*DRIVER, db.DCplxTrans(1.0, 180.0, True, -260.0, 0.0), "XL2")])
    found = {}
    for name, path in (("alike", alike), ("mirrored", mirrored), ("both", both)):
        first, second = partial.read_gds(str(path))
        found[name] = partial.mutual_h(first.segments, second.segments)
    assert found["alike"] < 0 < found["mirrored"]
    # the mirrored coil differs only in which crossing is on TopMetal1
    assert found["mirrored"] == pytest.approx(-found["alike"], rel=0.02, abs=0)
    # mirroring the whole arrangement changes nothing
    assert found["both"] == pytest.approx(found["alike"], rel=1e-6, abs=0)
    # the review's figure: about -21 pH between two 1.3 nH halves at the closest spacing
    assert found["alike"] == pytest.approx(-21e-12, rel=0.1, abs=0)


def test_read_coils_matches_drawn_coil(tmp_path):
    path = coil_layout(tmp_path / "moved.gds", [(*DRIVER, db.DCplxTrans(1.0, 90.0, False, 40.0, -30.0), None)])
    (coil,) = partial.read_gds(str(path))
    assert coil.name == partial.DEFAULT_NAME
    assert coil.parameters == {"w": 10.0, "s": 2.1, "d": 150.0, "nr": 2}
    drawn = partial.drawn_coil(*DRIVER)
    assert partial.inductance_h(coil.segments) == pytest.approx(partial.inductance_h(drawn.segments), rel=1e-6, abs=0)
    assert coil.terminals["LA"] == pytest.approx((40.0, -30.0 - 6.05), abs=1e-6)


# layouts that cannot be read

def test_missing_file_fails(tmp_path):
    with pytest.raises(CoilError, match="file not found"):
        partial.read_gds(str(tmp_path / "none.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a layout")
    with pytest.raises(CoilError, match="unreadable GDS"):
        partial.read_gds(str(path))


def test_missing_cell_fails(tmp_path):
    path = coil_layout(tmp_path / "one.gds", [(*DRIVER, db.DCplxTrans(), None)])
    with pytest.raises(CoilError, match="cell nokit: not found"):
        partial.read_gds(str(path), "nokit")


def edited(tmp_path, change):
    path = coil_layout(tmp_path / "coil.gds", [(*DRIVER, db.DCplxTrans(), None)])
    layout = db.Layout()
    layout.read(str(path))
    layout.flatten(layout.top_cell().cell_index(), -1, True)
    change(layout, layout.top_cell())
    target = tmp_path / "edited.gds"
    layout.write(str(target))
    return str(target)


def test_missing_label_fails(tmp_path):
    def remove(layout, top):
        shapes = top.shapes(layout.layer(*partial.IND_TEXT))
        for shape in list(shapes.each()):
            if shape.text_string == "LB":
                shapes.erase(shape)
    with pytest.raises(CoilError, match="no LB label"):
        partial.read_gds(edited(tmp_path, remove))


def test_cut_turn_fails(tmp_path):
    def cut(layout, top):
        layer = layout.layer(*partial.TOPMETAL2)
        metal = db.Region(top.shapes(layer))
        top.shapes(layer).clear()
        # a 2 um slot across the outer turn's right side
        top.shapes(layer).insert(metal - db.Region(db.Box(86000, 126000, 98000, 128000)))
    with pytest.raises(CoilError, match="no path from LA to LB|not a band|not on the path"):
        partial.read_gds(edited(tmp_path, cut))


def test_shape_that_is_no_band_fails(tmp_path):
    def blob(layout, top):
        triangle = db.Polygon([db.Point(-20000, 100000), db.Point(20000, 100000), db.Point(0, 140000)])
        top.shapes(layout.layer(*partial.TOPMETAL2)).insert(triangle)
    with pytest.raises(CoilError, match="not a band"):
        partial.read_gds(edited(tmp_path, blob))


def test_stray_metal_fails(tmp_path):
    def stray(layout, top):
        top.shapes(layout.layer(*partial.TOPMETAL2)).insert(db.Box(-20000, 120000, 20000, 130000))
    with pytest.raises(CoilError, match="not on the path"):
        partial.read_gds(edited(tmp_path, stray))


def test_two_unnamed_coils_fail(tmp_path):
    path = coil_layout(tmp_path / "two.gds", [(*DRIVER, db.DCplxTrans(), None),
                                              (*DRIVER, db.DCplxTrans(300.0, 0.0), None)])
    with pytest.raises(CoilError, match="more than one coil"):
        partial.read_gds(str(path))


def test_band_just_inside_and_past_its_tolerance():
    # a 100 by 10 um bar with its far end cut at a slant; read as a band of the caps' mean width with a square
    # end through the slant's middle, it differs from the drawing by (100 + slant / 2) w - 1000 - 2.5 slant um2
    def bar(slant):
        return db.Polygon([db.Point(0, 0), db.Point(0, 10000), db.Point(100000, 10000),
                           db.Point(100000 + round(slant * 1000), 0)])

    def share(slant):
        width = (10 + math.hypot(10, slant)) / 2
        return ((100 + slant / 2) * width - 1000 - 2.5 * slant) / (1000 + 5 * slant)
    low, high = 0.0, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < partial.BAND_TOLERANCE else (low, middle)
    assert partial.band(bar(low * 0.95), 0.001) is not None
    assert partial.band(bar(low * 1.05), 0.001) is None
    centre, width = partial.band(bar(0.0), 0.001)
    assert width == pytest.approx(10.0, rel=1e-6, abs=0)
    assert centre == [pytest.approx((0.0, 5.0), rel=1e-6, abs=0), pytest.approx((100.0, 5.0), rel=1e-6, abs=0)]


# the command

def test_command_prints_two_coils_side_by_side(capsys):
    assert partial.main(["inductor2,10,2.1,150,2", "inductor2,10,2.1,150,2", "--distance", "260"]) == 0
    printed = capsys.readouterr().out
    assert "segment sum 1.2611 nH" in printed
    alike, mirrored = re.findall(r"M = ([-0-9.]+) pH", printed)
    assert float(alike) == pytest.approx(-float(mirrored), rel=0.02, abs=0)
    assert float(alike) < 0


@pytest.mark.parametrize("arguments", [["inductor2,10,2.1,150"], ["nokit,10,2.1,150,2"], ["inductor2,ten,2.1,150,2"],
                                       ["inductor2,10,2.1,150,2", "--distance", "300"],
                                       ["inductor2,10,2.1,150,2"] * 3])
def test_command_refuses_garbled_arguments(arguments):
    with pytest.raises(SystemExit) as stop:
        partial.main(arguments)
    assert stop.value.code == 2


def test_side_by_side_centres():
    first = partial.drawn_coil(*DRIVER)
    second = partial.side_by_side(first, partial.drawn_coil("inductor2", 10.0, 2.1, 209.48, 2), 300.0, mirrored=True)
    assert second.centre[0] - first.centre[0] == pytest.approx(300.0, rel=1e-6, abs=0)
    assert second.centre[1] == pytest.approx(first.centre[1], rel=1e-6, abs=0)
    # mirrored about its own upright axis, LA now lies right of LB
    assert second.terminals["LA"][0] > second.terminals["LB"][0]
