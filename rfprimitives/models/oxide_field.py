"""Oxide capacitance of a coil by a two-dimensional field solution.

The Laplace equation div(eps grad phi) = 0 is solved by finite differences on
the cross-section of the coil's band of turns: each turn at 1 V, the silicon
surface at 0 V as the ground plane, the oxide rows of section 2.16 of the SG13G2
Process Specification below the metal, and the passivation and air above it.
The grid is rectilinear and graded from a fine step at every edge and
interface, the permittivity is constant in each grid cell, and the far sides
and the top are open (no normal field) at forty times the structure's size.
The capacitance per unit length is the field energy at 1 V, the sum over the
grid's links of eps (delta phi)^2 times the link's width over its length.

A coil's capacitance is the band's figure times the band's drawn length, the
drawn length of TopMetal2 over the number of turns, with a single TopMetal2
line for inductor3's tap stub and a single TopMetal1 line for the TopMetal1
that no TopMetal2 covers.

Python lengths are in um and capacitances in F per um or F.
"""
import argparse
import math
import sys

import numpy as np
from scipy import sparse
from scipy.sparse import linalg

from rfprimitives.layout.technology import (FIELD_OXIDE_PERMITTIVITY, OXIDE_PERMITTIVITY, STACK_UNDER_TOPMETAL2,
                                            TOP_METAL_THICKNESS)
from rfprimitives.models import inductor_model

# SG13G2 Process Specification, Rev. 1.2, section 2.16: the passivation over TopMetal2, an oxide
# (TPASS1) under a nitride (TPASS2), um; figure 1.1.1 gives the nitride's relative permittivity
PASSIVATION = (("TPASS1", 1.50, OXIDE_PERMITTIVITY), ("TPASS2", 0.40, 6.6))
AIR_PERMITTIVITY = 1.0
VACUUM_PERMITTIVITY = inductor_model.VACUUM_PERMITTIVITY
# rows of the stack that lie above TopMetal1's underside
ABOVE_TOPMETAL1 = inductor_model.ABOVE_TOPMETAL1

# grid: the finest step at an edge, the growth of the step away from it, the open boundary's
# distance in sizes of the structure, and the most nodes that a solution may take
STEP = 0.05
GROWTH = 1.15
EXTENT = 40.0
NODE_LIMIT = 2_000_000


class FieldError(ValueError):
    pass


def _number(name, value, minimum=None, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FieldError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise FieldError(f"{name}: {value} is not finite")
    if minimum is not None and (value <= minimum if strict else value < minimum):
        raise FieldError(f"{name}: {value} is not {'above' if strict else 'at least'} {minimum}")
    return float(value)


def axis(keys, low, high, step, growth):
    """Grid lines from low to high through every key, the step graded from step at each key."""
    # keys closer than 1 pm are one line, so that no sliver cell is left between them
    keys = np.unique(np.round(np.array([low, high] + [key for key in keys if low <= key <= high], dtype=float), 6))
    position, last = keys[0], keys[-1]
    lines = [position]
    while position < last:
        distance = float(np.min(np.abs(keys - position)))
        size = step + (growth - 1) * distance
        following = keys[keys > position + 1e-12][0]
        ahead = position + size
        # land on the next key rather than leave a sliver before it
        if ahead > following - 0.5 * size:
            ahead = following
        lines.append(ahead)
        position = ahead
    return np.array(lines)


def _check_layers(layers):
    checked = []
    for number, layer in enumerate(layers):
        if not isinstance(layer, (tuple, list)) or len(layer) != 3:
            raise FieldError(f"layer {number}: {layer!r} is not (bottom, top, permittivity)")
        bottom = _number(f"layer {number} bottom", layer[0], 0.0, strict=False)
        top = _number(f"layer {number} top", layer[1])
        permittivity = _number(f"layer {number} permittivity", layer[2], 0.0)
        if top <= bottom:
            raise FieldError(f"layer {number}: top {top} is not above its bottom {bottom}")
        checked.append((bottom, top, permittivity))
    checked.sort()
    if not checked or checked[0][0] != 0.0:
        raise FieldError("the layers do not start at the ground plane, 0 um")
    for lower, upper in zip(checked, checked[1:]):
        if abs(upper[0] - lower[1]) > 1e-9:
            raise FieldError(f"the layers leave a gap or overlap between {lower[1]} and {upper[0]} um")
    return checked


def _check_conductors(conductors):
    checked = []
    if not conductors:
        raise FieldError("no conductor")
    for number, conductor in enumerate(conductors):
        if not isinstance(conductor, (tuple, list)) or len(conductor) != 4:
            raise FieldError(f"conductor {number}: {conductor!r} is not (left, right, bottom, top)")
        left, right, bottom, top = (_number(f"conductor {number} {name}", value)
                                    for name, value in zip(("left", "right", "bottom", "top"), conductor))
        if right <= left:
            raise FieldError(f"conductor {number}: right {right} is not right of its left {left}")
        if top < bottom:
            raise FieldError(f"conductor {number}: top {top} is under its bottom {bottom}")
        if bottom <= 0:
            raise FieldError(f"conductor {number}: bottom {bottom} um is not above the ground plane")
        checked.append((left, right, bottom, top))
    for first in range(len(checked)):
        for second in range(first + 1, len(checked)):
            a, b = checked[first], checked[second]
            if a[0] <= b[1] and b[0] <= a[1] and a[2] <= b[3] and b[2] <= a[3]:
                raise FieldError(f"conductors {first} and {second} touch or overlap; draw them as one")
    return checked


def grid(conductors, layers, step=STEP, growth=GROWTH, extent=EXTENT, half_width=None):
    """The grid lines along x and y of a cross-section, checked; see capacitance_per_um."""
    conductors = _check_conductors(conductors)
    layers = _check_layers(layers)
    step = _number("step", step, 0.0)
    growth = _number("growth", growth, 1.0)
    extent = _number("extent", extent, 0.0)
    edges = [c[0] for c in conductors] + [c[1] for c in conductors]
    heights = [c[2] for c in conductors] + [c[3] for c in conductors]
    size = max(max(edges) - min(edges), max(heights))
    middle = (max(edges) + min(edges)) / 2
    reach = extent * size if half_width is None else _number("half_width", half_width, 0.0)
    if min(edges) < middle - reach - 1e-9 or max(edges) > middle + reach + 1e-9:
        raise FieldError(f"a conductor reaches past the open sides at {reach:g} um from the middle")
    interfaces = [value for layer in layers for value in layer[:2]]
    ceiling = max(max(heights), layers[-1][1]) + extent * size
    return (axis(edges, middle - reach, middle + reach, step, growth),
            axis(heights + interfaces, 0.0, ceiling, step, growth))


def capacitance_per_um(conductors, layers, step=STEP, growth=GROWTH, extent=EXTENT, half_width=None,
                       node_limit=NODE_LIMIT):
    """Capacitance in F per um of the conductors, all at one potential, to the ground plane at y = 0.

    conductors are (left, right, bottom, top) in um, a conductor of no height being a strip of no
    thickness; layers are (bottom, top, relative permittivity) from the ground plane up, and above
    the top layer is air. half_width puts the open sides at that distance from the structure's
    middle instead of extent times its size.
    """
    x, y = grid(conductors, layers, step, growth, extent, half_width)
    conductors, layers = _check_conductors(conductors), _check_layers(layers)
    if len(x) * len(y) > node_limit:
        raise FieldError(f"the grid would take {len(x) * len(y)} nodes, over the limit of {node_limit}")
    permittivity = np.full((len(y) - 1, len(x) - 1), AIR_PERMITTIVITY)
    middles = (y[:-1] + y[1:]) / 2
    for bottom, top, value in layers:
        permittivity[(middles > bottom) & (middles < top), :] = value
    fixed = np.zeros((len(y), len(x)), dtype=bool)
    potential = np.zeros((len(y), len(x)))
    # grid lines lie on a 1 pm grid
    tolerance = 1e-6
    for left, right, bottom, top in conductors:
        columns = (x >= left - tolerance) & (x <= right + tolerance)
        rows = (y >= bottom - tolerance) & (y <= top + tolerance)
        inside = np.outer(rows, columns)
        fixed |= inside
        potential[inside] = 1.0
    fixed[0, :] = True
    potential[0, :] = 0.0
    return _energy(x, y, permittivity * VACUUM_PERMITTIVITY * 1e-6, fixed, potential)


def _energy(x, y, permittivity, fixed, potential):
    """The field energy at 1 V of the links between grid nodes, with the free nodes solved."""
    width, height = np.diff(x), np.diff(y)
    index = np.arange(len(x) * len(y)).reshape(len(y), len(x))
    # a link along x carries half of the cell above it and half of the cell below it
    along_x = np.zeros((len(y), len(x) - 1))
    along_x[:-1, :] += permittivity * height[:, None] / 2
    along_x[1:, :] += permittivity * height[:, None] / 2
    along_x /= width[None, :]
    along_y = np.zeros((len(y) - 1, len(x)))
    along_y[:, :-1] += permittivity * width[None, :] / 2
    along_y[:, 1:] += permittivity * width[None, :] / 2
    along_y /= height[:, None]
    first = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
    second = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
    conductance = np.concatenate([along_x.ravel(), along_y.ravel()])
    count = len(x) * len(y)
    matrix = sparse.coo_matrix(
        (np.concatenate([conductance, conductance, -conductance, -conductance]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(count, count)).tocsr()
    known = fixed.ravel()
    free = ~known
    values = potential.ravel().copy()
    system = matrix[free][:, free].tocsc()
    values[free] = linalg.spsolve(system, -(matrix[free][:, known] @ values[known]))
    if not np.all(np.isfinite(values)):
        raise FieldError("the field solution is not finite")
    return float(np.sum(conductance * (values[first] - values[second]) ** 2))


def stack_layers(metal, rows=STACK_UNDER_TOPMETAL2, cover=True):
    """The layers of a top metal's cross-section, the metal's underside and its thickness, in um.

    Below the metal are the rows of section 2.16 under it, every metal level as oxide; the metal's
    own level and, for TopMetal1, the rows up to TopMetal2's top are oxide; over them lies the
    passivation, or air where cover is false.
    """
    if metal not in TOP_METAL_THICKNESS:
        raise FieldError(f"{metal!r} is not one of {', '.join(sorted(TOP_METAL_THICKNESS))}")
    layers, height = [], 0.0
    below = [row for row in rows if metal == "TopMetal2" or row[0] not in ABOVE_TOPMETAL1]
    for name, thickness, kind in reversed(below):
        thickness = _number(f"{name} thickness", thickness, 0.0)
        value = FIELD_OXIDE_PERMITTIVITY if kind == "field oxide" else OXIDE_PERMITTIVITY
        layers.append((height, height + thickness, value))
        height += thickness
    # oxide up to TopMetal2's top, over TopMetal1 too where no TopMetal2 covers it
    top = sum(row[1] for row in rows) + TOP_METAL_THICKNESS["TopMetal2"]
    layers.append((height, top, OXIDE_PERMITTIVITY))
    if cover:
        for _, thickness, value in PASSIVATION:
            layers.append((top, top + thickness, value))
            top += thickness
    return layers, height, TOP_METAL_THICKNESS[metal]


def band_capacitance_per_um(turns, width, gap, metal="TopMetal2", rows=STACK_UNDER_TOPMETAL2, cover=True,
                            step=STEP):
    """Capacitance in F per um of a band of turns of one width, gap apart, on a top metal."""
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise FieldError(f"turns: {turns!r} is not a whole number of at least 1")
    width = _number("width", width, 0.0)
    if turns > 1:
        gap = _number("gap", gap, 0.0)
    else:
        gap = 0.0
    layers, height, thickness = stack_layers(metal, rows, cover)
    conductors = [(turn * (width + gap), turn * (width + gap) + width, height, height + thickness)
                  for turn in range(turns)]
    return capacitance_per_um(conductors, layers, step=step)


def coil_capacitance_f(turns, width, gap, band_length, tap_length=0.0, topmetal1_length=0.0,
                       rows=STACK_UNDER_TOPMETAL2, cover=True, step=STEP):
    """The coil's oxide capacitance: band, tap stub and uncovered TopMetal1, each per um times its length."""
    band_length = _number("band_length", band_length, 0.0)
    tap_length = _number("tap_length", tap_length, 0.0, strict=False)
    topmetal1_length = _number("topmetal1_length", topmetal1_length, 0.0, strict=False)
    total = band_length * band_capacitance_per_um(turns, width, gap, "TopMetal2", rows, cover, step)
    if tap_length:
        total += tap_length * band_capacitance_per_um(1, width, 0.0, "TopMetal2", rows, cover, step)
    if topmetal1_length:
        total += topmetal1_length * band_capacitance_per_um(1, width, 0.0, "TopMetal1", rows, cover, step)
    return total


def coil_figures(pcell, w, s, d, nr, cover=True):
    """The field solution of a coil with the drawn lengths of the inductor model's geometry."""
    shape = inductor_model.geometry(pcell, w, s, d, nr)
    width, turns = shape["width"], shape["turns"]
    band = band_capacitance_per_um(turns, width, shape["pitch"] - width, cover=cover)
    total = coil_capacitance_f(turns, width, shape["pitch"] - width, shape["TopMetal2"] / turns, shape["tap"],
                               shape["topmetal1_exposed_area"] / width, cover=cover)
    return {"band_f_per_um": band, "band_length": shape["TopMetal2"] / turns, "oxide_f": total}


def main(argv=None):
    parser = argparse.ArgumentParser(description="oxide capacitance of a coil by a 2D field solution")
    parser.add_argument("--coil", type=inductor_model.coil_argument, action="append", required=True,
                        help="pcell,w,s,d,turns (um)")
    parser.add_argument("--no-cover", action="store_true", help="air over TopMetal2 instead of the passivation")
    args = parser.parse_args(argv)
    try:
        for coil in args.coil:
            found = coil_figures(*coil, cover=not args.no_cover)
            model = inductor_model.oxide_capacitance_f(*coil)
            print(f"{coil[0]} w={coil[1]:g} s={coil[2]:g} d={coil[3]:g} nr_r={coil[4]}: "
                  f"band {found['band_f_per_um'] * 1e18:.2f} aF/um over {found['band_length']:.1f} um, "
                  f"C_ox {found['oxide_f'] * 1e15:.2f} fF, model {model * 1e15:.2f} fF "
                  f"({model / found['oxide_f']:.3f})")
    except (FieldError, inductor_model.ModelError) as error:
        print(f"oxide field: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
