import math

import pytest

from rfprimitives.models import inductor_model, oxide_field
from rfprimitives.models.oxide_field import FieldError

EPS0 = oxide_field.VACUUM_PERMITTIVITY * 1e-6
LIGHT = 299792458.0
# a band of two turns as coil_load draws it: 10 um wide, 2.11 um apart
WIDTH, GAP = 10.0, 2.11


def test_layered_plate_is_exact():
    # a plate across the whole width between open sides sees no fringe: C = eps0 w / sum(t_i / eps_i)
    # = 50 / (1 / 3.95 + 4 / 4.1 + 1 / 6.6) = 36.2243 eps0 per um
    layers = [(0.0, 1.0, 3.95), (1.0, 5.0, 4.1), (5.0, 6.0, 6.6)]
    found = oxide_field.capacitance_per_um([(0.0, 50.0, 6.0, 6.0)], layers, half_width=25.0)
    assert found / EPS0 == pytest.approx(50 / (1 / 3.95 + 4 / 4.1 + 1 / 6.6), rel=1e-9, abs=0)


def test_wide_strip_against_palmer():
    # a strip of no thickness, w = 20 h, over a ground plane in vacuum: the parallel plate and its two edges,
    # C / eps0 = w/h + (2 / pi) (1 + ln(pi w / h)) = 20 + 3.2725 (Palmer's fringing of a plate capacitor, by
    # images); the plate alone is 14 percent under it
    found = oxide_field.capacitance_per_um([(-100.0, 100.0, 10.0, 10.0)], [(0.0, 10.0, 1.0)])
    expected = 20 + 2 / math.pi * (1 + math.log(math.pi * 20))
    assert found / EPS0 == pytest.approx(expected, rel=0.01, abs=0)
    assert not found / EPS0 == pytest.approx(20.0, rel=0.05, abs=0)


def test_microstrip_in_vacuum_against_hammerstad():
    # w = h, no thickness: Z0 = 60 ln(8 h / w + w / (4 h)) = 126.60 ohm, C = 1 / (c Z0) = 2.9755 eps0 per um
    found = oxide_field.capacitance_per_um([(-5.0, 5.0, 10.0, 10.0)], [(0.0, 10.0, 1.0)])
    expected = 1 / (LIGHT * 60 * math.log(8.25)) / oxide_field.VACUUM_PERMITTIVITY
    assert found / EPS0 == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("ratio", [1.0, 2.0, 4.0])
def test_microstrip_on_oxide_against_hammerstad(ratio):
    # a strip on 10 um of oxide at 4.1 with air above, Hammerstad's expressions for w >= h:
    # C / eps0 = (w/h + 1.393 + 0.667 ln(w/h + 1.444)) eps_eff, eps_eff = 2.55 + 1.55 (1 + 12 h / w)^-0.5
    # w = 2 h: 4.2178 * 3.1358 = 13.226; in air all round, 4.2178; in oxide all round, 17.293
    width = 10.0 * ratio
    found = oxide_field.capacitance_per_um([(-width / 2, width / 2, 10.0, 10.0)], [(0.0, 10.0, 4.1)])
    in_air = ratio + 1.393 + 0.667 * math.log(ratio + 1.444)
    effective = 5.1 / 2 + 3.1 / 2 * (1 + 12 / ratio) ** -0.5
    assert found / EPS0 == pytest.approx(in_air * effective, rel=0.01, abs=0)
    assert not found / EPS0 == pytest.approx(in_air * 4.1, rel=0.05, abs=0)


def test_facing_edges_shield_each_other():
    # the model takes a band of turns as one line; two turns 2.11 um apart over 11.23 um hold 0.15 percent less
    # than a solid band of their whole width, and 1.6 times a single turn
    band = oxide_field.band_capacitance_per_um(2, WIDTH, GAP)
    solid = oxide_field.band_capacitance_per_um(1, 2 * WIDTH + GAP, 0.0)
    single = oxide_field.band_capacitance_per_um(1, WIDTH, 0.0)
    assert band == pytest.approx(solid, rel=0.005, abs=0)
    assert band / single == pytest.approx(1.42, abs=0.02)


def test_band_converges_with_the_step():
    coarse = oxide_field.band_capacitance_per_um(2, WIDTH, GAP, step=0.1)
    fine = oxide_field.band_capacitance_per_um(2, WIDTH, GAP, step=0.025)
    assert coarse == pytest.approx(fine, rel=0.001, abs=0)


def test_cover_and_height_move_the_band():
    # the passivation over TopMetal2 adds about 5 percent to the band with air above it; the isolator rows
    # alone, 6.45 um, give about 1.45 times the band
    covered = oxide_field.band_capacitance_per_um(2, WIDTH, GAP)
    bare = oxide_field.band_capacitance_per_um(2, WIDTH, GAP, cover=False)
    assert covered / bare == pytest.approx(1.047, abs=0.01)
    isolators = tuple(row for row in inductor_model.STACK_UNDER_TOPMETAL2 if row[2] == "isolator")
    low = oxide_field.band_capacitance_per_um(2, WIDTH, GAP, rows=isolators)
    assert low / covered == pytest.approx(1.45, abs=0.05)


def test_stack_layers():
    layers, height, thickness = oxide_field.stack_layers("TopMetal2")
    assert height == pytest.approx(11.23, abs=1e-9) and thickness == 3.0
    assert layers[0] == (0.0, pytest.approx(0.4), 3.95)
    # oxide to TopMetal2's top, then 1.5 um of oxide and 0.4 um of nitride
    assert [layer[2] for layer in layers[-3:]] == [4.1, 4.1, 6.6]
    assert layers[-1][1] == pytest.approx(11.23 + 3.0 + 1.9, abs=1e-9)
    under, height, thickness = oxide_field.stack_layers("TopMetal1", cover=False)
    assert height == pytest.approx(6.43, abs=1e-9) and thickness == 2.0
    assert under[-1] == (pytest.approx(6.43), pytest.approx(14.23), 4.1)


def test_coil_sums_its_parts():
    band = oxide_field.band_capacitance_per_um(2, WIDTH, GAP)
    line = oxide_field.band_capacitance_per_um(1, WIDTH, 0.0)
    lower = oxide_field.band_capacitance_per_um(1, WIDTH, 0.0, "TopMetal1")
    total = oxide_field.coil_capacitance_f(2, WIDTH, GAP, 700.0, 31.0, 80.0)
    assert total == pytest.approx(700 * band + 31 * line + 80 * lower, rel=1e-9, abs=0)


def test_node_limit_by_count():
    conductors, layers = [(-5.0, 5.0, 10.0, 13.0)], [(0.0, 13.0, 4.1)]
    x, y = oxide_field.grid(conductors, layers)
    count = len(x) * len(y)
    assert oxide_field.capacitance_per_um(conductors, layers, node_limit=count) > 0
    with pytest.raises(FieldError, match="over the limit"):
        oxide_field.capacitance_per_um(conductors, layers, node_limit=count - 1)


@pytest.mark.parametrize("conductors, layers, reason", [
    ([], [(0.0, 1.0, 4.1)], "no conductor"),
    ([(0.0, 1.0, 0.0, 1.0)], [(0.0, 1.0, 4.1)], "not above the ground plane"),
    ([(0.0, 1.0, -0.01, 1.0)], [(0.0, 1.0, 4.1)], "not above the ground plane"),
    ([(1.0, 1.0, 1.0, 2.0)], [(0.0, 1.0, 4.1)], "not right of"),
    ([(0.0, 1.0, 2.0, 1.99)], [(0.0, 1.0, 4.1)], "under its bottom"),
    ([(0.0, 1.0, 1.0, 2.0), (1.0, 2.0, 1.0, 2.0)], [(0.0, 1.0, 4.1)], "touch or overlap"),
    ([(0.0, 1.0, 1.0, 2.0), (0.5, 2.0, 1.5, 3.0)], [(0.0, 1.0, 4.1)], "touch or overlap"),
    ([(0.0, 1.0, 1.0)], [(0.0, 1.0, 4.1)], "is not"),
    ([(0.0, float("nan"), 1.0, 2.0)], [(0.0, 1.0, 4.1)], "not finite"),
    ([(0.0, "1", 1.0, 2.0)], [(0.0, 1.0, 4.1)], "not a number"),
    ([(0.0, 1.0, 1.0, 2.0)], [], "do not start"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.1, 1.0, 4.1)], "do not start"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.0, 1.0, 4.1), (1.01, 2.0, 4.1)], "gap or overlap"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.0, 1.0, 4.1), (0.99, 2.0, 4.1)], "gap or overlap"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.0, 1.0, 0.0)], "not above 0"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.0, 1.0, -4.1)], "not above 0"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.0, 0.0, 4.1)], "not above its bottom"),
    ([(0.0, 1.0, 1.0, 2.0)], [(0.0, 1.0)], "is not"),
])
def test_garbled_cross_section(conductors, layers, reason):
    with pytest.raises(FieldError, match=reason):
        oxide_field.capacitance_per_um(conductors, layers)


def test_conductor_past_the_open_sides():
    layers = [(0.0, 1.0, 4.1)]
    assert oxide_field.capacitance_per_um([(0.0, 10.0, 1.0, 1.0)], layers, half_width=5.0) > 0
    with pytest.raises(FieldError, match="past the open sides"):
        oxide_field.capacitance_per_um([(0.0, 10.0, 1.0, 1.0), (10.5, 10.6, 1.0, 1.0)], layers, half_width=5.0)


@pytest.mark.parametrize("turns, width, gap, metal, reason", [
    (0, WIDTH, GAP, "TopMetal2", "whole number of at least 1"),
    (2.0, WIDTH, GAP, "TopMetal2", "whole number"),
    (True, WIDTH, GAP, "TopMetal2", "whole number"),
    (2, 0.0, GAP, "TopMetal2", "width: 0.0 is not above 0"),
    (2, -10.0, GAP, "TopMetal2", "width"),
    (2, WIDTH, 0.0, "TopMetal2", "gap: 0.0 is not above 0"),
    (2, WIDTH, None, "TopMetal2", "gap: None is not a number"),
    (2, float("inf"), GAP, "TopMetal2", "not finite"),
    (2, WIDTH, GAP, "Metal9", "not one of"),
])
def test_garbled_band(turns, width, gap, metal, reason):
    with pytest.raises(FieldError, match=reason):
        oxide_field.band_capacitance_per_um(turns, width, gap, metal, step=0.2)


def test_band_just_inside_the_limits():
    # one turn needs no gap, and a gap of 10 nm is drawn
    assert oxide_field.band_capacitance_per_um(1, WIDTH, None, step=0.2) > 0
    assert oxide_field.band_capacitance_per_um(2, WIDTH, 0.01, step=0.2) > 0


@pytest.mark.parametrize("band, tap, lower, reason", [
    (0.0, 0.0, 0.0, "band_length: 0.0 is not above 0"),
    (700.0, -1.0, 0.0, "tap_length: -1.0 is not at least 0"),
    (700.0, 0.0, -0.01, "topmetal1_length"),
    (700.0, "31", 0.0, "tap_length: '31' is not a number"),
])
def test_garbled_lengths(band, tap, lower, reason):
    with pytest.raises(FieldError, match=reason):
        oxide_field.coil_capacitance_f(2, WIDTH, GAP, band, tap, lower, step=0.2)


def test_command(capsys):
    assert oxide_field.main(["--coil", "inductor2,10,2.1,209.48,2"]) == 0
    out = capsys.readouterr().out
    assert "C_ox" in out and "model" in out
    assert oxide_field.main(["--coil", "inductor2,1.5,2.1,150,2"]) == 1
    assert "below the PCell's minimum" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        oxide_field.main(["--coil", "inductor2,10,2.1,150"])
    with pytest.raises(SystemExit):
        oxide_field.main([])


def test_order_of_layers_and_conductors():
    layers = [(0.0, 1.0, 3.95), (1.0, 11.0, 4.1), (11.0, 12.0, 6.6)]
    conductors = [(0.0, 10.0, 8.0, 11.0), (12.0, 22.0, 8.0, 11.0)]
    forward = oxide_field.capacitance_per_um(conductors, layers, step=0.1)
    backward = oxide_field.capacitance_per_um(conductors[::-1], layers[::-1], step=0.1)
    assert backward == pytest.approx(forward, rel=1e-12, abs=0)
