import math
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from rfprimitives.cells import kinds, spiral
from rfprimitives.models import inductor_model, oxide_field
from rfprimitives.models.inductor_model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
OMEGA = 2 * math.pi * 5.25e9

# the geometry of the hand calculations: a two-turn inductor2 of 10 um width, 2.1 um spacing and 209.5 um inner
# diameter, a load coil of 1.98 nH inside the 1.6 to 3.0 nH drain budget of design review R8
W, S, D, NR = 10.0, 2.1, 209.5, 2

# current sheet, Mohan et al., octagon (c1 1.07, c2 2.29, c3 0, c4 0.19)
# the PCell draws the turn pitch 10 nm wider than w + s: d_out = 209.5 + 2 * 12.11 + 2 * 10 = 253.72 um
# d_avg = 231.61 um, fill = 44.22 / 463.22 = 0.0954622
# L = 4e-7 pi * 2^2 * 231.61e-6 * 1.07 / 2 * (ln(2.29 / 0.0954622) + 0.19 * 0.0954622^2)
#   = 6.228464e-10 * (3.177577 + 0.001731) = 1.98022 nH
HAND_INDUCTANCE_H = 1.98022e-9

# resistance from the drawn PCell: TopMetal2 1520.32 um and TopMetal1 149.21 um of drawn length (area over
# width, measured on the kit's PCell), four TopVia2 arrays of 5 by 5
# squares on the width less the line width delta: 1520.32 / 9.86 = 154.191, 149.21 / 9.90 = 15.072
# vias: 4 * 1.1 / 25 = 0.176 ohm, held at its 27 C value
# sheet at T: 11 mOhm (1 + 3800e-6 (T - 27)) and 18 mOhm (1 + 3700e-6 (T - 27))
# skin depth delta = sqrt(rho / (pi f mu0)), rho = sheet * thickness (3 um and 2 um), f = 5.25 GHz
# lower Q bound: t / (delta (1 - exp(-t / delta))); upper Q bound: t / (2 delta (1 - exp(-t / (2 delta))))
# 27 C: TopMetal2 delta 1.26182 um, lower factor 3 / (1.26182 * 0.907219) = 2.62066,
#       upper 3 / (2.52364 * 0.695401) = 1.70946
#       TopMetal1 delta 1.31793 um, lower 2 / (1.31793 * 0.780748) = 1.94369,
#       upper 2 / (2.63586 * 0.531756) = 1.42691
#       lower: 0.011 * 154.191 * 2.62066 + 0.018 * 15.072 * 1.94369 + 0.176 = 4.44490 + 0.52731 + 0.176 = 5.14821
#       upper: 0.011 * 154.191 * 1.70946 + 0.018 * 15.072 * 1.42691 + 0.176 = 2.89941 + 0.38711 + 0.176 = 3.46251
# -40 C: sheets 8.1994 and 13.5378 mOhm; TopMetal2 delta 1.08941 um, lower 3 / (1.08941 * 0.936313) = 2.94109,
#       upper 3 / (2.17882 * 0.747638) = 1.84165; TopMetal1 delta 1.14296 um, lower 2 / (1.14296 * 0.826200)
#       = 2.11795, upper 2 / (2.28591 * 0.583106) = 1.50045
#       lower: 0.0081994 * 154.191 * 2.94109 + 0.0135378 * 15.072 * 2.11795 + 0.176 = 4.32647
#       upper: 0.0081994 * 154.191 * 1.84165 + 0.0135378 * 15.072 * 1.50045 + 0.176 = 2.81050
# 85 C: sheets 13.4244 and 21.8628 mOhm; TopMetal2 delta 1.39395 um, lower 3 / (1.39395 * 0.883766) = 2.43520,
#       upper 3 / (2.78791 * 0.659069) = 1.63272; TopMetal1 delta 1.45247 um, lower 2 / (1.45247 * 0.747656)
#       = 1.84170, upper 2 / (2.90495 * 0.497661) = 1.38343
#       lower: 0.0134244 * 154.191 * 2.43520 + 0.0218628 * 15.072 * 1.84170 + 0.176 = 5.82353
#       upper: 0.0134244 * 154.191 * 1.63272 + 0.0218628 * 15.072 * 1.38343 + 0.176 = 4.01145
HAND_RESISTANCE_OHM = {
    (27.0, "lower"): 5.14821, (27.0, "upper"): 3.46251,
    (-40.0, "lower"): 4.32647, (-40.0, "upper"): 2.81050,
    (85.0, "lower"): 5.82353, (85.0, "upper"): 4.01145,
}

# oxide, plate: TopMetal2 over 11.23 um (10.83 um at 4.1 and the 0.4 um STI at 3.95, 2.742729 um at 1),
# the exposed TopMetal1 over 6.43 um (6.03 at 4.1 and 0.4 at 3.95, 1.571998 um at 1)
# drawn areas: TopMetal2 15203.2 um2, TopMetal1 1492.1 um2 of which 699.9 um2 lie under TopMetal2
# C = 8.8542e-12 * 1e-6 * (15203.2 / 2.742729 + 792.2 / 1.571998) = 8.8542e-18 * (5543.1 + 504.0) = 53.54 fF
HAND_PLATE_F = 53.54e-15
# oxide with the fringe, Yuan and Trick, C / eps = r + 0.77 + 1.06 r^0.25 + 1.06 (t/h)^0.5 with r = w/h, less
# the share above the metal, (1 - F) / 2 (r + 0.77 + 1.06 r^0.25) with F = (1 + 12 / r)^-0.5, taken at 1 over
# TopMetal2 and at 4.1 over TopMetal1; heights at 4.1: 4.1 * 2.742729 = 11.245190 and 4.1 * 1.571998 = 6.445190 um
# band of two turns: w = 2 * 10 + 2.11 = 22.11 um, r = 1.966174, r^0.25 = 1.184147, (3 / 11.245190)^0.5 = 0.516508
#   thin 1.966174 + 0.77 + 1.255196 = 3.991370, whole 3.991370 + 0.547498 = 4.538868
#   F = (1 + 6.103225)^-0.5 = 0.375208, above 0.312396 * 3.991370 = 1.246888
#   4.1 * (4.538868 - 1.246888) + 1.246888 = 14.744006, times 8.8542e-18 F/um: 130.546 aF/um
# TopMetal1 line: w = 10 um, r = 1.551545, r^0.25 = 1.116069, (2 / 6.445190)^0.5 = 0.557054
#   thin 3.504578, whole 4.095055, F = 0.338367, above 1.159373, all at 4.1: 16.789726, 148.659 aF/um
# drawn lengths: the band 1520.32 / 2 = 760.16 um, the exposed TopMetal1 792.2 / 10 = 79.22 um
# C = 130.546 * 760.16 + 148.659 * 79.22 aF = 99.236 + 11.777 = 111.01 fF
HAND_OXIDE_F = 111.01e-15


def draw(pcell, w, s, d, nr):
    """The kit's PCell as drawn."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, spiral.coil(layout, pcell, w, s, d, nr)


def drawn(pcell, w, s, d, nr):
    """Diameters, drawn lengths (area over width) and TopVia2 count of the PCell."""
    layout, cell = draw(pcell, w, s, d, nr)

    def region(layer):
        # a one-turn inductor2 draws no TopMetal1 and no TopVia2
        index = layout.find_layer(layer, 0)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    topmetal2, topmetal1, vias = region(134), region(126), region(133)
    assert not topmetal2.is_empty(), "no TopMetal2 drawn"
    unit = layout.dbu
    box = topmetal2.bbox()
    metal = (topmetal2 + topmetal1).merged()
    # a line through the coil's centre, d_out / 2 below its top; the innermost gap around x = 0 is the inner
    # diameter
    middle = box.top - box.width() // 2
    cut = db.Region(db.Box(box.left, middle, box.right, middle + 1)) & metal
    right = min(piece.bbox().left for piece in cut.each() if piece.bbox().left > 0)
    left = max(piece.bbox().right for piece in cut.each() if piece.bbox().right < 0)
    return {"inner": (right - left) * unit, "outer": box.width() * unit,
            "TopMetal2": topmetal2.area() * unit * unit / w, "TopMetal1": topmetal1.area() * unit * unit / w,
            "TopMetal1_exposed": (topmetal1 - topmetal2).area() * unit * unit / w, "vias": vias.count()}


@pytest.mark.parametrize("pcell, w, s, d, nr", [
    ("inductor2", 10, 2.1, 209.5, 2),
    ("inductor2", 5, 3, 100, 4),
    ("inductor2", 8, 2.5, 140, 3),
    ("inductor2", 10, 2.1, 150, 1),
    ("inductor3", 8, 3, 140, 4),
    ("inductor3", 6, 2.1, 120.005, 2),
])
def test_geometry_follows_the_drawn_pcell(pcell, w, s, d, nr):
    shape = inductor_model.geometry(pcell, w, s, d, nr)
    seen = drawn(pcell, w, s, d, nr)
    assert inductor_model.diameters(pcell, w, s, d, nr) == (pytest.approx(seen["inner"], abs=0.006),
                                                            pytest.approx(seen["outer"], abs=0.006))
    # the closed form takes each turn as a regular octagon; the drawn corners differ by under 0.2 percent
    assert shape["TopMetal2"] + shape["tap"] == pytest.approx(seen["TopMetal2"], rel=2e-3, abs=0)
    assert shape["TopMetal1"] == pytest.approx(seen["TopMetal1"], rel=2e-3, abs=1e-9)
    assert shape["via_arrays"] * shape["vias_per_array"] == seen["vias"]


@pytest.mark.parametrize("w, s, nr", [(10, 2.1, 1), (10, 2.1, 2), (10, 2.1, 3), (2, 2.1, 2), (7.3, 4.4, 4)])
def test_minimum_diameter_is_the_kits(w, s, nr):
    # the PCell raises a small d to its minimum, so a coil drawn at d = 1 um shows the minimum
    pcell = "inductor3" if nr == 4 else "inductor2"
    assert inductor_model.minimum_diameter(w, s, nr) == pytest.approx(drawn(pcell, w, s, 1, nr)["inner"], abs=0.006)


def test_inductance_by_hand():
    assert inductor_model.inductance_h("inductor2", W, S, D, NR) == pytest.approx(HAND_INDUCTANCE_H, rel=1e-4, abs=0)
    assert inductor_model.inductance_h("inductor3", W, S, D, NR) == pytest.approx(HAND_INDUCTANCE_H, rel=1e-4, abs=0)


def test_width_and_spacing_not_swapped():
    # with w and s swapped the coil is 2.1 um wide at 10 um spacing: more inductance and far more resistance
    assert inductor_model.inductance_h("inductor2", S, W, D, NR) > 1.05 * HAND_INDUCTANCE_H
    assert inductor_model.resistance_ohm("inductor2", S, W, D, NR) > 2 * HAND_RESISTANCE_OHM[(27.0, "lower")]


@pytest.mark.parametrize("temperature, bound", sorted(HAND_RESISTANCE_OHM))
def test_resistance_by_hand(temperature, bound):
    # the hand figure uses the drawn lengths, the model its closed form, which differ by 0.03 percent
    assert inductor_model.resistance_ohm("inductor2", W, S, D, NR, 5.25e9, temperature, bound) == \
        pytest.approx(HAND_RESISTANCE_OHM[(temperature, bound)], rel=2e-3, abs=0)


def test_resistance_follows_temperature_in_both_bounds():
    for bound in inductor_model.Q_BOUNDS:
        cold, room, hot = (inductor_model.resistance_ohm("inductor2", W, S, D, NR, 5.25e9, t, bound)
                           for t in (-40.0, 27.0, 85.0))
        assert cold < room < hot


def test_cold_upper_bound_against_the_scored_value():
    # design review N5: the cold coil at the upper Q bound has 0.50 to 0.57 of the resistance scored at 27 C
    # and the lower bound
    cold = inductor_model.resistance_ohm("inductor2", W, S, D, NR, 5.25e9, -40.0, "upper")
    scored = inductor_model.resistance_ohm("inductor2", W, S, D, NR, 5.25e9, 27.0, "lower")
    assert 0.50 <= cold / scored <= 0.57
    assert cold / scored == pytest.approx(HAND_RESISTANCE_OHM[(-40.0, "upper")] / HAND_RESISTANCE_OHM[(27.0, "lower")],
                                          rel=2e-3, abs=0)


def test_bounds_order_q():
    lower = inductor_model.q_factor("inductor2", W, S, D, NR, q_bound="lower")
    upper = inductor_model.q_factor("inductor2", W, S, D, NR, q_bound="upper")
    assert lower < upper
    assert lower == pytest.approx(OMEGA * HAND_INDUCTANCE_H / HAND_RESISTANCE_OHM[(27.0, "lower")], rel=3e-3, abs=0)


def test_skin_factor_falls_to_one_at_low_frequency():
    for metal in ("TopMetal1", "TopMetal2"):
        for bound in inductor_model.Q_BOUNDS:
            assert inductor_model.skin_factor(metal, 1.0, 27.0, bound) == pytest.approx(1.0, abs=1e-4)


def test_oxide_by_hand():
    assert inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR) == pytest.approx(HAND_OXIDE_F, rel=2e-3, abs=0)
    assert inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR, fringe=False) == \
        pytest.approx(HAND_PLATE_F, rel=2e-3, abs=0)


def test_oxide_uses_the_whole_height():
    # design review N4: the isolator rows alone give 6.45 um instead of 11.23 um, 1.74 times the plate and,
    # with the fringe, which grows less as the height falls, 1.45 times the whole
    rows = inductor_model.STACK_UNDER_TOPMETAL2
    isolators = tuple(row for row in rows if row[2] == "isolator")
    assert inductor_model.stack_height_um() == pytest.approx(11.23, abs=1e-9)
    assert inductor_model.stack_height_um(isolators) == pytest.approx(6.45, abs=1e-9)
    assert inductor_model.stack_height_um(below="TopMetal1") == pytest.approx(6.43, abs=1e-9)
    whole = inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR, fringe=False)
    short = inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR, rows=isolators, fringe=False)
    assert short / whole == pytest.approx(1.74, abs=0.01)
    whole = inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR)
    short = inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR, rows=isolators)
    assert short / whole == pytest.approx(1.45, abs=0.01)


def test_fringe_grows_with_the_cover_and_the_thickness():
    # the share above the metal at the oxide's permittivity gives Yuan and Trick's expression unchanged, and
    # a thicker line more capacitance; the band at 4.1 all round is 18.624 eps0 per um of length
    height = 4.1 * 2.742729
    air = inductor_model.line_capacitance_f_per_um(22.11, 3.0, height, 1.0)
    oxide = inductor_model.line_capacitance_f_per_um(22.11, 3.0, height, 4.1)
    assert oxide / inductor_model.VACUUM_PERMITTIVITY / 1e-6 == pytest.approx(4.1 * 4.538868, rel=1e-6, abs=0)
    assert air < oxide
    assert inductor_model.line_capacitance_f_per_um(22.11, 2.0, height, 1.0) < air
    # a narrow line, w < h, takes Hammerstad's 0.04 (1 - w/h)^2 into F
    narrow = inductor_model.line_capacitance_f_per_um(2.0, 3.0, height, 1.0)
    ratio = 2.0 / height
    thin = ratio + 0.77 + 1.06 * ratio ** 0.25
    fill = (1 + 12 / ratio) ** -0.5 + 0.04 * (1 - ratio) ** 2
    expected = 4.1 * (thin + 1.06 * math.sqrt(3.0 / height)) - 3.1 * (1 - fill) / 2 * thin
    assert narrow / inductor_model.VACUUM_PERMITTIVITY / 1e-6 == pytest.approx(expected, rel=1e-9, abs=0)


def test_shunt_network_shares():
    two = inductor_model.shunt_network("inductor2", W, S, D, NR)
    three = inductor_model.shunt_network("inductor3", W, S, D, NR)
    assert sorted(two) == ["LA", "LB"] and sorted(three) == ["LA", "LB", "LC"]
    oxide = inductor_model.oxide_capacitance_f("inductor2", W, S, D, NR)
    assert sum(branch[0] for branch in two.values()) == pytest.approx(oxide, rel=1e-6, abs=0)
    assert three["LC"][0] == pytest.approx(2 * three["LA"][0], rel=1e-6, abs=0)
    # the branches in parallel give the whole substrate resistance
    whole = inductor_model.substrate_resistance_ohm("inductor2", W, S, D, NR)
    assert 1 / sum(1 / branch[1] for branch in two.values()) == pytest.approx(whole, rel=1e-6, abs=0)


def test_substrate_by_hand():
    # disc of the outer octagon's area: 2 (sqrt 2 - 1) 253.72^2 = 53329.0 um2, radius 130.289 um
    # R = 0.5 ohm m / (4 * 130.289e-6 m) = 959.41 ohm; C = 11.9 * 8.8542e-12 * 0.5 / 959.41 = 54.91 fF
    assert inductor_model.substrate_resistance_ohm("inductor2", W, S, D, NR) == pytest.approx(959.41, rel=1e-4, abs=0)
    assert inductor_model.substrate_capacitance_f("inductor2", W, S, D, NR) == pytest.approx(54.91e-15, rel=1e-3, abs=0)


def test_halves_of_inductor3():
    half, mutual, coupling = inductor_model.halves("inductor3", W, S, D, NR)
    assert 2 * half + 2 * mutual == pytest.approx(inductor_model.inductance_h("inductor3", W, S, D, NR), rel=1e-6, abs=0)
    assert 0 < coupling < 1
    with pytest.raises(ModelError, match="no centre tap"):
        inductor_model.halves("inductor2", W, S, D, NR)


def test_diameter_limit():
    least = inductor_model.minimum_diameter(W, S, NR)
    inside = math.ceil(least * 100 - 1e-6) / 100
    assert inductor_model.diameters("inductor2", W, S, inside, NR)[0] == pytest.approx(inside, rel=1e-6, abs=0)
    with pytest.raises(ModelError, match="below the PCell's minimum"):
        inductor_model.diameters("inductor2", W, S, inside - 0.01, NR)


@pytest.mark.parametrize("pcell, w, s, d, nr", [
    ("inductor2", 2.0, 2.1, 150, 2),
    ("inductor2", 10, 2.1, 150, 1),
    ("inductor3", 10, 2.1, 150, 2),
    ("inductor3", 10, 2.1, 160, 4),
])
def test_inside_the_limits(pcell, w, s, d, nr):
    assert inductor_model.inductance_h(pcell, w, s, d, nr) > 0


@pytest.mark.parametrize("pcell, w, s, d, nr, reason", [
    ("inductor2", 1.99, 2.1, 150, 2, "w: 1.99 um is below"),
    ("inductor2", 10, 2.095, 150, 2, "s: 2.095 um is below"),
    ("inductor2", 10, 2.1, 150, 0, "below 1"),
    ("inductor3", 10, 2.1, 150, 3, "even number"),
    ("inductor3", 10, 2.1, 150, 1, "even number"),
    ("nocell", 10, 2.1, 150, 2, "not one of"),
    ("inductor2", "10", 2.1, 150, 2, "not a number"),
    ("inductor2", 10, None, 150, 2, "not a number"),
    ("inductor2", 10, 2.1, float("nan"), 2, "not finite"),
    ("inductor2", float("inf"), 2.1, 150, 2, "not finite"),
    ("inductor2", True, 2.1, 150, 2, "not a number"),
    ("inductor2", 10, 2.1, 150, 2.0, "not a whole number"),
    ("inductor2", 10, 2.1, 150, "2", "not a whole number"),
    ("inductor2", 10, 2.1, -150, 2, "below"),
])
def test_past_the_limits_or_garbled(pcell, w, s, d, nr, reason):
    with pytest.raises(ModelError, match=reason):
        inductor_model.inductance_h(pcell, w, s, d, nr)


@pytest.mark.parametrize("frequency, temperature, bound, reason", [
    (0, 27.0, "lower", "frequency"),
    (float("nan"), 27.0, "lower", "frequency"),
    (5.25e9, -40.01, "lower", "outside"),
    (5.25e9, 125.01, "lower", "outside"),
    (5.25e9, "27", "lower", "temperature"),
    (5.25e9, 27.0, "middle", "q_bound"),
])
def test_operating_point_garbled(frequency, temperature, bound, reason):
    with pytest.raises(ModelError, match=reason):
        inductor_model.resistance_ohm("inductor2", W, S, D, NR, frequency, temperature, bound)


def test_operating_point_limits_inside():
    for temperature in (-40.0, 125.0):
        assert inductor_model.resistance_ohm("inductor2", W, S, D, NR, 5.25e9, temperature) > 0


def test_library_text():
    text = inductor_model.spice_library()
    assert "generated by python -m rfprimitives.models.inductor_model" in text
    assert ".subckt inductor2 LA LB SUB w=" in text and ".subckt inductor3 LA LC LB SUB w=" in text
    for name in ("shunt=1", "frequency=5.25e+09", "nr_r=", "d=", "s="):
        assert name in text
    assert re.search(r"^LS LA ", text, re.M) and re.search(r"^LSA LA ", text, re.M) and re.search(r"^LSB ", text, re.M)
    assert not [line for line in text.split("\n") if "hertz" in line and not line.startswith("*")]
    assert "11.23 in all" in text


def test_command_writes_the_library(tmp_path):
    path = tmp_path / "models" / "inductors.lib"
    assert inductor_model.main(["--lib", str(path)]) == 0
    assert path.read_text(encoding="utf-8") == inductor_model.spice_library()
    assert not (tmp_path / "models" / "inductors.lib.partial").exists()


def test_command_refuses_a_bad_coil(capsys):
    assert inductor_model.main(["--coil", "inductor2,1.5,2.1,150,2"]) == 1
    assert "below the PCell's minimum" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        inductor_model.main(["--coil", "inductor2,10,2.1,150"])
    with pytest.raises(SystemExit):
        inductor_model.main(["--coil", "inductor2,ten,2.1,150,2"])
    with pytest.raises(SystemExit):
        inductor_model.main([])


def ngspice(folder, body, library=None):
    """Run a deck with the kit's .spiceinit; return the printed scalars, each printed once."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    if not os.path.isfile(SPICEINIT):
        raise AssertionError(f"{SPICEINIT} is missing")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "inductors.lib").write_text(library or inductor_model.spice_library(), encoding="utf-8")
    (folder / "deck.sp").write_text("* inductor model test\n.include inductors.lib\n" + body + "\n.end\n",
                                    encoding="utf-8")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


def admittance_deck(instance, frequency, temperature):
    # the shunt branch at 10 MHz is a difference of two large admittances, so the print keeps 12 digits
    return (f"VA a 0 dc 0 ac 1\nVB b 0 dc 0\n{instance}\n.temp {temperature}\n.control\nset num_threads=1\nset numdgt=12\n"
            f"ac lin 1 {frequency} {frequency}\nlet y11 = -i(va)\nlet y21 = -i(vb)\nlet z = -1/y21\n"
            "let y11_re = real(y11)\nlet y11_im = imag(y11)\nlet z_re = real(z)\nlet z_im = imag(z)\n"
            "print y11_re y11_im z_re z_im\n.endc")


@pytest.mark.parametrize("pcell, w, s, d, nr, temperature", [
    ("inductor2", 10, 2.1, 150, 2, 27.0),
    ("inductor2", 5, 3, 100, 4, -40.0),
    ("inductor2", 10, 2.1, 160, 1, 85.0),
    ("inductor3", 8, 3, 140, 4, 27.0),
])
def test_library_agrees_with_python(tmp_path, pcell, w, s, d, nr, temperature):
    # the kit orders inductor3 as LA, LC, LB and the substrate
    ports = "a b 0" if pcell == "inductor2" else "a c b 0"
    sizes = f"w={w}u s={s}u d={d}u nr_r={nr}"
    series = ngspice(tmp_path, admittance_deck(f"X1 {ports} {pcell} {sizes} shunt=0", 5.25e9, temperature))
    resistance = inductor_model.resistance_ohm(pcell, w, s, d, nr, 5.25e9, temperature)
    inductance = inductor_model.inductance_h(pcell, w, s, d, nr)
    assert series["z_re"] == pytest.approx(resistance, rel=1e-4, abs=0)
    assert series["z_im"] / OMEGA == pytest.approx(inductance, rel=1e-4, abs=0)
    whole = ngspice(tmp_path, admittance_deck(f"X1 {ports} {pcell} {sizes}", 5.25e9, temperature))
    expected = inductor_model.input_admittance(pcell, w, s, d, nr, 5.25e9, 5.25e9, temperature)
    assert complex(whole["y11_re"], whole["y11_im"]) == pytest.approx(expected, rel=1e-4, abs=0)


@pytest.mark.parametrize("d, nr", [(150, 2), (160, 1)])
def test_library_shunt_agrees_with_python(tmp_path, d, nr):
    # y11 + y21 is the shunt branch at LA of inductor2's pi section; at 10 MHz its admittance is mostly
    # the oxide's, which the whole Y11 at 5.25 GHz hides under the series branch. Printed with ngspice's
    # default digits the difference read 0.21 and 0.35 percent high; with 12 digits the two agree
    low = ngspice(tmp_path, admittance_deck(f"X1 a b 0 inductor2 w=10u s=2.1u d={d}u nr_r={nr}", 1e7, 27.0))
    branch = low["y11_im"] - (1 / complex(low["z_re"], low["z_im"])).imag
    omega = 2 * math.pi * 1e7
    expected = inductor_model._shunt_admittance(inductor_model.shunt_network("inductor2", 10, 2.1, d, nr)["LA"], omega)
    assert branch / omega == pytest.approx(expected.imag / omega, rel=1e-4, abs=0)


@pytest.mark.parametrize("pcell, w, s, nr", [("inductor2", 10, 2.1, 1), ("inductor2", 10, 2.1, 2),
                                             ("inductor2", 5, 3, 3), ("inductor3", 8, 3, 4)])
def test_library_raises_a_small_diameter_as_the_pcell(tmp_path, pcell, w, s, nr):
    # the library cannot refuse, so it draws what the PCell draws: d = 1 um becomes the minimum; the Python
    # model takes d on the 10 nm grid and the minimum may lie 5 nm off it, 3e-5 of L here
    # the kit orders inductor3 as LA, LC, LB and the substrate
    ports = "a b 0" if pcell == "inductor2" else "a c b 0"
    values = ngspice(tmp_path, admittance_deck(f"X1 {ports} {pcell} w={w}u s={s}u d=1u nr_r={nr} shunt=0", 5.25e9, 27))
    least = math.ceil(inductor_model.minimum_diameter(w, s, nr) * 100 - 1e-6) / 100
    assert values["z_im"] / OMEGA == pytest.approx(inductor_model.inductance_h(pcell, w, s, least, nr), rel=1e-4, abs=0)


def test_library_self_resonance(tmp_path):
    body = ("VA a 0 dc 0 ac 1\nX1 a 0 0 inductor2 w=10u s=2.1u d=209.5u nr_r=2\n.control\nset num_threads=1\n"
            "ac lin 2001 10e9 80e9\nlet yim = imag(-i(va))\nmeas ac srf when yim=0 cross=1\nprint srf\n.endc")
    values = ngspice(tmp_path, body)
    assert values["srf"] == pytest.approx(inductor_model.self_resonance_hz("inductor2", W, S, D, NR), rel=1e-3, abs=0)


def test_library_upper_bound(tmp_path):
    values = ngspice(tmp_path, admittance_deck("X1 a b 0 inductor2 w=10u s=2.1u d=209.5u nr_r=2 shunt=0 upper_q=1",
                                               5.25e9, -40))
    assert values["z_re"] == pytest.approx(HAND_RESISTANCE_OHM[(-40.0, "upper")], rel=2e-3, abs=0)


def test_library_halves_and_their_sign(tmp_path):
    # LA driven, LC grounded, LB open: V(LB) = I (R_tap - j w M), so the open half shows +M in the series sense
    body = ("VA a 0 dc 0 ac 1\nVC c 0 dc 0\nX1 a c b 0 inductor3 w=8u s=3u d=140u nr_r=4 shunt=0\n.control\n"
            "set num_threads=1\nac lin 1 5.25e9 5.25e9\nlet current = -i(va)\nlet zac = 1/current\n"
            "let zab = v(b)/current\nlet half_h = imag(zac)/(2*pi*5.25e9)\nlet mutual_h = -imag(zab)/(2*pi*5.25e9)\n"
            "let tap_ohm = real(zab)\nprint half_h mutual_h tap_ohm\n.endc")
    values = ngspice(tmp_path, body)
    half, mutual, _ = inductor_model.halves("inductor3", 8, 3, 140, 4)
    assert values["half_h"] == pytest.approx(half, rel=1e-4, abs=0)
    assert values["mutual_h"] == pytest.approx(mutual, rel=1e-4, abs=0)
    assert values["tap_ohm"] == pytest.approx(inductor_model.tap_resistance_ohm("inductor3", 8, 3, 140, 4), rel=1e-4, abs=0)


def resonant_deck(analysis, temperature):
    # 10 ohm source, a 1.33 nH coil and 0.688 pF to ground: series resonance near 5.25 GHz, output across the
    # capacitor
    circuit = ("VS source 0 dc 0 ac 1 sin(0 1 5.25e9)\nRS source a 10\nX1 a b 0 inductor2 w=10u s=2.1u d=150u nr_r=2\n"
               f"CT b 0 0.688p\n.temp {temperature}\n")
    if analysis == "ac":
        return circuit + (".control\nset num_threads=1\nac lin 1 5.25e9 5.25e9\nlet gain = abs(v(b))\n"
                          "print gain\n.endc")
    # 60 periods, the last 20 written out for a discrete Fourier sum at the drive frequency
    return circuit + (".control\nset num_threads=1\ntran 0.5p 11.428571n 0 0.5p\nlinearize v(b)\n"
                      "wrdata wave.txt v(b)\n.endc")


def tone_amplitude(path, frequency):
    times, values = [], []
    for line in path.read_text(encoding="utf-8").split("\n"):
        if line.strip():
            time, value = line.split()[:2]
            times.append(float(time))
            values.append(float(value))
    period = 1 / frequency
    start = times[-1] - 20 * period
    kept = [(t, v) for t, v in zip(times, values) if t >= start - 1e-18]
    assert len(kept) > 20 * 100, "too few samples in the last 20 periods"
    step = kept[1][0] - kept[0][0]
    real = sum(v * math.cos(2 * math.pi * frequency * t) for t, v in kept[:-1]) * step
    imag = sum(v * math.sin(2 * math.pi * frequency * t) for t, v in kept[:-1]) * step
    return 2 * math.hypot(real, imag) / (kept[-1][0] - kept[0][0])


def transient_and_ac_db(tmp_path, temperature, library=None):
    ac = ngspice(tmp_path, resonant_deck("ac", temperature), library)["gain"]
    ngspice(tmp_path, resonant_deck("tran", temperature), library)
    transient = tone_amplitude(tmp_path / "wave.txt", 5.25e9)
    return 20 * math.log10(transient), 20 * math.log10(ac)


@pytest.mark.parametrize("temperature", [27.0, -40.0])
def test_transient_sees_the_operating_resistance(tmp_path, temperature):
    transient, ac = transient_and_ac_db(tmp_path, temperature)
    # the circuit is sensitive: the gain is about X / (10 + R) at resonance
    assert ac > 8
    assert transient == pytest.approx(ac, abs=0.1)


def test_hertz_resistance_is_caught(tmp_path):
    # the fault of the trial run: a resistance through hertz takes its DC value in transient
    library = inductor_model.spice_library().replace("frequency*mu0", "max(hertz,1)*mu0")
    assert library != inductor_model.spice_library()
    transient, ac = transient_and_ac_db(tmp_path, 27.0, library)
    assert transient - ac > 0.5


# the kit's Magic technology, extract section, typical values of topmetal2 and topmetal1 over the substrate
MAGIC_TOPMETAL2_AREA_F_PER_UM2 = 3.233e-18
MAGIC_TOPMETAL2_PERIMETER_F_PER_UM = 31.175e-18
MAGIC_TOPMETAL1_AREA_F_PER_UM2 = 5.649e-18
# the PCell draws each metal's fill block (datatype 23) over the whole coil, which Magic reads as an
# obstruction type on that metal's plane
FILL_BLOCKS = ((126, 23), (134, 23))


def magic_capacitance_f(folder, gds, cell):
    """Total capacitance that Magic extracts from a GDS, every capacitor of its netlist."""
    from rfprimitives.extraction import coil_extraction, net_capacitance
    os.makedirs(folder, exist_ok=True)
    copy = os.path.join(folder, "cell.gds")
    shutil.copy(gds, copy)
    text, _ = coil_extraction.run_magic(copy, cell, folder)
    total = 0.0
    for element in coil_extraction.parse_magic(text, cell):
        if element.name[0] in "Cc":
            total += net_capacitance.value(element.rest[0])
    return total


def without_fill_blocks(source, target):
    """A copy of a GDS without the TopMetal1 and TopMetal2 fill blocks; return the number of shapes removed."""
    layout = db.Layout()
    layout.read(source)
    removed = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in FILL_BLOCKS:
            for cell in layout.each_cell():
                removed += cell.shapes(index).size()
            layout.clear_layer(index)
    layout.write(target)
    return removed


def field_solution_f(pcell, w, s, d, nr):
    """The two-dimensional field solution of the coil's oxide times the lengths of the PCell as drawn."""
    seen = drawn(pcell, w, s, d, nr)
    gap = ((seen["outer"] - seen["inner"]) / 2 - nr * w) / (nr - 1)
    tap = inductor_model.TAP_LENGTH if pcell == "inductor3" else 0.0
    # the PCell's TopMetal2 holds the tap stub, a single line of the given length
    return oxide_field.coil_capacitance_f(nr, w, gap, (seen["TopMetal2"] - tap) / nr, tap,
                                          seen["TopMetal1_exposed"])


def resonance_with(monkeypatch, sizes, capacitance):
    """The model's self-resonance with capacitance in place of its oxide capacitance."""
    with monkeypatch.context() as patch:
        patch.setattr(inductor_model, "oxide_capacitance_f", lambda *arguments, **keywords: capacitance)
        return inductor_model.self_resonance_hz(*sizes)


def record_sizes(cell):
    record = kinds.read(os.path.join(ROOT, "records", cell + ".yaml"))
    return record, (record["pcell"], record["width"], record["spacing"], record["inner_diameter"], record["turns"])


def test_oxide_capacitance_and_resonance_against_field_solution(monkeypatch):
    # review cases N4 and V3: the model's oxide of coil_load, plate and fringe, against the two-dimensional field
    # solution of its band of turns times the drawn lengths, within 10 percent; the model on the isolator rows
    # alone and the model without the fringe lie outside, as do their self-resonances outside 5 percent
    _, sizes = record_sizes("coil_load")
    field = field_solution_f(*sizes)
    oxide = inductor_model.oxide_capacitance_f(*sizes)
    assert oxide == pytest.approx(field, rel=0.10, abs=0)
    isolators = tuple(row for row in inductor_model.STACK_UNDER_TOPMETAL2 if row[2] == "isolator")
    assert not inductor_model.oxide_capacitance_f(*sizes, rows=isolators) == pytest.approx(field, rel=0.10, abs=0)
    plate = inductor_model.oxide_capacitance_f(*sizes, fringe=False)
    assert not plate == pytest.approx(field, rel=0.10, abs=0)
    resonance = inductor_model.self_resonance_hz(*sizes)
    with_field = resonance_with(monkeypatch, sizes, field)
    assert resonance == pytest.approx(with_field, rel=0.05, abs=0)
    assert not resonance_with(monkeypatch, sizes, plate) == pytest.approx(with_field, rel=0.05, abs=0)


@pytest.mark.parametrize("cell", ["coil_input", "coil_load"])
def test_magic_credits_the_coil_metal_only_its_area(tmp_path, cell):
    # Magic counts a metal's perimeter term only on an edge to space; the PCell's fill blocks fill every
    # space round the turns with an obstruction type on the metal's plane, so the coil as drawn gets its
    # area term alone, the cell less the copy without the coil. Without the fill blocks Magic adds its
    # perimeter term, and comes out above the field solution, since on the 45-degree sides it finds no
    # neighbouring turn to shield a facing edge
    from rfprimitives import build
    from rfprimitives.extraction import coil_extraction
    record, sizes = record_sizes(cell)
    gds = build.build(os.path.join(ROOT, "records", cell + ".yaml"), str(tmp_path / "build"), ["gds"])[0]
    stripped = str(tmp_path / "stripped.gds")
    coil_extraction.copy_without_coils(gds, cell, coil_extraction.coils(record), stripped)
    bare = str(tmp_path / "bare.gds")
    assert without_fill_blocks(gds, bare) == 2
    copy = magic_capacitance_f(str(tmp_path / "copy"), stripped, cell)
    as_drawn = magic_capacitance_f(str(tmp_path / "whole"), gds, cell) - copy
    with_perimeter = magic_capacitance_f(str(tmp_path / "bare"), bare, cell) - copy
    seen = drawn(*sizes)
    width = sizes[1]
    area = (seen["TopMetal2"] * width * MAGIC_TOPMETAL2_AREA_F_PER_UM2
            + seen["TopMetal1_exposed"] * width * MAGIC_TOPMETAL1_AREA_F_PER_UM2)
    assert as_drawn == pytest.approx(area, rel=0.03, abs=0)
    field = field_solution_f(*sizes)
    assert as_drawn < 0.6 * field
    # at least the perimeter term of the band's two outer edges
    outer_edges = 2 * seen["TopMetal2"] / sizes[4] * MAGIC_TOPMETAL2_PERIMETER_F_PER_UM
    assert with_perimeter - as_drawn > outer_edges
    assert field < with_perimeter < 1.2 * field
