"""Guard ring check for SG13G2 layouts.

Reads a GDS, flattens the top cell (or a named cell) and proves each guard
ring closed on its own. Round every NMOS gate, over nBuLay, the inner ptap
ring, the NWell ring, the ntap ring in the NWell ring and the outer ptap
ring must each be closed, nested in that order. Round every PMOS gate a
closed ntap ring must lie inside the NWell that holds the gate, and a closed
outer ptap ring must go round the whole of that NWell without touching it.
Any ptap, ntap or NWell shape drawn as an open ring, round a gate or not, is
a finding that names the ring and the gap.

Every IND marker needs one Metal1 shield ring round it, cut by a single gap
of at most SHIELD_GAP, measured as the true distance between its ends;
other Metal1 nearby is no part of it. No closed loop of Activ, GatPoly or
any metal may surround the marker, on one layer or through contacts and
vias, since a closed ring round a coil is a shorted turn that no inductor
model holds. Only the coil's own TopMetal1, TopMetal2 and TopVia2 are taken
away inside the marker, so any other conductor there still closes a loop.
The tie of the ring to VSS is not judged here.

Every closed ptap and ntap ring must hold a contact within CONTACT_REACH of
each of its points. Every MIM and every rppd body (PolyRes) must lie inside a
closed ptap ring.
A cell with no gate, coil, MIM, rppd or tie ring fails.

The last line names the cell and, on a pass, counts what was proved: the
gates and the rings found round each, the coils in their shield rings, the
MIM and rppd bodies and the ptap rings that hold them, and the closed tie
rings, all of which hold their contacts.

Usage: python -m rfprimitives.checks.ring_check FILE.gds [--cell NAME]
"""

import argparse
import sys

import klayout.db as db

from rfprimitives.layout import files

# sg13g2 gds layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
MIM = (36, 0)
POLYRES = (128, 0)

LAYER_NAMES = {ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", METAL1: "Metal1", METAL2: "Metal2",
               PSD: "pSD", VIA1: "Via1", IND: "IND", VIA2: "Via2", METAL3: "Metal3", NWELL: "NWell",
               NBULAY: "nBuLay", VIA3: "Via3", METAL4: "Metal4", VIA4: "Via4", METAL5: "Metal5",
               TOPVIA1: "TopVia1", TOPMETAL1: "TopMetal1", TOPVIA2: "TopVia2", TOPMETAL2: "TopMetal2",
               MIM: "MIM", POLYRES: "PolyRes"}
GATE_LAYERS = (ACTIV, GATPOLY, PSD, IND, NWELL, NBULAY, MIM, POLYRES, CONT)
# passive devices that need a closed ptap ring round them, by the layer that marks their body
PASSIVES = {"MIM": MIM, "rppd": POLYRES}

# the coil's own metal and cuts, which the check takes away inside each IND marker
COIL_LAYERS = (TOPMETAL1, TOPMETAL2, TOPVIA2)
# conductors that must not close round a coil
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
# cut, lower conductor, upper conductor
VIAS = ((CONT, ACTIV, METAL1), (CONT, GATPOLY, METAL1), (VIA1, METAL1, METAL2),
        (VIA2, METAL2, METAL3), (VIA3, METAL3, METAL4), (VIA4, METAL4, METAL5),
        (TOPVIA1, METAL5, TOPMETAL1), (TOPVIA2, TOPMETAL1, TOPMETAL2))

# the shield is the Metal1 within this distance outside the marker bbox, um
SHIELD_BAND = 30.0
# widest shield gap, um
SHIELD_GAP = 10.0
# notches up to this many shield gaps are measured, so a gap a little too wide is named with its width
GAP_SEARCH = 3
# open pieces of one layer this close together are taken as one ring, um
OPEN_RING_JOIN = 1.0
# no stretch of a tie ring may lie further than this from a contact, um
CONTACT_REACH = 1.0


class RingCheckError(Exception):
    """The check cannot run on this input."""


def check(path, cell=None):
    """Return the list of findings for one cell of a GDS, empty on pass."""
    return run(path, cell)[0]


def run(path, cell=None):
    """Return the findings and the number of gates and passive devices checked."""
    findings, proof = survey(path, cell)
    return findings, proof.devices


class Proof:
    """What the check found on one cell, for its last line."""

    def __init__(self, cell):
        self.cell = cell
        # gates and passive bodies, whatever their findings
        self.devices = 0
        # for each gate, the number of its rings found closed
        self.gate_rings = {"NMOS": [], "PMOS": []}
        self.bodies = {name: 0 for name in PASSIVES}
        # the closed ptap rings found round the bodies, by their index
        self.body_rings = {name: set() for name in PASSIVES}
        self.coils = 0
        self.tie_rings = 0

    def passed(self):
        """The pass line."""
        parts = []
        for kind, found in self.gate_rings.items():
            for rings in sorted(set(found)):
                gates = found.count(rings)
                each = " each" if gates > 1 else ""
                parts.append(f"{counted(gates, kind + ' gate')} in {counted(rings, 'ring')}{each}")
        if self.coils:
            parts.append("1 coil in its shield ring cut once" if self.coils == 1
                         else f"{self.coils} coils in their shield rings cut once")
        for name, bodies in self.bodies.items():
            if bodies:
                rings = counted(len(self.body_rings[name]), "ptap ring")
                parts.append(f"{counted(bodies, name + ' body', name + ' bodies')} in {rings}")
        if self.tie_rings:
            parts.append(f"{counted(self.tie_rings, 'tie ring')} closed and contacted")
        return f"ring check: {self.cell} PASS: {', '.join(parts)}"

    def failed(self, findings):
        """The fail line."""
        return f"ring check: {self.cell} FAIL: {counted(len(findings), 'finding')}"


def counted(number, noun, plural=None):
    """A number with its noun, plural unless the number is one."""
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def survey(path, cell=None):
    """Return the findings for one cell of a GDS and the proof of what was checked."""
    layout, top = load(path, cell)
    where = f"{path}: cell {top.name}"
    proof = Proof(top.name)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        # the recursive iterator flattens the hierarchy
        return db.Region(top.begin_shapes_rec(index))

    layers = {layer: region(layer) for layer in GATE_LAYERS}
    activ, psd, nwell = layers[ACTIV], layers[PSD], layers[NWELL]
    gates = layers[GATPOLY] & activ
    markers = list(layers[IND].each_merged())
    passives = {name: list(layers[layer].each_merged()) for name, layer in PASSIVES.items()}

    nmos, pmos, findings = [], [], []
    for gate in gates.each_merged():
        proof.devices += 1
        shape = db.Region(gate)
        if not shape.inside(nwell).is_empty():
            pmos.append(gate)
        elif not shape.outside(nwell).outside(psd).is_empty():
            nmos.append(gate)
        else:
            findings.append(f"{where}: gate at {point(gate, layout)}: "
                            "crosses NWell or lies under pSD outside NWell")

    if nmos:
        absent = [layer for layer in (NBULAY, NWELL, PSD) if layers[layer].is_empty()]
        if absent:
            names = ", ".join(f"{LAYER_NAMES[layer]} {layer[0]}/{layer[1]}" for layer in absent)
            raise RingCheckError(f"{where}: layer {names} absent but the cell has NMOS gates")

    ptap = (activ & psd) - nwell
    ntap = (activ & nwell) - psd
    dbu = layout.dbu
    rings = {"ptap": Rings(ptap, dbu), "ntap": Rings(ntap, dbu), "NWell": Rings(nwell, dbu)}
    # inductor cells hold no gates, and a passive array holds none either
    # a closed NWell ring alone is no tie ring, and would pass with nothing proved
    drawn_rings = rings["ptap"].closed or rings["ntap"].closed or any(layer.open for layer in rings.values())
    if gates.is_empty() and not markers and not any(passives.values()) and not drawn_rings:
        return [f"{where}: no gate, coil, MIM, rppd or tie ring to check"], proof
    faults = {}
    for gate in nmos:
        target = db.Region(gate)
        if target.not_inside(layers[NBULAY]).count():
            faults.setdefault(("NMOS", "not over nBuLay"), []).append(gate)
        well_faults, closed = isolated_well_faults(target, rings)
        proof.gate_rings["NMOS"].append(closed)
        for fault in well_faults:
            faults.setdefault(("NMOS", fault), []).append(gate)
    # the kit's device NWell merges with the well of the row
    wells = nwell.merged()
    for gate in pmos:
        target = db.Region(gate)
        well_faults, closed = pmos_faults(target, wells.interacting(target), rings)
        proof.gate_rings["PMOS"].append(closed)
        for fault in well_faults:
            faults.setdefault(("PMOS", fault), []).append(gate)
    for name, bodies in passives.items():
        for body in bodies:
            proof.devices += 1
            proof.bodies[name] += 1
            _, fault, ring = ring_round(rings["ptap"], db.Region(body), "ptap ring")
            if fault:
                faults.setdefault((name, fault), []).append(body)
            else:
                proof.body_rings[name].add(ring)
    # one finding for each fault, however many devices share it
    for (kind, fault), found in faults.items():
        noun = f"{kind} gate" if kind in ("NMOS", "PMOS") else kind
        plural = f"{kind} gates" if kind in ("NMOS", "PMOS") else f"{kind} devices"
        where_found = f"{noun} at" if len(found) == 1 else f"{len(found)} {plural} from"
        findings.append(f"{where}: {where_found} {point(found[0], layout)}: {fault}")
    # a tie ring without contacts ties nothing, and neither LVS nor DRC sees it
    reach = round(CONTACT_REACH / dbu)
    for name in ("ptap", "ntap"):
        for polygon in rings[name].closed:
            proof.tie_rings += 1
            ring = db.Region(polygon)
            bare = ring - (layers[CONT] & ring).sized(reach)
            if not bare.is_empty():
                far = max(bare.each_merged(), key=lambda piece: piece.area())
                findings.append(f"{where}: {name} ring at {point(polygon, layout)} has no contact within "
                                f"{CONTACT_REACH:g} um of {point(far, layout)}")
    for name, layer in rings.items():
        for index, group in enumerate(layer.open):
            if index not in layer.reported:
                findings.append(f"{where}: {name} ring open at {gap_point(group, dbu)}")
    if markers:
        # silicided diffusion conducts whatever its implant
        conductors = {ACTIV: activ - layers[GATPOLY], GATPOLY: layers[GATPOLY]}
        conductors.update({metal: region(metal) for metal in METALS})
        cuts = {via: region(via) for via, _, _ in VIAS}
        loops = {layer: [polygon for polygon in conductor.each_merged() if polygon.holes()]
                 for layer, conductor in conductors.items()}
        right = top.bbox().right + 1
        for marker in markers:
            proof.coils += 1
            faults = [loop_fault([layer]) for layer, polygons in loops.items() if surrounds(marker, polygons)]
            faults.insert(0, shield(marker, conductors[METAL1], layers[IND], layout.dbu))
            faults.append(loop_fault(linked(marker, conductors, cuts, right)))
            # one report per fault
            faults = [fault for n, fault in enumerate(faults) if fault and fault not in faults[:n]]
            findings.extend(f"{where}: IND marker at {point(marker, layout)}: {fault}" for fault in faults)
    return findings, proof


def load(path, cell):
    """Read the GDS and return the layout and the cell to check."""
    try:
        return files.read_layout(path, cell)
    except files.ReadError as error:
        raise RingCheckError(str(error)) from None


class Rings:
    """The closed rings of one tie or well layer, and its pieces drawn as open rings."""

    def __init__(self, region, dbu):
        self.dbu = dbu
        region = region.dup()
        # a ring closed only through a corner contact is broken
        region.min_coherence = True
        polygons = list(region.each_merged())
        self.closed = [polygon for polygon in polygons if polygon.holes()]
        loose = db.Region([polygon for polygon in polygons if not polygon.holes()])
        loose.min_coherence = True
        # pieces this close together are one ring cut more than once
        reach = round(OPEN_RING_JOIN / 2 / dbu)
        self.open = []
        for group in loose.sized(reach).each_merged():
            pieces = loose.interacting(db.Region(group))
            if ring_like(pieces):
                self.open.append(pieces)
        # open rings already named in a gate's finding
        self.reported = set()


def ring_like(pieces):
    """True if pieces keep to the edge of their convex hull along at least three sides of their bbox.

    The middle must be empty, so a strip, an L or a plate is no ring, while a
    rectangle or an octagon missing a side or cut across is.
    """
    box = pieces.bbox()
    area, perimeter = pieces.area(), pieces.perimeter()
    if not area or not perimeter:
        return False
    width = round(2 * area / perimeter)
    if width <= 0 or min(box.width(), box.height()) < 3 * width:
        return False
    # the width estimate runs a little under the drawn width
    outline = db.Region(convex_hull(pieces))
    if (pieces & (outline - outline.sized(-round(width * 1.2)))).area() < 0.9 * area:
        return False
    sides = [db.Box(box.left, box.bottom, box.right, box.bottom + width),
             db.Box(box.left, box.top - width, box.right, box.top),
             db.Box(box.left, box.bottom, box.left + width, box.top),
             db.Box(box.right - width, box.bottom, box.right, box.top)]
    # an octagon's flat sides fill about 41 percent of its bbox sides
    return sum((pieces & db.Region(side)).area() >= 0.4 * side.area() for side in sides) >= 3


def gap_point(pieces, dbu):
    """Where an open ring is open: the middle of the widest stretch missing along its convex hull."""
    width = max(1, round(2 * pieces.area() / pieces.perimeter()))
    outline = db.Region(convex_hull(pieces))
    missing = (outline - outline.sized(-width)) - pieces
    # slivers along the ring's edges are not the gap
    trim = max(1, width // 4)
    opened = missing.sized(-trim).sized(trim)
    candidates = list((opened if not opened.is_empty() else missing).each_merged())
    if not candidates:
        return place(pieces.bbox().center(), dbu)
    return place(max(candidates, key=lambda polygon: polygon.area()).bbox().center(), dbu)


def convex_hull(region):
    """The convex hull of a region's outer points, by the monotone chain."""
    points = sorted({(point.x, point.y) for polygon in region.each_merged() for point in polygon.each_point_hull()})

    def chain(ordered):
        kept = []
        for point in ordered:
            while len(kept) > 1 and ((kept[-1][0] - kept[-2][0]) * (point[1] - kept[-2][1])
                                     - (kept[-1][1] - kept[-2][1]) * (point[0] - kept[-2][0])) <= 0:
                kept.pop()
            kept.append(point)
        return kept[:-1]
    return db.Polygon([db.Point(x, y) for x, y in chain(points) + chain(points[::-1])])


def encloses(polygon, target):
    """True if target lies in a hole of polygon without touching it."""
    if not polygon.holes() or not target.interacting(db.Region(polygon)).is_empty():
        return False
    return target.not_inside(holes(polygon)).is_empty()


def hull(polygon):
    """A polygon with its holes filled."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holes(polygon):
    """The holes of a polygon as a region."""
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def ring_round(rings, target, name, zone=None):
    """The zone inside the innermost ring of rings round target, the fault or None, and the ring's index or None.

    Only rings inside zone count, and with no ring at all the zone is None.
    An open ring counts where its bbox holds the target; the finding names
    where it is open. The index is that of the closed ring found in
    rings.closed.
    """
    def fits(region):
        return zone is None or region.not_inside(zone).is_empty()

    closed = [(hull(polygon), index) for index, polygon in enumerate(rings.closed)
              if encloses(polygon, target) and fits(db.Region(polygon))]
    if closed:
        inner, index = min(closed, key=lambda found: found[0].area())
        return inner, None, index
    inside = target.bbox()
    gaps = [(index, group) for index, group in enumerate(rings.open)
            if group.bbox().contains(inside.p1) and group.bbox().contains(inside.p2)
            and target.interacting(group).is_empty() and fits(group)]
    if gaps:
        index, group = min(gaps, key=lambda found: found[1].bbox().area())
        rings.reported.add(index)
        return db.Region(group.bbox()), f"{name} open at {gap_point(group, rings.dbu)}", None
    return None, f"no closed {name}", None


def isolated_well_faults(gate, rings):
    """The faults of the four rings round one NMOS gate, from the inside out, and the number found closed."""
    faults = []
    zone, fault, _ = ring_round(rings["NWell"], gate, "NWell ring")
    faults.append(fault)
    inner, fault, _ = ring_round(rings["ptap"], gate, "inner ptap ring", zone)
    faults.append(fault)
    faults.append(ring_round(rings["ntap"], gate, "ntap ring", zone)[1])
    # the outer ring goes round the NWell ring, or round the inner ring where no NWell ring is
    around = zone if zone is not None else inner
    if around is None:
        faults.append("no closed outer ptap ring")
    else:
        faults.append(ring_round(rings["ptap"], around, "outer ptap ring")[1])
    return [fault for fault in faults if fault], faults.count(None)


def pmos_faults(gate, well, rings):
    """The faults of the two rings round one PMOS gate in its well, from the inside out, and the number found closed."""
    faults = [ring_round(rings["ntap"], gate, "ntap ring", well)[1]]
    # the outer ring goes round the well with its holes filled
    extent = db.Region()
    for polygon in well.each():
        extent += hull(polygon)
    faults.append(ring_round(rings["ptap"], extent, "outer ptap ring")[1])
    return [fault for fault in faults if fault], faults.count(None)


def surrounds(marker, polygons):
    """True if the marker lies within one polygon and overlaps one of its holes.

    Unlike encloses, a ring touching or overlapping the marker counts, and so
    does a ring joined only at a corner, since either still carries a loop
    current. A polygon inside the marker is the coil's own metal.
    """
    target = db.Region(marker)
    for polygon in polygons:
        if polygon.holes() == 0 or not db.Region(polygon).inside(target).is_empty():
            continue
        if target.not_inside(hull(polygon)).is_empty() and not target.overlapping(holes(polygon)).is_empty():
            return True
    return False


def shield(marker, metal1, markers, dbu):
    """The fault of the Metal1 shield ring round one marker, or None.

    The shield is the one piece of Metal1 near the marker whose narrowest
    notch, once closed, makes a ring round it; other Metal1 nearby is no
    part of it. The gap is measured as the true distance between the ring's
    two ends, so a gap cut across a corner counts at its diagonal.
    """
    reach = round(SHIELD_BAND / dbu)
    target = db.Region(marker)
    band = db.Region(marker.bbox().enlarged(reach, reach)) - target
    # metal over the marker is cut away, so a plate under the coil is a closed ring
    pieces = (metal1 - target).overlapping(band).not_inside(markers).merged()
    if pieces.is_empty():
        return "no Metal1 shield ring"
    if surrounds(marker, pieces.each()):
        return "closed Metal1 loop round the coil"
    search = round(SHIELD_GAP * GAP_SEARCH / dbu)
    gaps = []
    for piece in pieces.each():
        region = db.Region(piece)
        notches = region.notch_check(search, False, db.Metrics.Euclidian, 90)
        if notches.is_empty():
            continue
        gap = min(pair.distance() for pair in notches.each())
        closed = region.sized(gap // 2 + 1) - target
        if surrounds(marker, closed.each_merged()):
            gaps.append(gap)
    if len(gaps) > 1:
        return f"{len(gaps)} Metal1 shield rings round the coil, need one"
    if gaps:
        if gaps[0] > round(SHIELD_GAP / dbu):
            return f"Metal1 shield ring open {gaps[0] * dbu:.3f} um, wider than {SHIELD_GAP:g} um"
        return None
    # pieces that go round the coil only together are a ring cut more than once
    half = round(SHIELD_GAP / 2 / dbu)
    joined = [polygon for polygon in (pieces.sized(half) - target).each_merged() if surrounds(marker, [polygon])]
    if joined:
        count = pieces.interacting(db.Region(joined[0])).count()
        return f"{count} Metal1 pieces round the marker, need one ring with one gap"
    return f"Metal1 shield ring open wider than {SHIELD_GAP:g} um or not round the coil"


def loop_fault(layers):
    """The finding for a closed loop on these layers, or None."""
    if not layers:
        return None
    return f"closed {' and '.join(LAYER_NAMES[layer] for layer in layers)} loop round the coil"


def linked(marker, conductors, cuts, right):
    """The layers of one loop round the marker, through contacts and vias or not, or [].

    The conductors outside the marker are cut along a ray from a point inside
    it, and every piece is given the number of ray crossings on a path from a
    first piece. A loop round the marker reaches some piece with two numbers.
    """
    centre = inner_point(marker)
    ray = db.Region(db.Box(centre.x, centre.y, right, centre.y + 1))
    inside = db.Region(marker)

    def cut(layer):
        # only the coil's own metal is taken away inside the marker; any other
        # conductor there still closes a loop
        return ray + inside if layer in COIL_LAYERS else ray

    def kept(layer):
        return inside if layer in COIL_LAYERS else db.Region()
    pieces, owners, members = [], [], {}
    for layer, conductor in conductors.items():
        start = len(pieces)
        pieces.extend(db.Region(polygon) for polygon in (conductor - cut(layer)).each_merged())
        owners.extend([layer] * (len(pieces) - start))
        members[layer] = range(start, len(pieces))

    def touching(region, layer):
        box = region.bbox()
        return [n for n in members[layer]
                if pieces[n].bbox().overlaps(box) and not pieces[n].overlapping(region).is_empty()]

    steps = []
    for via, lower, upper in VIAS:
        outside = cuts[via] - cut(via)
        for low in members[lower]:
            landing = outside.overlapping(pieces[low])
            if not landing.is_empty():
                steps.extend((low, high, 0) for high in touching(landing, upper))
    for layer, conductor in conductors.items():
        for crossing in ((conductor - kept(layer)) & ray).each_merged():
            strip = db.Region(crossing)
            above = touching(strip.moved(0, 1), layer)
            steps.extend((low, high, 1) for low in touching(strip.moved(0, -1), layer) for high in above)

    links = {}
    for low, high, step in steps:
        links.setdefault(low, []).append((high, step))
        links.setdefault(high, []).append((low, -step))
    crossings, parents = {}, {}
    for first in links:
        if first in crossings:
            continue
        crossings[first], parents[first] = 0, None
        queue = [first]
        while queue:
            here = queue.pop()
            for there, step in links[here]:
                if there not in crossings:
                    crossings[there], parents[there] = crossings[here] + step, here
                    queue.append(there)
                elif crossings[there] != crossings[here] + step:
                    # the loop runs up the search tree from both ends
                    branch, end = [], here
                    while end is not None:
                        branch.append(end)
                        end = parents[end]
                    loop, end = [], there
                    while end not in branch:
                        loop.append(end)
                        end = parents[end]
                    used = {owners[piece] for piece in loop + branch[:branch.index(end) + 1]}
                    return [layer for layer in conductors if layer in used]
    return []


def inner_point(polygon):
    """A point inside a polygon, its bbox centre where that is inside."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    corners = list(piece.each_point())
    return db.Point(sum(corner.x for corner in corners) // len(corners),
                    sum(corner.y for corner in corners) // len(corners))


def point(polygon, layout):
    """Centre of a polygon in micrometres."""
    return place(polygon.bbox().center(), layout.dbu)


def place(centre, dbu):
    """A point in micrometres."""
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SG13G2 guard ring check")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        findings, proof = survey(args.gds, args.cell)
    except RingCheckError as error:
        print(f"ring check: FAIL ({error})")
        return 1
    for finding in findings:
        print(finding)
    if findings:
        print(proof.failed(findings))
        return 1
    print(proof.passed())
    return 0


if __name__ == "__main__":
    sys.exit(main())
