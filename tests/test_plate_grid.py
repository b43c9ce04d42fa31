import cmath
import copy
import math
import os

import klayout.db as db
import pytest

from rfprimitives import build
from rfprimitives.cells import kinds
from rfprimitives.extraction import plate_grid
from rfprimitives.extraction.plate_grid import GridError, Network, solve
from rfprimitives.layout import passives
from rfprimitives.layout.technology import CMIM_AREA_F_PER_UM2, CMIM_PERIMETER_F_PER_UM, LAYERS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CAPS = ["cap_dc_in", "cap_dc_out", "cap_bypass", "cap_decap", "cap_feedback"]
DBU = 0.001


def box(x0, y0, x1, y1):
    return db.Region(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))


def strip(length, width, pin, layer="Metal5", vertical=False):
    """A strip on one net with a pin across each end."""
    def placed(x0, x1):
        return box(0, x0, width, x1) if vertical else box(x0, 0, x1, width)
    sheet = ("N", layer)
    return Network(DBU, {sheet: placed(0, length)},
                   ports={"A": (sheet, placed(0, pin)), "B": (sheet, placed(length - pin, length))}, name="strip")


def test_strip_is_sheet_times_squares():
    # Metal5, 0.088 ohm/sq: 48 um between the pins' inner edges over 2 um is 24 squares, 2.112 ohm
    for vertical in (False, True):
        for step in (0.5, 0.7, 3.0):
            result = solve(strip(50.0, 2.0, 1.0, vertical=vertical), step=step)
            assert result.resistance == pytest.approx(2.112, rel=1e-9, abs=0)
            assert result.impedance.imag == pytest.approx(0.0, abs=1e-12)
            assert result.losses == {("N", "Metal5", "sheet"): pytest.approx(2.112, rel=1e-9, abs=0)}
    # TopMetal1, 0.018 ohm/sq: 24 squares are 0.432 ohm
    assert solve(strip(50.0, 2.0, 1.0, layer="TopMetal1")).resistance == pytest.approx(0.432, rel=1e-9, abs=0)


def test_strip_twice_as_wide_is_half():
    narrow = solve(strip(20.0, 1.0, 0.5)).resistance
    wide = solve(strip(20.0, 2.0, 0.5)).resistance
    assert narrow == pytest.approx(2 * wide, rel=1e-9, abs=0)
    assert narrow == pytest.approx(0.088 * 19.0, rel=1e-9, abs=0)


def branches(wide_on_top):
    """Two pads on one net joined by a strip 1 um wide and one 3 um wide, each 30 um long."""
    widths = (3.0, 1.0) if wide_on_top else (1.0, 3.0)
    upper, lower = box(2, 14, 32, 14 + widths[0]), box(2, 2, 32, 2 + widths[1])
    sheet = ("N", "Metal5")
    left, right = box(0, 0, 2, 20), box(32, 0, 34, 20)
    return Network(DBU, {sheet: left + right + upper + lower}, ports={"A": (sheet, left), "B": (sheet, right)},
                   parts=[("upper", box(2, 10, 32, 20)), ("lower", box(2, 0, 32, 10))], name="branches")


@pytest.mark.parametrize("wide_on_top", [True, False])
def test_two_unequal_branches_in_both_orders(wide_on_top):
    # 0.088 * 30 / 1 = 2.64 ohm and 0.088 * 30 / 3 = 0.88 ohm in parallel: 0.66 ohm; with 1 A in,
    # each branch loses R^2 / R_k, 0.165 ohm in the narrow and 0.495 ohm in the wide
    result = solve(branches(wide_on_top), step=0.5)
    assert result.resistance == pytest.approx(0.66, rel=1e-9, abs=0)
    wide, narrow = ("upper", "lower") if wide_on_top else ("lower", "upper")
    assert result.losses[("N", "Metal5", wide)] == pytest.approx(0.495, rel=1e-9, abs=0)
    assert result.losses[("N", "Metal5", narrow)] == pytest.approx(0.165, rel=1e-9, abs=0)
    assert set(result.losses) == {("N", "Metal5", "upper"), ("N", "Metal5", "lower")}


def plate(side, pin):
    """A resistive Metal5 square fed along its left edge, under an ideal plate: its whole area is the other port."""
    square = box(0, 0, side, side)
    return Network(DBU, {("A", "Metal5"): square, ("B", "MIM"): square},
                   capacitors=[(("B", "MIM"), ("A", "Metal5"), square)],
                   ports={"FEED": (("A", "Metal5"), box(0, 0, pin, side)), "GROUND": (("B", "MIM"), square)},
                   name="plate")


def uniform_line(side, pin, sheet, frequency):
    """Closed form of the plate: an RC line of length side - pin, its far edge's perimeter term at its end, and the
    capacitance under the pin across the port."""
    omega = 2 * math.pi * frequency
    per_length_r = sheet / side
    per_length_c = CMIM_AREA_F_PER_UM2 * side + 2 * CMIM_PERIMETER_F_PER_UM
    gamma = cmath.sqrt(1j * omega * per_length_r * per_length_c)
    characteristic = cmath.sqrt(per_length_r / (1j * omega * per_length_c))
    load = 1 / (1j * omega * CMIM_PERIMETER_F_PER_UM * side)
    tanh = cmath.tanh(gamma * (side - pin))
    line = characteristic * (load + characteristic * tanh) / (characteristic + load * tanh)
    under_pin = CMIM_AREA_F_PER_UM2 * pin * side + CMIM_PERIMETER_F_PER_UM * (side + 2 * pin)
    return 1 / (1j * omega * under_pin + 1 / line)


@pytest.mark.parametrize("omega_rc", [0.01, 1.0, 3.0])
def test_plate_fed_along_one_edge(omega_rc):
    # 20 um square at 1 ohm/sq fed along 0.1 um of one edge: R = 0.995 ohm, C = 0.6 pF
    side, pin = 20.0, 0.1
    resistance = (side - pin) / side
    frequency = omega_rc / (resistance * CMIM_AREA_F_PER_UM2 * side * side) / (2 * math.pi)
    result = solve(plate(side, pin), frequency=frequency, step=0.5, sheets={"Metal5": 1.0})
    exact = uniform_line(side, pin, 1.0, frequency)
    assert result.resistance == pytest.approx(exact.real, rel=0.002, abs=0)
    assert result.impedance.imag == pytest.approx(exact.imag, rel=0.002, abs=0)
    if omega_rc < 0.1:
        # at low frequency the uniformly loaded line gives R / 3, neither R / 2 nor R
        assert result.resistance == pytest.approx(resistance / 3, rel=0.02, abs=0)
        assert abs(result.resistance - resistance / 2) > 0.3 * resistance / 3


def test_plate_capacitance_is_area_and_perimeter():
    result = solve(plate(20.0, 0.1), step=0.5, sheets={"Metal5": 1.0})
    # 1.5 fF/um2 over 400 um2 and 40 aF/um over 80 um: 600 + 3.2 fF
    assert result.plate_capacitance == pytest.approx(603.2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("layer, expected", [("TopMetal1", 1.393), ("Metal5", 1.0012), ("MIM", 1.0)])
def test_skin_factor_by_hand(layer, expected):
    # TopMetal1: 0.018 ohm/sq over 2 um is 3.6e-8 ohm m; the skin depth at 5.25 GHz is
    # sqrt(3.6e-8 / (pi 5.25e9 4e-7 pi)) = 1.318 um, x = 1.517, and
    # x (sinh 3.035 + sin 3.035) / (cosh 3.035 - cos 3.035) = 1.517 * 10.486 / 11.424 = 1.393
    assert plate_grid.skin_factor(layer, 5.25e9) == pytest.approx(expected, rel=1e-3, abs=0)


def test_skin_factor_limits():
    # far below the skin depth the factor is 1, far above it the thickness over the depth
    assert plate_grid.skin_factor("TopMetal1", 1e3) == pytest.approx(1.0, abs=1e-6)
    thickness = 2e-6
    depth = math.sqrt(0.018 * thickness / (math.pi * 1e13 * 4e-7 * math.pi))
    assert plate_grid.skin_factor("TopMetal1", 1e13) == pytest.approx(thickness / depth, rel=1e-3, abs=0)


def test_skin_bound_raises_each_layer_by_its_factor():
    result = plate_grid.Result(5.25e9, complex(0.3, -100.0), {("TOP", "TopMetal1", "units"): 0.1,
                                                              ("BOTTOM", "Metal5", "units"): 0.2}, 1e-12, 10)
    assert result.skin_bound({"TopMetal1": 1.5, "Metal5": 1.0}) == pytest.approx(0.35, rel=1e-12, abs=0)
    assert result.skin_bound({"TopMetal1": 1.0, "Metal5": 2.0}) == pytest.approx(0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("change, reason", [
    (dict(frequency=0.0), "must be positive"),
    (dict(step=-1.0), "must be positive"),
    (dict(sheets={"Metal5": 0.0}), "no positive sheet resistance for Metal5"),
])
def test_bad_arguments_fail(change, reason):
    with pytest.raises(GridError, match=reason):
        solve(strip(10.0, 1.0, 0.5), **change)


def test_network_faults_fail():
    network = strip(10.0, 1.0, 0.5)
    one_port = Network(DBU, network.sheets, ports={"A": network.ports["A"]})
    with pytest.raises(GridError, match="1 ports, not two"):
        solve(one_port)
    # a pin beside the sheet
    beside = Network(DBU, network.sheets, ports={"A": network.ports["A"],
                                                 "B": (("N", "Metal5"), box(20, 0, 21, 1))})
    with pytest.raises(GridError, match="a port's pin covers none"):
        solve(beside)
    # two pieces that do not touch, one under each pin
    apart = Network(DBU, {("N", "Metal5"): box(0, 0, 4, 1) + box(6, 0, 10, 1)}, ports=network.ports)
    with pytest.raises(GridError, match="the ports are not joined"):
        solve(apart)
    # a piece under neither pin
    island = Network(DBU, {("N", "Metal5"): network.sheets[("N", "Metal5")] + box(0, 3, 4, 4)}, ports=network.ports)
    with pytest.raises(GridError, match=r"Metal5 of N at \(0.000, 3.000\) reaches no port"):
        solve(island)
    slanted = db.Region(db.Polygon([db.Point(0, 0), db.Point(10000, 0), db.Point(10000, 1000), db.Point(1000, 1000)]))
    with pytest.raises(GridError, match="neither horizontal nor vertical"):
        solve(Network(DBU, {("N", "Metal5"): slanted}, ports=network.ports))


def test_loss_of_precision_fails():
    # 10 MHz: the capacitor's 0.28 Mohm swamps the plates' 0.3 ohm in the nodal solution
    network = array_network("cap_feedback")
    with pytest.raises(GridError, match="not precise enough"):
        solve(network, frequency=1e7)


def record(name):
    return kinds.read(os.path.join(ROOT, "records", name + ".yaml"))


def drawn(name, **changes):
    data = copy.deepcopy(record(name))
    data.update(changes)
    layout, top = build.layout(kinds.validate(data))
    return layout, top


def array_network(name, **changes):
    return plate_grid.array_network(*drawn(name, **changes))


@pytest.mark.parametrize("name", CAPS)
def test_grid_holds_every_unit_of_the_drawing(name):
    # the grid's capacitance is the units' as the library computes them, so it read every MIM at its size
    network = array_network(name)
    result = solve(network, step=2.0)
    assert result.plate_capacitance == pytest.approx(passives.cap_array_f(record(name)), rel=1e-9, abs=0)
    assert result.resistance > 0 and result.impedance.imag < 0


def test_ring_variant_leaves_the_dummies_out():
    plain = solve(array_network("cap_dc_in"))
    ringed = solve(array_network("cap_dc_in", dummy_ring=True))
    assert ringed.plate_capacitance == pytest.approx(plain.plate_capacitance, rel=1e-9, abs=0)
    assert {net for net, _, _ in ringed.losses} == {"TOP", "BOTTOM"}


def test_cap_dc_in_by_layer_and_step():
    network = array_network("cap_dc_in")
    result = solve(network)
    layers = result.by_layer()
    # Metal5 carries most of the loss, at 88 mOhm/sq against TopMetal1's 18
    assert layers["Metal5"] > 3 * layers["TopMetal1"]
    assert set(layers) == {"Metal5", "MIM", "TopMetal1", "Vmim"}
    assert sum(result.losses.values()) == pytest.approx(result.resistance, rel=1e-5, abs=0)
    # halving the step moves the series resistance by less than 1 percent
    finer = solve(network, step=plate_grid.STEP / 2)
    assert finer.resistance == pytest.approx(result.resistance, rel=0.01, abs=0)


def flat(name, **changes):
    layout, top = drawn(name, **changes)
    top.flatten(True)
    return layout, top


def shapes(layout, top, name):
    return top.shapes(layout.layer(*LAYERS[name]))


def erase(layout, top, name, chosen=lambda box: True):
    found = [shape for shape in shapes(layout, top, name).each() if chosen(shape.dbbox())]
    assert found
    for shape in found:
        shapes(layout, top, name).erase(shape)


def first_mim(layout, top):
    return min((shape.dbbox() for shape in shapes(layout, top, "MIM").each()), key=lambda b: (b.left, b.bottom))


def bottom_pin(layout, top):
    return next(shapes(layout, top, "Metal5.pin").each()).dbbox()


def garble(how):
    layout, top = flat("cap_dc_in")
    unit = first_mim(layout, top)
    pin = bottom_pin(layout, top)
    if how == "no Vmim":
        erase(layout, top, "Vmim")
    elif how == "no Vmim on one unit":
        erase(layout, top, "Vmim", lambda b: unit.contains(b.center()))
    elif how == "no Metal5":
        erase(layout, top, "Metal5")
    elif how == "no TopMetal1 on one row":
        erase(layout, top, "TopMetal1", lambda b: b.bottom < unit.top and b.top > unit.bottom and b.right <= pin.left)
    elif how == "shorted":
        shapes(layout, top, "TopVia1").insert(db.DBox(pin.left + 0.5, pin.top + 1, pin.left + 0.92, pin.top + 1.42))
    elif how == "Via4 off BOTTOM":
        shapes(layout, top, "Via4").insert(db.DBox(pin.left + 0.5, pin.top + 1, pin.left + 0.69, pin.top + 1.19))
    elif how == "MIM beyond Metal5":
        shapes(layout, top, "MIM").insert(db.DBox(unit.left - 3, unit.bottom + 1, unit.left + 1, unit.bottom + 3))
    elif how == "Vmim off the MIM":
        shapes(layout, top, "Vmim").insert(db.DBox(pin.left + 0.5, pin.top + 1, pin.left + 0.92, pin.top + 1.42))
    elif how == "no TOP label":
        erase(layout, top, "TopMetal1.text")
    elif how == "slanted TopMetal1":
        corners = [db.DPoint(pin.left, pin.top), db.DPoint(pin.right, pin.top), db.DPoint(pin.right + 2, pin.top + 2)]
        shapes(layout, top, "TopMetal1").insert(db.DPolygon(corners))
    return layout, top


@pytest.mark.parametrize("how, reason", [
    ("no Vmim", "TOP reaches no MIM"),
    ("no Vmim on one unit", "over BOTTOM's Metal5 is not on TOP"),
    ("no Metal5", "BOTTOM label on no Metal5"),
    ("no TopMetal1 on one row", "over BOTTOM's Metal5 is not on TOP"),
    ("shorted", "TOP and BOTTOM are one net"),
    ("Via4 off BOTTOM", "BOTTOM reaches Via4"),
    ("MIM beyond Metal5", "not over BOTTOM's Metal5"),
    ("Vmim off the MIM", "Vmim of TOP at .* not between MIM and TopMetal1"),
    ("no TOP label", "0 TOP labels on TopMetal1"),
    ("slanted TopMetal1", "neither horizontal nor vertical"),
])
def test_missing_layer_or_garbled_layout_fails(how, reason):
    layout, top = garble(how)
    with pytest.raises(GridError, match=reason):
        solve(plate_grid.array_network(layout, top))


def test_unreadable_file_and_missing_cell_fail(tmp_path):
    with pytest.raises(GridError, match="file not found"):
        plate_grid.read(str(tmp_path / "none.gds"))
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a gds")
    with pytest.raises(GridError, match="unreadable GDS"):
        plate_grid.read(str(broken))
    written = build.build(os.path.join(ROOT, "records", "cap_feedback.yaml"), str(tmp_path), ["gds"])
    with pytest.raises(GridError, match="cell nocell: not found"):
        plate_grid.read(written[0], "nocell")


def test_command_line(tmp_path, capsys):
    written = build.build(os.path.join(ROOT, "records", "cap_feedback.yaml"), str(tmp_path), ["gds"])
    assert plate_grid.main([written[0]]) == 0
    out = capsys.readouterr().out
    figures = dict(line.rsplit(" = ", 1) for line in out.splitlines())
    assert float(figures["capacitance_pf"]) == pytest.approx(passives.cap_array_f(record("cap_feedback")) * 1e12,
                                                             rel=0.001, abs=0)
    resistance = float(figures["resistance_ohm"])
    assert float(figures["resistance_skin_bound_ohm"]) > resistance
    losses = sum(float(value) for name, value in figures.items() if name.startswith("loss_ohm"))
    assert losses == pytest.approx(resistance, rel=1e-4, abs=0)
    assert plate_grid.main([str(tmp_path / "none.gds")]) == 1
    assert "plate grid: " in capsys.readouterr().err
