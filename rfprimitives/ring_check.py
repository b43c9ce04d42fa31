"""Guard ring check for SG13G2 layouts.

Reads a GDS, flattens the top cell (or a named cell) and proves that every
NMOS gate lies over nBuLay inside a closed NWell ring and a closed ptap ring,
and that every PMOS gate lies inside a closed ntap ring.

Every IND marker needs one Metal1 shield ring round it, cut by a single gap
of at most SHIELD_GAP. No closed loop of Activ, GatPoly or any metal may
surround the marker, on one layer or through contacts and vias, since a
closed ring round a coil is a shorted turn that no inductor model holds.
The coil's own metal inside the marker and the tie of the ring to VSS are
not judged here. A cell without gates fails unless it holds an IND marker.

Usage: python -m rfprimitives.ring_check FILE.gds [--cell NAME]
"""

import argparse
import os
import sys

import klayout.db as db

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

LAYER_NAMES = {ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", METAL1: "Metal1", METAL2: "Metal2",
               PSD: "pSD", VIA1: "Via1", IND: "IND", VIA2: "Via2", METAL3: "Metal3", NWELL: "NWell",
               NBULAY: "nBuLay", VIA3: "Via3", METAL4: "Metal4", VIA4: "Via4", METAL5: "Metal5",
               TOPVIA1: "TopVia1", TOPMETAL1: "TopMetal1", TOPVIA2: "TopVia2", TOPMETAL2: "TopMetal2"}
GATE_LAYERS = (ACTIV, GATPOLY, PSD, IND, NWELL, NBULAY)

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


class RingCheckError(Exception):
    """The check cannot run on this input."""


def check(path, cell=None):
    """Return the list of findings for one cell of a GDS, empty on pass."""
    return run(path, cell)[0]


def run(path, cell=None):
    """Return the findings and the number of gates checked."""
    layout, top = load(path, cell)
    where = f"{path}: cell {top.name}"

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
    # inductor cells hold no gates
    if gates.is_empty() and not markers:
        return [f"{where}: no gates (GatPoly over Activ)"], 0

    nmos, pmos, findings, count = [], [], [], 0
    for gate in gates.each_merged():
        count += 1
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
    for gate in nmos:
        at = f"{where}: NMOS gate at {point(gate, layout)}"
        if db.Region(gate).not_inside(layers[NBULAY]).count():
            findings.append(f"{at}: not over nBuLay")
        if not enclosed(gate, nwell):
            findings.append(f"{at}: no closed NWell ring")
        if not enclosed(gate, ptap):
            findings.append(f"{at}: no closed ptap ring")
    for gate in pmos:
        if not enclosed(gate, ntap):
            findings.append(f"{where}: PMOS gate at {point(gate, layout)}: no closed ntap ring")
    if markers:
        # silicided diffusion conducts whatever its implant
        conductors = {ACTIV: activ - layers[GATPOLY], GATPOLY: layers[GATPOLY]}
        conductors.update({metal: region(metal) for metal in METALS})
        cuts = {via: region(via) for via, _, _ in VIAS}
        loops = {layer: [polygon for polygon in conductor.each_merged() if polygon.holes()]
                 for layer, conductor in conductors.items()}
        right = top.bbox().right + 1
        for marker in markers:
            faults = [loop_fault([layer]) for layer, polygons in loops.items() if surrounds(marker, polygons)]
            faults.insert(0, shield(marker, conductors[METAL1], layers[IND], layout.dbu))
            faults.append(loop_fault(linked(marker, conductors, cuts, right)))
            # one report per fault
            faults = [fault for n, fault in enumerate(faults) if fault and fault not in faults[:n]]
            findings.extend(f"{where}: IND marker at {point(marker, layout)}: {fault}" for fault in faults)
    return findings, count


def load(path, cell):
    """Read the GDS and return the layout and the cell to check."""
    if not os.path.isfile(path):
        raise RingCheckError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingCheckError(f"{path}: unreadable GDS ({error})") from error
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RingCheckError(f"{path}: cell {cell}: not found")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RingCheckError(f"{path}: need exactly one top cell or --cell, found {names}")
    return layout, tops[0]


def enclosed(shape, ring):
    """True if shape lies in a hole of one ring polygon without touching it."""
    target = db.Region(shape)
    # a ring closed only through a corner contact is broken
    ring = ring.dup()
    ring.min_coherence = True
    for polygon in ring.each_merged():
        if polygon.holes() == 0 or target.interacting(db.Region(polygon)).count():
            continue
        holes = db.Region([db.Polygon(list(polygon.each_point_hole(n)))
                           for n in range(polygon.holes())])
        if target.not_inside(holes).is_empty():
            return True
    return False


def surrounds(marker, polygons):
    """True if the marker lies within one polygon and overlaps one of its holes.

    Unlike enclosed, a ring touching or overlapping the marker counts, and so
    does a ring joined only at a corner, since either still carries a loop
    current. A polygon inside the marker is the coil's own metal.
    """
    target = db.Region(marker)
    for polygon in polygons:
        if polygon.holes() == 0 or not db.Region(polygon).inside(target).is_empty():
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        holes = db.Region([db.Polygon(list(polygon.each_point_hole(n)))
                           for n in range(polygon.holes())])
        if target.not_inside(hull).is_empty() and not target.overlapping(holes).is_empty():
            return True
    return False


def shield(marker, metal1, markers, dbu):
    """The fault of the Metal1 shield ring round one marker, or None."""
    reach = round(SHIELD_BAND / dbu)
    target = db.Region(marker)
    band = db.Region(marker.bbox().enlarged(reach, reach)) - target
    # metal over the marker is cut away, so a plate under the coil is a closed ring
    pieces = (metal1 - target).overlapping(band).not_inside(markers).merged()
    if pieces.is_empty():
        return "no Metal1 shield ring"
    if pieces.count() > 1:
        return (f"{pieces.count()} Metal1 pieces within {SHIELD_BAND:g} um of the marker, "
                "need one ring with one gap")
    if surrounds(marker, pieces.each()):
        return "closed Metal1 loop round the coil"
    # growing by half the gap must close the ring; shrinking back again
    # would reopen a gap cut across a corner, so the marker is cut away instead
    half = round(SHIELD_GAP / 2 / dbu)
    if not surrounds(marker, (pieces.sized(half) - target).each_merged()):
        return f"Metal1 shield ring open wider than {SHIELD_GAP:g} um or not round the coil"
    return None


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
    cut = ray + db.Region(marker)
    pieces, owners, members = [], [], {}
    for layer, conductor in conductors.items():
        start = len(pieces)
        pieces.extend(db.Region(polygon) for polygon in (conductor - cut).each_merged())
        owners.extend([layer] * (len(pieces) - start))
        members[layer] = range(start, len(pieces))

    def touching(region, layer):
        box = region.bbox()
        return [n for n in members[layer]
                if pieces[n].bbox().overlaps(box) and not pieces[n].overlapping(region).is_empty()]

    steps = []
    for via, lower, upper in VIAS:
        outside = cuts[via] - cut
        for low in members[lower]:
            landing = outside.overlapping(pieces[low])
            if not landing.is_empty():
                steps.extend((low, high, 0) for high in touching(landing, upper))
    for layer, conductor in conductors.items():
        for crossing in ((conductor - db.Region(marker)) & ray).each_merged():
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
    centre = polygon.bbox().center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SG13G2 guard ring check")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        findings, gates = run(args.gds, args.cell)
    except RingCheckError as error:
        print(f"ring check: FAIL ({error})")
        return 1
    for finding in findings:
        print(finding)
    if findings:
        print(f"ring check: FAIL ({len(findings)} findings, {gates} gates)")
        return 1
    print(f"ring check: PASS ({gates} gates)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
