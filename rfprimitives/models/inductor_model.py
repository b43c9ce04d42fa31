"""Pi model of the kit's inductor2 and inductor3 spirals.

The geometry follows the SG13_dev PCell: the same grid snapping, the same
raised minimum diameter and the same turn pitch, so that the inner and outer
diameters are the ones drawn. The series inductance is the current-sheet
expression of Mohan et al. (Simple Accurate Expressions for Planar Spiral
Inductances, octagonal coefficients). The series resistance comes from the
TopMetal2 and TopMetal1 sheet resistances and the TopVia2 arrays, with the
metals' temperature coefficients and one of two skin-effect expressions, which
give the lower and the upper bound of Q. The oxide capacitance is that of a
line over a ground plane at the whole height from the metal down to the
silicon, plate and fringe, by the expression of Yuan and Trick with the share
above the metal from Hammerstad's microstrip expression, applied to the band
of turns as one line. The substrate is the spreading resistance of a disc on a
half-space with its capacitance from the same geometry.

Python lengths are in um. The SPICE library takes the netlist's metres and
repeats every expression, so that a bench sees what this module computes.
"""
import argparse
import math
import os
import sys

from rfprimitives.layout.technology import (FIELD_OXIDE_PERMITTIVITY, OXIDE_PERMITTIVITY, REFERENCE_TEMPERATURE_C,
                                            SILICON_PERMITTIVITY, STACK_UNDER_TOPMETAL2, SUBSTRATE_RESISTIVITY,
                                            TOPVIA2_RESISTANCE, TOP_METAL_THICKNESS, TOP_SHEET_RESISTANCE,
                                            TOP_TEMPERATURE_COEFFICIENT, TOP_WIDTH_DELTA)

PCELLS = ("inductor2", "inductor3")
FREQUENCY = 5.25e9
TEMPERATURES_C = (27.0, -40.0, 85.0)
# the range over which section 1.2 extracts the temperature coefficients
TEMPERATURE_RANGE_C = (-40.0, 125.0)
Q_BOUNDS = ("lower", "upper")

# SG13_dev inductor PCell: Wmin, Smin, the GridFix grid and epsilon, and the
# local 10 nm grid that the PCell adds to each turn pitch
WIDTH_MIN = 2.0
SPACING_MIN = 2.1
PCELL_GRID = 0.005
PCELL_EPSILON = 0.001
TURN_GRID = 0.01
# each lead runs from 1 um below its pin to 30 um below the outer turn
LEAD_EXTENSION = 31.0
TAP_LENGTH = 31.0
# TopVia2 arrays: 0.9 um cuts at 1.96 um pitch, n = round((w + 0.06) / 1.96 - 0.5)
VIA_PITCH = 1.96
VIA_MARGIN = 0.06

# Mohan et al., table II, current-sheet coefficients of the octagon
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19

VACUUM_PERMEABILITY = 4e-7 * math.pi
VACUUM_PERMITTIVITY = 8.8541878128e-12
TAN_EIGHTH = math.sqrt(2) - 1
# rows of the stack that lie above TopMetal1's underside
ABOVE_TOPMETAL1 = ("TILTM2", "TTM1")
# effective heights are written to the library to 1 pm
HEIGHT_DIGITS = 6

# Yuan and Trick, A Simple Formula for the Estimation of the Capacitance of Two-Dimensional
# Interconnects in VLSI Circuits (IEEE Electron Device Letters, 1982): a line of width w and
# thickness t with its underside at h over a ground plane in one dielectric,
# C / eps = w/h + 0.77 + 1.06 (w/h)^0.25 + 1.06 (t/h)^0.5
LINE_EDGE = 0.77
LINE_EDGE_FACTOR = 1.06
LINE_SIDE_FACTOR = 1.06
# Hammerstad, Equations for Microstrip Circuit Design (European Microwave Conference, 1975): of a
# thin strip's capacitance in air, 1/2 + F/2 lies under it and 1/2 - F/2 above it, with
# F = (1 + 12 h/w)^(-1/2), plus 0.04 (1 - w/h)^2 where w < h
STRIP_FILL = 12.0
NARROW_STRIP = 0.04
# above TopMetal2 the model takes air, leaving out the passivation of section 2.16; TopMetal1 lies
# under 5.8 um of oxide and is taken in oxide all round
COVER_PERMITTIVITY = {"TopMetal2": 1.0, "TopMetal1": OXIDE_PERMITTIVITY}


class ModelError(ValueError):
    pass


def _grid_fix(value):
    """The kit's GridFix: down to the 5 nm grid, with its epsilon."""
    return math.floor(value / PCELL_GRID + PCELL_EPSILON) * PCELL_GRID


def _length(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value} is not finite")
    if value < minimum - 1e-9:
        raise ModelError(f"{name}: {value} um is below the PCell's minimum of {minimum} um")
    return float(value)


def _check(pcell, w, s, d, nr):
    if pcell not in PCELLS:
        raise ModelError(f"{pcell!r} is not one of {', '.join(PCELLS)}")
    w = _length("w", w, WIDTH_MIN)
    s = _length("s", s, SPACING_MIN)
    d = _length("d", d, 0.0)
    if isinstance(nr, bool) or not isinstance(nr, int):
        raise ModelError(f"nr_r: {nr!r} is not a whole number")
    if nr < 1:
        raise ModelError(f"nr_r: {nr} is below 1")
    if pcell == "inductor3" and (nr < 2 or nr % 2):
        raise ModelError(f"nr_r: inductor3 takes an even number of turns, not {nr} (three turns break TM2.b)")
    return w, s, d, nr


def _snapped(w, s, d):
    """w and d to the 10 nm grid and s to the 5 nm grid, as the PCell reads them."""
    return _grid_fix(w / 2) * 2, _grid_fix(s), _grid_fix(d / 2) * 2


def _crossing_offset(w, s):
    """x_cross plus d_via_cross of the PCell, less its two 10 nm steps."""
    return _grid_fix(w / math.sqrt(2) + s / 2) + _grid_fix(s * 0.4143)


def minimum_diameter(w, s, nr):
    """The kit's inductor_minD, in um, for snapped w and s."""
    root = math.sqrt(2)
    if nr == 1:
        return _grid_fix((s + 2 * w) * (1 + root) / 2 + 0.02) * 2
    if nr == 2:
        return _grid_fix((_crossing_offset(w, s) + 0.02 + w) * 2 * (1 + root) + 0.01)
    return _grid_fix((_crossing_offset(w, s) * 2 + 2 * s + 4 * w) * (1 + root))


def geometry(pcell, w, s, d, nr):
    """What the PCell draws for w, s, d in um and nr turns.

    A diameter under the PCell's minimum is refused, because the PCell raises
    it silently and labels the value asked for.
    """
    w, s, d, nr = _check(pcell, w, s, d, nr)
    w, s, d = _snapped(w, s, d)
    least = minimum_diameter(w, s, nr)
    if d < least - 1e-9:
        raise ModelError(f"d: {d:g} um is below the PCell's minimum of {least:g} um for w={w:g} s={s:g} nr_r={nr}")
    pitch = w + s + TURN_GRID
    inner = d
    outer = d + 2 * (nr - 1) * pitch + 2 * w
    x_via = _crossing_offset(w, s) + 2 * TURN_GRID
    # centre lines of the turns as regular octagons across the flats
    turns = 8 * TAN_EIGHTH * (nr * (inner + w) + nr * (nr - 1) * pitch)
    lead = nr * w + (nr - 1) * s + LEAD_EXTENSION
    crossing = 2 * (x_via + w) + pitch * TAN_EIGHTH
    if nr == 1:
        # TopMetal2 leads, merged with the turn over one width each
        topmetal2 = turns - s + 2 * lead - 2 * w
        topmetal1 = 0.0
        arrays = 0
        covered = 0.0
    else:
        if nr > 2:
            gap = 2 * (x_via + s + w)
        elif pcell == "inductor3":
            gap = 2 * s + w
        else:
            gap = s
        topmetal2 = turns - 2 * (nr - 1) * x_via - gap + (nr - 1) * pitch * TAN_EIGHTH
        topmetal1 = 2 * lead + (nr - 1) * crossing
        arrays = 2 * nr
        # each lead passes under nr widths of TopMetal2, each crossing under three
        covered = (5 * nr - 3) * w * w
    return {
        "pcell": pcell, "turns": nr, "width": w, "spacing": s, "pitch": pitch,
        "inner_diameter": inner, "outer_diameter": outer,
        "TopMetal2": topmetal2, "TopMetal1": topmetal1,
        "tap": TAP_LENGTH if pcell == "inductor3" else 0.0,
        "via_arrays": arrays, "vias_per_array": math.floor((w + VIA_MARGIN) / VIA_PITCH) ** 2,
        "topmetal1_exposed_area": topmetal1 * w - covered,
    }


def diameters(pcell, w, s, d, nr):
    """Inner and outer diameter across the flats, in um, as the PCell draws them."""
    shape = geometry(pcell, w, s, d, nr)
    return shape["inner_diameter"], shape["outer_diameter"]


def segment_lengths(pcell, w, s, d, nr):
    """Drawn length of each metal in um (area over width), the tap stub apart."""
    shape = geometry(pcell, w, s, d, nr)
    return {name: shape[name] for name in ("TopMetal2", "TopMetal1", "tap")}


def _current_sheet(turns, inner, outer):
    average = (inner + outer) / 2
    fill = (outer - inner) / (outer + inner)
    return (VACUUM_PERMEABILITY * turns * turns * average * 1e-6 * SHEET_C1 / 2
            * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill * fill))


def inductance_h(pcell, w, s, d, nr):
    """Series inductance from LA to LB."""
    shape = geometry(pcell, w, s, d, nr)
    return _current_sheet(nr, shape["inner_diameter"], shape["outer_diameter"])


def halves(pcell, w, s, d, nr):
    """Self inductance of each half of inductor3, their mutual inductance and coupling.

    Each half holds one side of every turn, so it is taken as a spiral of nr/2
    turns at twice the pitch, whose centre lines lie midway between the coil's
    turns: inner diameter d + pitch and outer diameter d_out - pitch.
    """
    if pcell != "inductor3":
        raise ModelError(f"{pcell} has no centre tap")
    shape = geometry(pcell, w, s, d, nr)
    total = _current_sheet(nr, shape["inner_diameter"], shape["outer_diameter"])
    half = _current_sheet(nr / 2, shape["inner_diameter"] + shape["pitch"], shape["outer_diameter"] - shape["pitch"])
    mutual = (total - 2 * half) / 2
    coupling = mutual / half
    if not 0 < coupling < 1:
        raise ModelError(f"coupling of the halves {coupling:.3f} is outside 0 to 1")
    return half, mutual, coupling


def _operating(frequency, temperature_c, q_bound):
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not math.isfinite(frequency) \
            or frequency <= 0:
        raise ModelError(f"frequency: {frequency!r} is not a positive number")
    if isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float)) \
            or not math.isfinite(temperature_c):
        raise ModelError(f"temperature: {temperature_c!r} is not a number")
    low, high = TEMPERATURE_RANGE_C
    if not low <= temperature_c <= high:
        raise ModelError(f"temperature: {temperature_c} C is outside the coefficients' range of {low:g} to {high:g} C")
    if q_bound not in Q_BOUNDS:
        raise ModelError(f"q_bound: {q_bound!r} is not one of {', '.join(Q_BOUNDS)}")


def skin_factor(metal, frequency, temperature_c, q_bound):
    """AC over DC resistance of a top metal line.

    The current flows in an effective thickness m delta (1 - exp(-t / (m delta)))
    with delta = sqrt(rho / (pi f mu0)) and rho the sheet resistance times the
    thickness at the temperature. m = 1 puts all the current under one face and
    gives the lower Q bound; m = 2 shares it between both faces and gives the
    upper bound.
    """
    _operating(frequency, temperature_c, q_bound)
    thickness = TOP_METAL_THICKNESS[metal] * 1e-6
    sheet = _sheet(metal, temperature_c)
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * VACUUM_PERMEABILITY))
    faces = 1 if q_bound == "lower" else 2
    return thickness / (faces * depth * (1 - math.exp(-thickness / (faces * depth))))


def _sheet(metal, temperature_c):
    return TOP_SHEET_RESISTANCE[metal] * (1 + TOP_TEMPERATURE_COEFFICIENT[metal]
                                          * (temperature_c - REFERENCE_TEMPERATURE_C))


def _metal_ohm(metal, length, w, frequency, temperature_c, q_bound):
    squares = length / (w + TOP_WIDTH_DELTA[metal])
    return _sheet(metal, temperature_c) * squares * skin_factor(metal, frequency, temperature_c, q_bound)


def resistance_ohm(pcell, w, s, d, nr, frequency=FREQUENCY, temperature_c=REFERENCE_TEMPERATURE_C, q_bound="lower"):
    """Series resistance from LA to LB at frequency and temperature.

    The TopVia2 arrays carry no temperature coefficient in section 2.14 and are
    held at their 27 C value.
    """
    _operating(frequency, temperature_c, q_bound)
    shape = geometry(pcell, w, s, d, nr)
    w = shape["width"]
    vias = shape["via_arrays"] * TOPVIA2_RESISTANCE / shape["vias_per_array"]
    return (_metal_ohm("TopMetal2", shape["TopMetal2"], w, frequency, temperature_c, q_bound)
            + _metal_ohm("TopMetal1", shape["TopMetal1"], w, frequency, temperature_c, q_bound) + vias)


def tap_resistance_ohm(pcell, w, s, d, nr, frequency=FREQUENCY, temperature_c=REFERENCE_TEMPERATURE_C,
                       q_bound="lower"):
    """Resistance of inductor3's TopMetal2 stub from the middle of the coil to LC."""
    if pcell != "inductor3":
        raise ModelError(f"{pcell} has no centre tap")
    _operating(frequency, temperature_c, q_bound)
    shape = geometry(pcell, w, s, d, nr)
    return _metal_ohm("TopMetal2", shape["tap"], shape["width"], frequency, temperature_c, q_bound)


def stack_height_um(rows=STACK_UNDER_TOPMETAL2, below="TopMetal2"):
    """Thickness summed from the underside of a top metal to the silicon."""
    return sum(thickness for name, thickness, _ in rows if below == "TopMetal2" or name not in ABOVE_TOPMETAL1)


def _effective_height_um(rows, below):
    """Thickness over relative permittivity, summed, so that C = eps0 A / h."""
    total = 0.0
    for name, thickness, kind in rows:
        if below == "TopMetal1" and name in ABOVE_TOPMETAL1:
            continue
        total += thickness / (FIELD_OXIDE_PERMITTIVITY if kind == "field oxide" else OXIDE_PERMITTIVITY)
    return total


def line_capacitance_f_per_um(width, thickness, height, cover=OXIDE_PERMITTIVITY):
    """Capacitance per um of a line over a ground plane, plate and fringe, in oxide up to its top.

    height is the underside's height at the oxide's permittivity. The expression of Yuan and Trick
    holds for one dielectric all round; the share of the thin strip's capacitance that lies above
    the line (Hammerstad) is taken at the cover's permittivity instead.
    """
    ratio = width / height
    thin = ratio + LINE_EDGE + LINE_EDGE_FACTOR * ratio ** 0.25
    whole = thin + LINE_SIDE_FACTOR * math.sqrt(thickness / height)
    fill = 1 / math.sqrt(1 + STRIP_FILL / ratio) + (NARROW_STRIP * (1 - ratio) ** 2 if ratio < 1 else 0.0)
    above = (1 - fill) / 2 * thin
    return VACUUM_PERMITTIVITY * 1e-6 * (OXIDE_PERMITTIVITY * (whole - above) + cover * above)


def oxide_capacitance_f(pcell, w, s, d, nr, rows=STACK_UNDER_TOPMETAL2, fringe=True):
    """Capacitance of the coil metal to the silicon through the oxide.

    TopMetal2 (the tap stub included) sees the whole stack under it and the
    TopMetal1 that no TopMetal2 covers sees the stack under TopMetal1. No metal
    is drawn under the coil, so the metal levels count as oxide. Turns closer
    than the height, 11.23 um, shield each other's facing edges, so the band of
    turns, n w + (n - 1) (pitch - w) wide, is taken as one line whose length is
    TopMetal2's drawn length over n; at 20 um spacing this is 5 to 15 percent
    high. The tap stub and the
    uncovered TopMetal1 are single lines. fringe=False gives the parallel plate
    of the drawn areas alone.
    """
    shape = geometry(pcell, w, s, d, nr)
    top = _effective_height_um(rows, "TopMetal2")
    under = _effective_height_um(rows, "TopMetal1")
    width = shape["width"]
    if not fringe:
        topmetal2 = (shape["TopMetal2"] + shape["tap"]) * width
        return VACUUM_PERMITTIVITY * 1e-6 * (topmetal2 / top + shape["topmetal1_exposed_area"] / under)
    turns = shape["turns"]
    band = turns * width + (turns - 1) * (shape["pitch"] - width)
    thickness = TOP_METAL_THICKNESS["TopMetal2"]
    height = OXIDE_PERMITTIVITY * top
    cover = COVER_PERMITTIVITY["TopMetal2"]
    return (shape["TopMetal2"] / turns * line_capacitance_f_per_um(band, thickness, height, cover)
            + shape["tap"] * line_capacitance_f_per_um(width, thickness, height, cover)
            + shape["topmetal1_exposed_area"] / width
            * line_capacitance_f_per_um(width, TOP_METAL_THICKNESS["TopMetal1"], OXIDE_PERMITTIVITY * under,
                                        COVER_PERMITTIVITY["TopMetal1"]))


def substrate_resistance_ohm(pcell, w, s, d, nr):
    """Spreading resistance rho / (4 a) of a disc of the outer octagon's area on a half-space."""
    shape = geometry(pcell, w, s, d, nr)
    area = 2 * TAN_EIGHTH * shape["outer_diameter"] ** 2
    radius = math.sqrt(area / math.pi) * 1e-6
    return SUBSTRATE_RESISTIVITY * 1e-2 / (4 * radius)


def substrate_capacitance_f(pcell, w, s, d, nr):
    """The same region's capacitance: R C = rho eps in a uniform medium."""
    resistivity = SUBSTRATE_RESISTIVITY * 1e-2
    return SILICON_PERMITTIVITY * VACUUM_PERMITTIVITY * resistivity / substrate_resistance_ohm(pcell, w, s, d, nr)


def shunt_network(pcell, w, s, d, nr):
    """The oxide and substrate branch at each port: (oxide F, substrate ohm, substrate F).

    inductor2 is one pi section with half at each end. inductor3 is two in
    series, so LC takes half and LA and LB a quarter each.
    """
    oxide = oxide_capacitance_f(pcell, w, s, d, nr)
    resistance = substrate_resistance_ohm(pcell, w, s, d, nr)
    capacitance = substrate_capacitance_f(pcell, w, s, d, nr)
    shares = {"LA": 0.5, "LB": 0.5} if pcell == "inductor2" else {"LA": 0.25, "LC": 0.5, "LB": 0.25}
    return {port: (oxide * share, resistance / share, capacitance * share) for port, share in shares.items()}


def _shunt_admittance(branch, omega):
    oxide, resistance, capacitance = branch
    substrate = resistance / complex(1, omega * resistance * capacitance)
    return 1 / (1 / complex(0, omega * oxide) + substrate)


def input_admittance(pcell, w, s, d, nr, f, frequency=FREQUENCY, temperature_c=REFERENCE_TEMPERATURE_C,
                     q_bound="lower"):
    """Y at LA at f with LB and the substrate grounded, the resistance taken at frequency as in SPICE."""
    omega = 2 * math.pi * f
    resistance = resistance_ohm(pcell, w, s, d, nr, frequency, temperature_c, q_bound)
    network = shunt_network(pcell, w, s, d, nr)
    admittance = _shunt_admittance(network["LA"], omega)
    if pcell == "inductor2":
        return admittance + 1 / complex(resistance, omega * inductance_h(pcell, w, s, d, nr))
    # the coupled halves as a tee: L + M in each arm and -M from its centre to the tap
    half, mutual, _ = halves(pcell, w, s, d, nr)
    arm = complex(resistance / 2, omega * (half + mutual))
    tap = complex(tap_resistance_ohm(pcell, w, s, d, nr, frequency, temperature_c, q_bound), -omega * mutual)
    tap += 1 / _shunt_admittance(network["LC"], omega)
    return admittance + 1 / (arm + 1 / (1 / arm + 1 / tap))


def q_factor(pcell, w, s, d, nr, frequency=FREQUENCY, temperature_c=REFERENCE_TEMPERATURE_C, q_bound="lower"):
    """Series Q, w L / R, at frequency."""
    omega = 2 * math.pi * frequency
    return omega * inductance_h(pcell, w, s, d, nr) / resistance_ohm(pcell, w, s, d, nr, frequency, temperature_c,
                                                                       q_bound)


def port_q(pcell, w, s, d, nr, frequency=FREQUENCY, temperature_c=REFERENCE_TEMPERATURE_C, q_bound="lower"):
    """-Im Y / Re Y at LA at frequency, LB and the substrate grounded: the series Q less the substrate's loss."""
    admittance = input_admittance(pcell, w, s, d, nr, frequency, frequency, temperature_c, q_bound)
    return -admittance.imag / admittance.real


def self_resonance_hz(pcell, w, s, d, nr, frequency=FREQUENCY, temperature_c=REFERENCE_TEMPERATURE_C,
                      q_bound="lower"):
    """Lowest f where the input at LA, LB and substrate grounded, turns from inductive to capacitive."""
    def imaginary(f):
        return input_admittance(pcell, w, s, d, nr, f, frequency, temperature_c, q_bound).imag

    low, high = 1e8, 1e8
    while imaginary(high) < 0:
        low, high = high, high * 1.25
        if high > 1e12:
            raise ModelError("no self-resonance below 1 THz")
    for _ in range(100):
        middle = (low + high) / 2
        if imaginary(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def figures(pcell, w, s, d, nr, frequency=FREQUENCY, temperatures=TEMPERATURES_C):
    """L, R, series and port Q at both bounds, C and the self-resonance at each temperature."""
    inner, outer = diameters(pcell, w, s, d, nr)
    rows = []
    for temperature in temperatures:
        row = {"temperature_c": temperature, "inductance_nh": inductance_h(pcell, w, s, d, nr) * 1e9,
               "oxide_ff": oxide_capacitance_f(pcell, w, s, d, nr) * 1e15}
        for bound in Q_BOUNDS:
            row[f"resistance_{bound}_ohm"] = resistance_ohm(pcell, w, s, d, nr, frequency, temperature, bound)
            row[f"q_{bound}"] = q_factor(pcell, w, s, d, nr, frequency, temperature, bound)
            row[f"port_q_{bound}"] = port_q(pcell, w, s, d, nr, frequency, temperature, bound)
            row[f"resonance_{bound}_ghz"] = self_resonance_hz(pcell, w, s, d, nr, frequency, temperature, bound) / 1e9
        rows.append(row)
    return {"inner_diameter": inner, "outer_diameter": outer, "rows": rows}


def _library_heights():
    return (round(_effective_height_um(STACK_UNDER_TOPMETAL2, "TopMetal2"), HEIGHT_DIGITS),
            round(_effective_height_um(STACK_UNDER_TOPMETAL2, "TopMetal1"), HEIGHT_DIGITS))


def _spice_metal(metal, length):
    """The resistance of length um of a top metal at temper, hertz-free, as a SPICE expression."""
    sheet = TOP_SHEET_RESISTANCE[metal]
    coefficient = TOP_TEMPERATURE_COEFFICIENT[metal]
    thickness = TOP_METAL_THICKNESS[metal] * 1e-6
    hot = f"({sheet!r}*(1+{coefficient!r}*(temper-{REFERENCE_TEMPERATURE_C!r})))"
    depth = f"(faces*sqrt({hot}*{thickness!r}/(pi_value*frequency*mu0)))"
    return (f"{hot}*({length})/(wu+({TOP_WIDTH_DELTA[metal]!r}))"
            f"*{thickness!r}/({depth}*(1-exp(-{thickness!r}/{depth})))")


def spice_library():
    """The SPICE text of build/models/inductors.lib."""
    top, under = _library_heights()
    root = "sqrt(2)"
    stack = ", ".join(f"{name} {thickness:g}" for name, thickness, _ in STACK_UNDER_TOPMETAL2)
    lines = [
        "* inductor2 and inductor3 pi models for the SG13_dev spiral PCells",
        "* generated by python -m rfprimitives.models.inductor_model --lib from rfprimitives/models/inductor_model.py;",
        "* edit that module, not this file",
        "* w s d in metres and nr_r turns as the netlist passes them; shunt=0 leaves out the oxide and substrate",
        "* branches; frequency sets the skin effect of the series resistance, which is given at that frequency",
        "* and not through hertz so that a transient run sees it; upper_q=1 takes the upper Q bound (current",
        "* shared by both faces of the metal), the default 0 the lower (current under one face); the resistance",
        "* follows temper through the metals' temperature coefficients, the TopVia2 arrays held at 27 C",
        f"* oxide under TopMetal2, um: {stack}; {stack_height_um():.2f} in all,",
        f"* {top:g} um at a relative permittivity of 1; under TopMetal1 {stack_height_um(below='TopMetal1'):.2f} um,"
        f" {under:g} um at 1",
        "* oxide capacitance of a line over a ground plane, plate and fringe (Yuan and Trick), the share above",
        "* the metal (Hammerstad) in air over TopMetal2 and in oxide over TopMetal1, the band of turns as one line",
        "",
    ]
    for pcell in PCELLS:
        lines += _spice_subcircuit(pcell, top, under, root)
    return "\n".join(lines) + "\n"


def _spice_line(ratio, height, metal):
    """line_capacitance_f_per_um as a SPICE expression of the named width-to-height ratio and height."""
    thin = f"({ratio}+{LINE_EDGE!r}+{LINE_EDGE_FACTOR!r}*pow({ratio},0.25))"
    whole = f"({thin}+{LINE_SIDE_FACTOR!r}*sqrt({TOP_METAL_THICKNESS[metal]!r}/{height}))"
    fill = f"(1/sqrt(1+{STRIP_FILL!r}/{ratio})+({ratio} < 1 ? {NARROW_STRIP!r}*(1-{ratio})*(1-{ratio}) : 0))"
    above = f"((1-{fill})/2*{thin})"
    return (f"{VACUUM_PERMITTIVITY!r}*1e-6*({OXIDE_PERMITTIVITY!r}*({whole}-{above})"
            f"+{COVER_PERMITTIVITY[metal]!r}*{above})")


def _spice_subcircuit(pcell, top, under, root):
    # the kit orders inductor3 as LA, LC, LB and the substrate
    ports = "LA LB SUB" if pcell == "inductor2" else "LA LC LB SUB"
    if pcell == "inductor2":
        gap = "nr_r > 2 ? 2*(xvia+su+wu) : su"
    else:
        gap = "nr_r > 2 ? 2*(xvia+su+wu) : 2*su+wu"
    text = [
        f".subckt {pcell} {ports} w=10u s=2.1u d=150u nr_r=2 shunt=1 frequency={FREQUENCY:g}"
        " upper_q=0",
        "* PCell geometry, um",
        f".param wu = {{floor(w*1e6/{2 * PCELL_GRID!r}+{PCELL_EPSILON!r})*{2 * PCELL_GRID!r}}}",
        f".param su = {{floor(s*1e6/{PCELL_GRID!r}+{PCELL_EPSILON!r})*{PCELL_GRID!r}}}",
        f".param du = {{floor(d*1e6/{2 * PCELL_GRID!r}+{PCELL_EPSILON!r})*{2 * PCELL_GRID!r}}}",
        f".param offset = {{floor((wu/{root}+su/2)/{PCELL_GRID!r}+{PCELL_EPSILON!r})*{PCELL_GRID!r}"
        f"+floor(su*0.4143/{PCELL_GRID!r}+{PCELL_EPSILON!r})*{PCELL_GRID!r}}}",
        f".param xvia = {{offset+{2 * TURN_GRID!r}}}",
        f".param dmin = {{nr_r == 1 ? floor(((su+2*wu)*(1+{root})/2+0.02)/{PCELL_GRID!r}"
        f"+{PCELL_EPSILON!r})*{PCELL_GRID!r}*2 : (nr_r == 2 ? floor(((offset+0.02+wu)*2*(1+{root})+0.01)"
        f"/{PCELL_GRID!r}+{PCELL_EPSILON!r})*{PCELL_GRID!r} : floor((offset*2+2*su+4*wu)*(1+{root})/{PCELL_GRID!r}"
        f"+{PCELL_EPSILON!r})*{PCELL_GRID!r})}}",
        "* the PCell raises a smaller d silently; the Python model refuses it",
        ".param din = {max(du, dmin)}",
        f".param pitch = {{wu+su+{TURN_GRID!r}}}",
        ".param dout = {din+2*(nr_r-1)*pitch+2*wu}",
        f".param eighth = {{{root}-1}}",
        ".param turns = {8*eighth*(nr_r*(din+wu)+nr_r*(nr_r-1)*pitch)}",
        f".param lead = {{nr_r*wu+(nr_r-1)*su+{LEAD_EXTENSION!r}}}",
        ".param crossing = {2*(xvia+wu)+pitch*eighth}",
        f".param gap = {{{gap}}}",
        ".param tm2 = {nr_r == 1 ? turns-su+2*lead-2*wu : turns-2*(nr_r-1)*xvia-gap+(nr_r-1)*pitch*eighth}",
        ".param tm1 = {nr_r == 1 ? 0 : 2*lead+(nr_r-1)*crossing}",
        ".param arrays = {nr_r == 1 ? 0 : 2*nr_r}",
        f".param cuts = {{floor((wu+{VIA_MARGIN!r})/{VIA_PITCH!r})*floor((wu+{VIA_MARGIN!r})/{VIA_PITCH!r})}}",
        ".param exposed = {nr_r == 1 ? 0 : tm1*wu-(5*nr_r-3)*wu*wu}",
        f".param tap = {{{TAP_LENGTH if pcell == 'inductor3' else 0.0!r}}}",
        "* current-sheet inductance, Mohan et al., octagon",
        f".param mu0 = {VACUUM_PERMEABILITY!r}",
        f".param pi_value = {math.pi!r}",
        ".param fill = {(dout-din)/(dout+din)}",
        f".param lcoil = {{mu0*nr_r*nr_r*(din+dout)/2*1e-6*{SHEET_C1!r}/2*(ln({SHEET_C2!r}/fill)"
        f"+{SHEET_C3!r}*fill+{SHEET_C4!r}*fill*fill)}}",
        "* skin effect: 1 face for the lower Q bound, 2 for the upper",
        ".param faces = {upper_q == 1 ? 2 : 1}",
        "* oxide: the band of turns, the tap stub and the uncovered TopMetal1 as lines over the silicon",
        f".param htop = {{{OXIDE_PERMITTIVITY!r}*{top!r}}}",
        f".param hunder = {{{OXIDE_PERMITTIVITY!r}*{under!r}}}",
        ".param band = {nr_r*wu+(nr_r-1)*(pitch-wu)}",
        ".param rband = {band/htop}",
        ".param rline = {wu/htop}",
        ".param runder = {wu/hunder}",
        f".param cband = {{{_spice_line('rband', 'htop', 'TopMetal2')}}}",
        f".param cline = {{{_spice_line('rline', 'htop', 'TopMetal2')}}}",
        f".param cunder = {{{_spice_line('runder', 'hunder', 'TopMetal1')}}}",
        ".param cox = {tm2/nr_r*cband+tap*cline+(exposed/wu)*cunder}",
        "* substrate",
        f".param rsub = {{{SUBSTRATE_RESISTIVITY * 1e-2!r}/(4*sqrt(2*eighth*dout*dout/pi_value)*1e-6)}}",
        f".param csub = {{{SILICON_PERMITTIVITY!r}*{VACUUM_PERMITTIVITY!r}*{SUBSTRATE_RESISTIVITY * 1e-2!r}/rsub}}",
    ]
    coil = f"({_spice_metal('TopMetal2', 'tm2')}+{_spice_metal('TopMetal1', 'tm1')}" \
        f"+arrays*{TOPVIA2_RESISTANCE!r}/cuts)"
    if pcell == "inductor2":
        text += [
            "LS LA series {lcoil}",
            f"RS series LB r={{{coil}}}",
            "COXA LA oxide_a {shunt*cox/2}",
            "RSUBA oxide_a SUB {2*rsub}",
            "CSUBA oxide_a SUB {shunt*csub/2}",
            "COXB LB oxide_b {shunt*cox/2}",
            "RSUBB oxide_b SUB {2*rsub}",
            "CSUBB oxide_b SUB {shunt*csub/2}",
        ]
    else:
        text += [
            "* each half as a spiral of nr_r/2 turns at twice the pitch",
            ".param fill_half = {(dout-din-2*pitch)/(dout+din)}",
            f".param lhalf = {{mu0*nr_r*nr_r/4*(din+dout)/2*1e-6*{SHEET_C1!r}/2*(ln({SHEET_C2!r}/fill_half)"
            f"+{SHEET_C3!r}*fill_half+{SHEET_C4!r}*fill_half*fill_half)}}",
            ".param coupling = {(lcoil-2*lhalf)/(2*lhalf)}",
            "LSA LA series_a {lhalf}",
            f"RSA series_a middle r={{{coil}/2}}",
            "LSB middle series_b {lhalf}",
            f"RSB series_b LB r={{{coil}/2}}",
            "KAB LSA LSB {coupling}",
            f"RSC middle LC r={{{_spice_metal('TopMetal2', 'tap')}}}",
            "COXA LA oxide_a {shunt*cox/4}",
            "RSUBA oxide_a SUB {4*rsub}",
            "CSUBA oxide_a SUB {shunt*csub/4}",
            "COXC LC oxide_c {shunt*cox/2}",
            "RSUBC oxide_c SUB {2*rsub}",
            "CSUBC oxide_c SUB {shunt*csub/2}",
            "COXB LB oxide_b {shunt*cox/4}",
            "RSUBB oxide_b SUB {4*rsub}",
            "CSUBB oxide_b SUB {shunt*csub/4}",
        ]
    return text + [f".ends {pcell}", ""]


def write_library(path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    text = spice_library()
    partial = path + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(partial, path)


def coil_argument(text):
    """A coil given on the command line as pcell,w,s,d,turns."""
    parts = text.split(",")
    if len(parts) != 5:
        raise argparse.ArgumentTypeError(f"{text}: give pcell,w,s,d,turns")
    try:
        return parts[0], float(parts[1]), float(parts[2]), float(parts[3]), int(parts[4])
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="SG13G2 spiral inductor pi model")
    parser.add_argument("--lib", help="write the SPICE library here")
    parser.add_argument("--coil", type=coil_argument, action="append", default=[],
                        help="print the figures of pcell,w,s,d,turns (um)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    args = parser.parse_args(argv)
    if not args.lib and not args.coil:
        parser.error("give --lib or --coil")
    try:
        for coil in args.coil:
            result = figures(*coil, frequency=args.frequency)
            print(f"{coil[0]} w={coil[1]:g} s={coil[2]:g} d={coil[3]:g} nr_r={coil[4]}: "
                  f"d_in {result['inner_diameter']:.2f} um, d_out {result['outer_diameter']:.2f} um")
            for row in result["rows"]:
                print(f"  {row['temperature_c']:6.1f} C  L {row['inductance_nh']:.4f} nH"
                      f"  R {row['resistance_lower_ohm']:.3f} to {row['resistance_upper_ohm']:.3f} ohm"
                      f"  Q {row['q_lower']:.2f} to {row['q_upper']:.2f}"
                      f"  port Q {row['port_q_lower']:.2f} to {row['port_q_upper']:.2f}"
                      f"  C_ox {row['oxide_ff']:.2f} fF"
                      f"  f_sr {row['resonance_lower_ghz']:.2f} to {row['resonance_upper_ghz']:.2f} GHz")
        if args.lib:
            write_library(args.lib)
    except ModelError as error:
        print(f"inductor model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
