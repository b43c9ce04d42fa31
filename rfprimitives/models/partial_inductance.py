"""Partial self and mutual inductances of straight coil segments, and the segments of drawn coils.

A coil is read from its layout as the centre lines of its TopMetal2 turns and
TopMetal1 underpasses, ordered along the current path from LA to LB, and cut
at the centre tap LC of an inductor3 into the halves LSA and LSB. The
inductance of a path is the sum of the partial self inductances of its
segments and the partial mutual inductances of every pair (Ruehli), and the
mutual inductance of two paths is the sum over all pairs of their segments,
signed by the directions of the currents. A positive mutual inductance means
that a current into LA of one coil drives the LA end of the other positive,
which is the sense of a positive coupling factor on elements written from LA
to LB.

Segment pairs are summed as filaments (Neumann's formula in the closed form of
Campbell and Grover, any angle and offset), each segment split across its
width into Gauss-Legendre filaments that meet the next segment's filaments on
the mitre line. The self term of a segment is the partial self inductance of
a rectangular bar, integrated over its cross-section.
"""
import argparse
import functools
import heapq
import math
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
from scipy import integrate

from rfprimitives.layout import files, kit

MU0 = 4e-7 * math.pi

# gds layer, datatype
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)
IND_TEXT = (27, 25)
TEXT = (63, 0)
METALS = {TOPMETAL2: "TopMetal2", TOPMETAL1: "TopMetal1"}

# SG13G2 Process Specification, section 2.16 (um): TILD0 + TMET1 + 4 x (TILDn + TMETn) + TILDTM1
# puts the bottom of TopMetal1 6.03 um above Activ, TTM1 2.0, TILTM2 2.8, TTM2 3.0
THICKNESS = {"TopMetal1": 2.0, "TopMetal2": 3.0}
HEIGHT = {"TopMetal1": 6.03 + 1.0, "TopMetal2": 6.03 + 2.0 + 2.8 + 1.5}

# the gds property number that holds a coil instance's name in a placed layout
NAME_PROPERTY = 1
# the name of a coil whose instance carries none, as the schematic writes a lone coil
DEFAULT_NAME = "XL1"

# Mohan et al., current-sheet approximation, octagonal coefficients
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)

# how far above or below its marker the PCell's parameter label may lie, in um
LABEL_REACH = 1000.0
# the label that the PCell writes for LVS, with its parameters in um
PARAMETER_LABEL = re.compile(r"width=([0-9.]+)\s+space=([0-9.]+)\s+diameter=([0-9.]+)\s+turns=([0-9]+)")

# squared sines of the angle between filaments: parallel below the first, numerical up to the second
NEARLY_PARALLEL = (1e-20, 1e-4)
# nearly parallel filaments further apart than this share of their summed lengths take a fixed rule of so many nodes
APART = 0.02
OUTER_NODES = 64

# filaments across each segment's width
NODES = 4

# a band whose rebuilt outline differs from the drawn one by more than this share of its area is refused
BAND_TOLERANCE = 0.002


class CoilError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    """A straight bar along its centre line, in um, carrying current from start to end."""
    start: tuple
    end: tuple
    width: float
    layer: str

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def thickness(self):
        return THICKNESS[self.layer]


@dataclass
class Coil:
    """One drawn coil: its series elements in current order, LA to LB."""
    name: str
    pcell: str
    terminals: dict
    elements: dict
    diameters: tuple = field(default=None)
    parameters: dict = field(default=None)
    centre: tuple = field(default=None)

    @property
    def segments(self):
        return [segment for name in self.elements for segment in self.elements[name]]

    def placed(self, x=0.0, y=0.0, angle=0.0, mirror=False, name=None):
        """A copy mirrored at the x axis first if asked, then turned by angle degrees and moved by x, y."""
        trans = db.DCplxTrans(1.0, angle, mirror, x, y)

        def moved(point):
            moved_point = trans * db.DPoint(point[0], point[1])
            return (moved_point.x, moved_point.y) + tuple(point[2:])

        elements = {key: [Segment(moved(s.start), moved(s.end), s.width, s.layer) for s in value]
                    for key, value in self.elements.items()}
        terminals = {key: moved(value) for key, value in self.terminals.items()}
        centre = moved(self.centre) if self.centre else None
        return Coil(name or self.name, self.pcell, terminals, elements, self.diameters, self.parameters, centre)


# partial inductances

def _log_sum(a, r, rest):
    """ln(a + r) for r >= |a|, where r^2 - a^2 = rest, without cancellation for negative a."""
    tiny = 1e-300
    direct = np.log(np.maximum(a + r, tiny))
    folded = np.log(np.maximum(rest, tiny) / np.maximum(r - a, tiny))
    return np.where(a >= 0, direct, folded)


def _corner(s, t, c, sin2, d):
    """The double antiderivative of 1/r for two lines at cos c and distance d, from their common normal."""
    r = np.sqrt(np.maximum(s * s + t * t - 2 * s * t * c + d * d, 0.0))
    first = np.where(s == 0, 0.0, s * _log_sum(t - s * c, r, s * s * sin2 + d * d))
    second = np.where(t == 0, 0.0, t * _log_sum(s - t * c, r, t * t * sin2 + d * d))
    sine = np.sqrt(sin2)
    safe = np.where(d > 0, d, 1.0)
    third = np.where(d > 0, -(safe / sine) * np.arctan2(c * d * d + s * t * sin2, safe * r * sine), 0.0)
    return first + second + third


def _along(x, d):
    """The double antiderivative of 1/r along two parallel lines at distance d; at d = 0 for lines that do not overlap."""
    absolute = np.abs(x)
    with np.errstate(divide="ignore", invalid="ignore"):
        # the |x| ln(2 / d) that the limit adds cancels between the corners of lines that do not overlap
        touching = np.where(absolute > 0, absolute * np.log(np.where(absolute > 0, absolute, 1.0)) - absolute, 0.0)
        safe = np.where(d > 0, d, 1.0)
        apart = x * np.arcsinh(x / safe) - np.sqrt(x * x + d * d)
    return np.where(d > 0, apart, touching)


def _point_to_segment(point, q0, q1):
    """The integral of dt / r from points (..., 3) along straight filaments, in closed form."""
    run = q1 - q0
    length = np.linalg.norm(run, axis=-1)
    along = np.sum((point - q0) * run, axis=-1) / length
    near, far = np.linalg.norm(point - q0, axis=-1), np.linalg.norm(point - q1, axis=-1)
    rest = np.maximum(near * near - along * along, 0.0)
    return _log_sum(length - along, far, rest) - _log_sum(-along, near, rest)


def _gap(p0, p1, q0, q1):
    """The least distance between two filaments that do not cross, from their ends."""
    def to_segment(point, a, b):
        run = b - a
        t = np.clip(np.sum((point - a) * run, axis=-1) / np.sum(run * run, axis=-1), 0.0, 1.0)
        return np.linalg.norm(point - a - t[..., None] * run, axis=-1)
    return np.minimum.reduce([to_segment(p0, q0, q1), to_segment(p1, q0, q1),
                              to_segment(q0, p0, p1), to_segment(q1, p0, p1)])


def _numerical(p0, p1, q0, q1):
    """The Neumann integral with the inner integral in closed form and the outer one by quadrature.

    Filaments apart by more than APART of their lengths take a fixed Gauss-Legendre rule, closer ones an
    adaptive rule, since the inner integral then turns sharply near the other filament's ends.
    """
    run = p1 - p0
    length = np.linalg.norm(run, axis=-1)
    cosine = np.sum(run * (q1 - q0), axis=-1) / (length * np.linalg.norm(q1 - q0, axis=-1))
    value = np.empty(length.shape)
    apart = _gap(p0, p1, q0, q1) > APART * (length + np.linalg.norm(q1 - q0, axis=-1))
    nodes, weights = np.polynomial.legendre.leggauss(OUTER_NODES)
    nodes, weights = (nodes + 1) / 2, weights / 2
    if np.any(apart):
        points = p0[apart][:, None, :] + nodes[None, :, None] * run[apart][:, None, :]
        inner = _point_to_segment(points, q0[apart][:, None, :], q1[apart][:, None, :])
        value[apart] = inner @ weights
    for index in np.nonzero(~apart)[0]:
        value[index], _ = integrate.quad(
            lambda s: float(_point_to_segment(p0[index] + s * run[index], q0[index], q1[index])), 0.0, 1.0,
            epsabs=0, epsrel=1e-11, limit=200)
    return cosine * length * value


def neumann(p0, p1, q0, q1):
    """The integral of dl.dm / r over two straight filaments (um), in closed form; arrays broadcast.

    Lines within about 0.01 rad of parallel but not parallel are integrated numerically, since the closed form
    then subtracts terms of the size of the distance to the common normal's feet, far along both lines.
    """
    p0, p1, q0, q1 = (np.asarray(value, dtype=float) for value in (p0, p1, q0, q1))
    p0, p1, q0, q1 = np.broadcast_arrays(p0, p1, q0, q1)
    value = _closed(p0, p1, q0, q1)
    dp, dq = p1 - p0, q1 - q0
    cross = np.sum(np.cross(dp, dq) ** 2, axis=-1)
    sizes = np.sum(dp * dp, axis=-1) * np.sum(dq * dq, axis=-1)
    nearly = (cross > NEARLY_PARALLEL[0] * sizes) & (cross < NEARLY_PARALLEL[1] * sizes)
    if np.any(nearly):
        value = np.array(value, dtype=float)
        value[nearly] = _numerical(p0[nearly], p1[nearly], q0[nearly], q1[nearly])
    return value


def _closed(p0, p1, q0, q1):
    dp, dq = p1 - p0, q1 - q0
    length_p = np.linalg.norm(dp, axis=-1)
    length_q = np.linalg.norm(dq, axis=-1)
    u = dp / length_p[..., None]
    v = dq / length_q[..., None]
    c = np.clip(np.sum(u * v, axis=-1), -1.0, 1.0)
    # from the cross product, since 1 - c^2 loses the angle of nearly parallel lines
    sin2 = np.sum(np.cross(u, v) ** 2, axis=-1)
    w0 = p0 - q0
    wu = np.sum(w0 * u, axis=-1)
    wv = np.sum(w0 * v, axis=-1)
    parallel = sin2 <= NEARLY_PARALLEL[0]

    # lines at an angle, from the feet of their common normal
    denominator = np.where(parallel, 1.0, sin2)
    s_foot = (c * wv - wu) / denominator
    t_foot = wv + c * s_foot
    gap = w0 + s_foot[..., None] * u - t_foot[..., None] * v
    d = np.linalg.norm(gap, axis=-1)
    s0, s1 = -s_foot, length_p - s_foot
    t0, t1 = -t_foot, length_q - t_foot
    safe_sin2 = np.where(parallel, 1.0, sin2)
    skew = (_corner(s1, t1, c, safe_sin2, d) - _corner(s0, t1, c, safe_sin2, d)
            - _corner(s1, t0, c, safe_sin2, d) + _corner(s0, t0, c, safe_sin2, d))
    skew = c * skew

    # parallel lines, both measured along u; sign is +1 alike and -1 opposed
    sign = np.where(c >= 0, 1.0, -1.0)
    axial = -wu
    b0 = np.where(sign > 0, axial, axial - length_q)
    b1 = b0 + length_q
    across = np.sqrt(np.maximum(np.sum(w0 * w0, axis=-1) - wu * wu, 0.0))
    across = np.where(across < 1e-9, 0.0, across)
    along = (_along(length_p - b0, across) - _along(length_p - b1, across)
             - _along(0 - b0, across) + _along(0 - b1, across))
    along = sign * along
    return np.where(parallel, along, skew)


def filament_mutual_h(p0, p1, q0, q1):
    """Partial mutual inductance of two straight filaments given in um, in henries."""
    return MU0 / (4 * math.pi) * 1e-6 * neumann(p0, p1, q0, q1)


def parallel_filaments_h(length, distance):
    """Grover's mutual inductance of two equal parallel filaments side by side, lengths in um."""
    l, d = length * 1e-6, distance * 1e-6
    return MU0 / (2 * math.pi) * (l * math.asinh(l / d) - math.sqrt(l * l + d * d) + d)


@functools.lru_cache(maxsize=4096)
def _bar_self(length, width, thickness):
    def filaments(y, x):
        rho = math.hypot(x, y)
        if rho == 0:
            return 0.0
        return (width - x) * (thickness - y) * (length * math.asinh(length / rho)
                                                 - math.sqrt(length * length + rho * rho) + rho)
    value, _ = integrate.dblquad(filaments, 0, width, 0, thickness, epsabs=0, epsrel=1e-8)
    return MU0 / (2 * math.pi) * 1e-6 * 4 * value / (width * width * thickness * thickness)


def bar_self_h(length, width, thickness):
    """Partial self inductance of a straight rectangular bar with uniform current, in henries; sizes in um."""
    if not (length > 0 and width > 0 and thickness > 0):
        raise CoilError(f"bar of {length} by {width} by {thickness} um has no size")
    return _bar_self(round(length, 6), round(width, 6), round(thickness, 6))


def _normal(segment):
    dx, dy = segment.end[0] - segment.start[0], segment.end[1] - segment.start[1]
    size = math.hypot(dx, dy)
    return np.array([-dy / size, dx / size])


def _joined(first, second):
    return math.dist(first.end[:2], second.start[:2]) < 1e-6


def _mitre(before, after):
    """The offset of a filament per unit of its distance from the centre, where two segments meet."""
    a, b = _normal(before), _normal(after)
    dot = float(a @ b)
    # a turn sharper than about 110 degrees keeps its own normal
    if dot < -0.35:
        return b
    return (a + b) / (1.0 + dot)


def filaments(segments, nodes=NODES):
    """Starts, ends, weights and segment indices of the Gauss-Legendre filaments of a path."""
    if not segments:
        raise CoilError("a path without segments")
    points, weights = np.polynomial.legendre.leggauss(nodes)
    weights = weights / 2.0
    starts, ends, share, index = [], [], [], []
    for number, segment in enumerate(segments):
        if segment.length <= 0:
            raise CoilError(f"segment {number} has no length")
        own = _normal(segment)
        before = segments[number - 1] if number > 0 and _joined(segments[number - 1], segment) else None
        after = segments[number + 1] if number + 1 < len(segments) and _joined(segment, segments[number + 1]) else None
        at_start = _mitre(before, segment) if before else own
        at_end = _mitre(segment, after) if after else own
        for point, weight in zip(points, weights):
            offset = point * segment.width / 2.0
            start = np.array(segment.start, dtype=float)
            end = np.array(segment.end, dtype=float)
            start[:2] += offset * at_start
            end[:2] += offset * at_end
            starts.append(start)
            ends.append(end)
            share.append(weight)
            index.append(number)
    return np.array(starts), np.array(ends), np.array(share), np.array(index)


def _pairs(first, second):
    starts_a, ends_a, weights_a, _ = first
    starts_b, ends_b, weights_b, _ = second
    values = filament_mutual_h(starts_a[:, None, :], ends_a[:, None, :], starts_b[None, :, :], ends_b[None, :, :])
    return values * weights_a[:, None] * weights_b[None, :]


def inductance_h(segments, nodes=NODES):
    """Inductance of one path: its segments' self terms and every pair's mutual term, in henries."""
    own = filaments(segments, nodes)
    values = _pairs(own, own)
    index = own[3]
    values[index[:, None] == index[None, :]] = 0.0
    self_terms = sum(bar_self_h(s.length, s.width, s.thickness) for s in segments)
    return float(self_terms + values.sum())


def mutual_h(first, second, nodes=NODES):
    """Signed mutual inductance of two paths, each taken in its current direction, in henries."""
    return float(_pairs(filaments(first, nodes), filaments(second, nodes)).sum())


def coupling(first, second, nodes=NODES):
    """The coupling factor M / sqrt(L1 L2) of two paths, signed."""
    return mutual_h(first, second, nodes) / math.sqrt(inductance_h(first, nodes) * inductance_h(second, nodes))


def current_sheet_h(inner_um, outer_um, turns, coefficients=CURRENT_SHEET):
    """Mohan's current-sheet inductance of a planar spiral, diameters in um, in henries."""
    if not 0 < inner_um < outer_um:
        raise CoilError(f"diameters {inner_um} and {outer_um} um are not an inner and an outer diameter")
    c1, c2, c3, c4 = coefficients
    average = (inner_um + outer_um) / 2.0 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return MU0 * turns * turns * average * c1 / 2.0 * (math.log(c2 / fill) + c3 * fill + c4 * fill * fill)


# segments from a layout

def _layer(layout, pair):
    return layout.find_layer(pair[0], pair[1])


def _points(polygon, dbu):
    return [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]


def _mitred_outline(centre, width):
    """The outline of a band of the given width along a centre polyline, with mitred corners."""
    segments = [Segment(centre[i] + (0.0,), centre[i + 1] + (0.0,), width, "TopMetal2")
                for i in range(len(centre) - 1)]
    left, right = [], []
    for number, segment in enumerate(segments):
        before = segments[number - 1] if number > 0 else None
        at_start = _mitre(before, segment) if before else _normal(segment)
        point = np.array(centre[number])
        left.append(point + width / 2 * at_start)
        right.append(point - width / 2 * at_start)
    end = np.array(centre[-1])
    normal = _normal(segments[-1])
    left.append(end + width / 2 * normal)
    right.append(end - width / 2 * normal)
    return left + right[::-1]


def _region(points, dbu):
    return db.Region(db.Polygon([db.Point(round(x / dbu), round(y / dbu)) for x, y in points]))


def _simplified(centre):
    """A centre polyline without repeated points or straight-through vertices."""
    kept = []
    for point in centre:
        if kept and math.dist(kept[-1], point) < 1e-6:
            continue
        kept.append(point)
    changed = True
    while changed and len(kept) > 2:
        changed = False
        for i in range(1, len(kept) - 1):
            a, b, c = kept[i - 1], kept[i], kept[i + 1]
            cross = (b[0] - a[0]) * (c[1] - b[1]) - (b[1] - a[1]) * (c[0] - b[0])
            dot = (b[0] - a[0]) * (c[0] - b[0]) + (b[1] - a[1]) * (c[1] - b[1])
            if abs(cross) <= 1e-9 * max(1.0, math.dist(a, b) * math.dist(b, c)) and dot > 0:
                del kept[i]
                changed = True
                break
    return kept


def band(polygon, dbu):
    """The centre line and width of a drawn band of constant width, end caps across it; None if it is none."""
    points = _points(polygon, dbu)
    count = len(points)
    if polygon.holes() or count < 4 or count % 2:
        return None
    half = count // 2
    area = polygon.area() * dbu * dbu
    drawn = db.Region(polygon)
    best = None
    for first in range(half):
        side = [points[(first + 1 + j) % count] for j in range(half)]
        other = [points[(first - j) % count] for j in range(half)]
        caps = (math.dist(side[0], other[0]), math.dist(side[-1], other[-1]))
        width = sum(caps) / 2.0
        if width <= 0 or abs(caps[0] - caps[1]) > 0.01 * width + 2 * dbu:
            continue
        centre = _simplified([((a[0] + b[0]) / 2, (a[1] + b[1]) / 2) for a, b in zip(side, other)])
        if len(centre) < 2:
            continue
        rebuilt = _region(_mitred_outline(centre, width), dbu)
        difference = (rebuilt ^ drawn).area() * dbu * dbu
        # a box reads along its longer side
        if best is None or (difference, width) < (best[0], best[2]):
            best = (difference, centre, width)
    if best is None or best[0] > BAND_TOLERANCE * area:
        return None
    return best[1], best[2]


@dataclass
class _Piece:
    layer: str
    region: db.Region
    centre: list
    width: float


def _piece_name(piece):
    x, y = piece.centre[0]
    return f"{piece.layer} band at {x:.3f}, {y:.3f} um"


def _project(centre, point):
    """The nearest point of a polyline, its segment index and distance."""
    best = None
    for i in range(len(centre) - 1):
        a, b = np.array(centre[i]), np.array(centre[i + 1])
        run = b - a
        t = float(np.clip((np.array(point) - a) @ run / (run @ run), 0.0, 1.0))
        foot = a + t * run
        distance = float(np.linalg.norm(np.array(point) - foot))
        if best is None or distance < best[2]:
            best = ((float(foot[0]), float(foot[1])), i, distance)
    return best


def _meeting(first, second):
    """The point where the centre lines of two connected pieces join."""
    best = None
    for i in range(len(first.centre) - 1):
        a0, a1 = np.array(first.centre[i]), np.array(first.centre[i + 1])
        for j in range(len(second.centre) - 1):
            b0, b1 = np.array(second.centre[j]), np.array(second.centre[j + 1])
            da, db_ = a1 - a0, b1 - b0
            la, lb = np.linalg.norm(da), np.linalg.norm(db_)
            ua, ub = da / la, db_ / lb
            cross = ua[0] * ub[1] - ua[1] * ub[0]
            if abs(cross) > 1e-6:
                t = ((b0 - a0)[0] * ub[1] - (b0 - a0)[1] * ub[0]) / cross
                point = a0 + t * ua
                beyond_a = max(0.0, -t, t - la)
                s = float((point - b0) @ ub)
                beyond_b = max(0.0, -s, s - lb)
            else:
                offset = b0 - a0
                if abs(offset[0] * ua[1] - offset[1] * ua[0]) > 1e-3:
                    continue
                ends = sorted([float((b0 - a0) @ ua), float((b1 - a0) @ ua)])
                low, high = max(0.0, ends[0]), min(la, ends[1])
                point = a0 + (low + high) / 2.0 * ua
                beyond_a = beyond_b = max(0.0, low - high)
            if beyond_a > second.width / 2 + 1e-3 or beyond_b > first.width / 2 + 1e-3:
                continue
            score = beyond_a + beyond_b
            if best is None or score < best[0]:
                best = (score, (float(point[0]), float(point[1])))
    return None if best is None else best[1]


def _key(point):
    return (round(point[0], 4), round(point[1], 4))


class _Graph:
    def __init__(self):
        self.edges = {}

    def add(self, a, b, piece):
        if math.dist(a, b) < 1e-6:
            return
        self.edges.setdefault(_key(a), {})[_key(b)] = (piece, a, b)
        self.edges.setdefault(_key(b), {})[_key(a)] = (piece, b, a)

    def path(self, start, goal):
        """The shortest path as a list of (piece, from, to); None without one."""
        start, goal = _key(start), _key(goal)
        queue = [(0.0, start)]
        distance = {start: 0.0}
        previous = {}
        while queue:
            length, node = heapq.heappop(queue)
            if node == goal:
                break
            if length > distance.get(node, math.inf):
                continue
            for other, (piece, a, b) in self.edges.get(node, {}).items():
                total = length + math.dist(a, b)
                if total < distance.get(other, math.inf) - 1e-12:
                    distance[other] = total
                    previous[other] = node
                    heapq.heappush(queue, (total, other))
        if goal not in distance:
            return None
        steps = []
        node = goal
        while node != start:
            before = previous[node]
            steps.append(self.edges[before][node])
            node = before
        return steps[::-1]


def _segments(steps):
    """Segments from graph steps, with straight runs on one layer and width merged."""
    found = []
    for piece, a, b in steps:
        segment = Segment(a + (HEIGHT[piece.layer],), b + (HEIGHT[piece.layer],), piece.width, piece.layer)
        if found:
            last = found[-1]
            run_a = np.subtract(last.end[:2], last.start[:2])
            run_b = np.subtract(segment.end[:2], segment.start[:2])
            cross = run_a[0] * run_b[1] - run_a[1] * run_b[0]
            if (last.layer == segment.layer and abs(last.width - segment.width) < 1e-9
                    and abs(cross) < 1e-9 * np.linalg.norm(run_a) * np.linalg.norm(run_b) and run_a @ run_b > 0
                    and _joined(last, segment)):
                found[-1] = Segment(last.start, segment.end, last.width, last.layer)
                continue
        found.append(segment)
    return found


def _coil(name, marker, metal, vias, labels, dbu):
    """One coil from the shapes inside its IND marker, all in top-cell coordinates."""
    outline = db.Region(marker)
    centre = marker.bbox().center()
    where = f"coil {name} at {centre.x * dbu:.3f}, {centre.y * dbu:.3f} um"
    pieces = []
    for layer, polygons in metal.items():
        for polygon in polygons:
            for clipped in (db.Region(polygon) & outline).each():
                found = band(clipped, dbu)
                if found is None:
                    x, y = clipped.bbox().center().x * dbu, clipped.bbox().center().y * dbu
                    raise CoilError(f"{where}: {layer} shape at {x:.3f}, {y:.3f} um is not a band of one width")
                pieces.append(_Piece(layer, db.Region(clipped), found[0], found[1]))
    if not pieces:
        raise CoilError(f"{where}: no TopMetal2 or TopMetal1 inside the IND marker")
    for terminal in ("LA", "LB"):
        if terminal not in labels:
            raise CoilError(f"{where}: no {terminal} label on IND text")
    graph = _Graph()
    splits = {id(piece): [] for piece in pieces}
    links = []
    for i, first in enumerate(pieces):
        for second in pieces[i + 1:]:
            if first.layer == second.layer:
                joined = not (first.region.sized(1) & second.region).is_empty()
            else:
                joined = not ((first.region & second.region) & vias).is_empty()
            if not joined:
                continue
            point = _meeting(first, second)
            if point is None:
                raise CoilError(f"{where}: {_piece_name(first)} and {_piece_name(second)} touch "
                                f"but their centre lines do not meet")
            links.append((first, second, point))
    terminals = {}
    for terminal, spot in labels.items():
        dot = db.Region(db.Box(round(spot[0] / dbu) - 1, round(spot[1] / dbu) - 1,
                               round(spot[0] / dbu) + 1, round(spot[1] / dbu) + 1))
        holding = [piece for piece in pieces if not (piece.region & dot).is_empty()]
        if not holding:
            raise CoilError(f"{where}: the {terminal} label lies on no coil metal")
        piece = min(holding, key=lambda p: _project(p.centre, spot)[2])
        foot = _project(piece.centre, spot)[0]
        splits[id(piece)].append(foot)
        terminals[terminal] = foot
    for first, second, point in links:
        for piece in (first, second):
            foot = _project(piece.centre, point)[0]
            splits[id(piece)].append(foot)
            graph.add(foot, point, piece)
    for piece in pieces:
        line = list(piece.centre)
        for foot in splits[id(piece)]:
            _, index, _ = _project(line, foot)
            if all(math.dist(foot, p) > 1e-6 for p in line):
                line.insert(index + 1, foot)
        for a, b in zip(line, line[1:]):
            graph.add(a, b, piece)
    steps = graph.path(terminals["LA"], terminals["LB"])
    if steps is None:
        raise CoilError(f"{where}: no path from LA to LB along the coil metal")
    used = {id(piece) for piece, _, _ in steps}
    elements = {}
    if "LC" in labels:
        tap_steps = graph.path(terminals["LC"], terminals["LA"])
        if tap_steps is None:
            raise CoilError(f"{where}: no path from LC to the turns")
        used |= {id(piece) for piece, _, _ in tap_steps}
        on_path = {_key(terminals["LA"])} | {_key(b) for _, _, b in steps}
        tap = next((a for _, a, _ in tap_steps if _key(a) in on_path), None)
        cut = next((n for n, (_, _, b) in enumerate(steps) if _key(b) == _key(tap)), None)
        if tap is None or cut is None or cut + 1 >= len(steps):
            raise CoilError(f"{where}: the centre tap does not meet the path between LA and LB")
        elements["LSA"] = _segments(steps[:cut + 1])
        elements["LSB"] = _segments(steps[cut + 1:])
        pcell = "inductor3"
    else:
        elements["LS"] = _segments(steps)
        pcell = "inductor2"
    unused = [piece for piece in pieces if id(piece) not in used]
    if unused:
        raise CoilError(f"{where}: {_piece_name(unused[0])} is not on the path between the terminals")
    return Coil(name, pcell, terminals, elements, centre=(centre.x * dbu, centre.y * dbu))


def _name(path):
    names = [element.inst().property(NAME_PROPERTY) for element in path]
    names = [str(value) for value in names if value is not None]
    if not path or path[-1].inst().property(NAME_PROPERTY) is None:
        names.append(DEFAULT_NAME)
    return ".".join(names)


def read_coils(layout, cell):
    """Every coil under cell, one for each IND marker, named from the instances that place it."""
    dbu = layout.dbu
    marker_layer = _layer(layout, IND)
    if marker_layer is None:
        return []
    markers = []
    iterator = db.RecursiveShapeIterator(layout, cell, marker_layer)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            markers.append((_name(iterator.path()), shape.polygon.transformed(iterator.trans())))
        iterator.next()
    names = [name for name, _ in markers]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CoilError(f"coil instance name {repeated[0]} is given to more than one coil")
    coils = []
    for name, marker in markers:
        box = marker.bbox()
        metal = {}
        for pair, layer_name in METALS.items():
            metal[layer_name] = _shapes(layout, cell, pair, box)
        vias = db.Region(_shapes(layout, cell, TOPVIA2, box))
        labels = {}
        text_layer = _layer(layout, IND_TEXT)
        if text_layer is not None:
            iterator = db.RecursiveShapeIterator(layout, cell, text_layer, box)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text() and shape.text_string in ("LA", "LB", "LC"):
                    text = shape.text.transformed(iterator.trans())
                    spot = db.Point(text.x, text.y)
                    if marker.inside(spot):
                        if shape.text_string in labels:
                            raise CoilError(f"coil {name}: two {shape.text_string} labels")
                        labels[shape.text_string] = (text.x * dbu, text.y * dbu)
                iterator.next()
        coil = _coil(name, marker, metal, vias, labels, dbu)
        coil.parameters = _parameters(layout, cell, marker, name)
        coils.append(coil)
    return coils


def _parameters(layout, cell, marker, name):
    """The w, s, d and nr_r of the PCell's parameter label in the marker's box; None without one.

    The PCell puts the label on the marker's left edge at a height of its own, which for some sizes lies
    on the slanted edge's outside and for many turns round a small diameter above the marker, so the
    column of the marker's box is searched and not the marker.
    """
    layer = _layer(layout, TEXT)
    if layer is None:
        return None
    found = []
    column = label_column(marker.bbox(), layout.dbu)
    iterator = db.RecursiveShapeIterator(layout, cell, layer, column)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            match = PARAMETER_LABEL.search(shape.text_string)
            text = shape.text.transformed(iterator.trans())
            if match and column.contains(db.Point(text.x, text.y)):
                found.append({"w": float(match.group(1)), "s": float(match.group(2)),
                              "d": float(match.group(3)), "nr": int(match.group(4))})
        iterator.next()
    if len(found) > 1:
        raise CoilError(f"coil {name}: {len(found)} PCell parameter labels")
    return found[0] if found else None


def label_column(box, dbu):
    """The marker's box stretched up and down by 1 mm, where the PCell's parameter label lies."""
    reach = round(LABEL_REACH / dbu)
    return db.Box(box.left, box.bottom - reach, box.right, box.top + reach)


def _shapes(layout, cell, pair, box):
    layer = _layer(layout, pair)
    if layer is None:
        return []
    found = []
    iterator = db.RecursiveShapeIterator(layout, cell, layer, box)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            found.append(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return found


def read_gds(path, cell_name=None):
    """The coils of a GDS file's top cell, or of the named cell."""
    try:
        layout, cell = files.read_layout(path, cell_name or None)
    except files.ReadError as error:
        raise CoilError(str(error)) from None
    return read_coils(layout, cell)


def _drawn_diameters(layout, cell, coil_centre_y):
    """Inner and outer diameters across the flats, measured on the TopMetal2 turns at the coil's middle."""
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL2)))
    box = metal.bbox()
    strip = db.Region(db.Box(box.left, round(coil_centre_y / dbu) - 1, box.right, round(coil_centre_y / dbu) + 1))
    pieces = sorted((piece.bbox().left, piece.bbox().right) for piece in (metal & strip).merged().each())
    lefts = [right for left, right in pieces if right <= 0]
    rights = [left for left, right in pieces if left >= 0]
    if not lefts or not rights:
        raise CoilError("no turns across the middle of the coil")
    return ((min(rights) - max(lefts)) * dbu, box.width() * dbu)


@functools.lru_cache(maxsize=64)
def _drawn(pcell, width, spacing, diameter, turns):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = kit.coil(layout, pcell, width, spacing, diameter, turns)
    coils = read_coils(layout, cell)
    if len(coils) != 1:
        raise CoilError(f"{pcell} drew {len(coils)} coils")
    coil = coils[0]
    coil.diameters = _drawn_diameters(layout, cell, coil.centre[1])
    return coil


def drawn_coil(pcell, width, spacing, diameter, turns, name=DEFAULT_NAME):
    """A coil read from the kit's PCell as drawn at its own origin (terminals at y = 0, turns above)."""
    coil = _drawn(pcell, float(width), float(spacing), float(diameter), int(turns))
    return coil.placed(name=name)


def side_by_side(first, second, distance, mirrored=False):
    """The second coil moved so that its centre lies distance um right of the first's, mirrored about its own axis if asked."""
    if mirrored:
        turned = second.placed(angle=180.0, mirror=True)
        return turned.placed(first.centre[0] + distance - turned.centre[0], first.centre[1] - turned.centre[1])
    return second.placed(first.centre[0] + distance - second.centre[0], first.centre[1] - second.centre[1])


def _geometry(text):
    values = text.split(",")
    if len(values) != 5 or values[0] not in ("inductor2", "inductor3"):
        raise argparse.ArgumentTypeError(f"{text}: not PCELL,W,S,D,TURNS")
    try:
        return values[0], float(values[1]), float(values[2]), float(values[3]), int(values[4])
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: not PCELL,W,S,D,TURNS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="segment-sum inductance of kit coils and the coupling of two side by side")
    parser.add_argument("coils", nargs="+", type=_geometry, help="PCELL,W,S,D,TURNS in um, one or two")
    parser.add_argument("--distance", type=float, nargs="*", default=[], help="centre distances in um")
    args = parser.parse_args(argv)
    if len(args.coils) > 2 or (args.distance and len(args.coils) != 2):
        parser.error("one coil, or two with their centre distances")
    try:
        drawn = [drawn_coil(*geometry, name=f"XL{number}") for number, geometry in enumerate(args.coils, 1)]
        for geometry, coil in zip(args.coils, drawn):
            segment_sum = inductance_h(coil.segments)
            sheet = current_sheet_h(*coil.diameters, geometry[4])
            print(f"{coil.name} {','.join(str(value) for value in geometry)}: inner {coil.diameters[0]:.3f} um, "
                  f"outer {coil.diameters[1]:.3f} um, segment sum {segment_sum * 1e9:.4f} nH, "
                  f"current sheet {sheet * 1e9:.4f} nH, ratio {segment_sum / sheet:.4f}")
            for element, segments in coil.elements.items():
                print(f"  {element}: {inductance_h(segments) * 1e9:.4f} nH over {sum(s.length for s in segments):.2f} um")
        for distance in args.distance:
            for mirrored in (False, True):
                second = side_by_side(drawn[0], drawn[1], distance, mirrored)
                for name_a, segments_a in drawn[0].elements.items():
                    for name_b, segments_b in second.elements.items():
                        mutual = mutual_h(segments_a, segments_b)
                        factor = mutual / math.sqrt(inductance_h(segments_a) * inductance_h(segments_b))
                        print(f"distance {distance:g} um, {'mirrored' if mirrored else 'wound alike'}, "
                              f"{name_a} to {name_b}: M = {mutual * 1e12:.2f} pH, k = {factor:.4f}")
    except CoilError as error:
        print(f"partial_inductance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
