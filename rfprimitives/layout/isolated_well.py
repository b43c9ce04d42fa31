"""The isolated NMOS well: nBuLay, an NWell ring on VDD and ptap rings on VSS.

Drawn to the nmosi rules of the SG13G2 Layout Rules, which bind before any
NBL or NWell rule does. The schematic carries no isolbox; each NMOS body is
the isolated p-well net, which the inner ptap ring ties to VSS.
"""
from dataclasses import dataclass

import klayout.db as db

from rfprimitives.layout import guard_ring
from rfprimitives.layout.technology import RULES

# widths and gaps of the rings, in um
PTAP_WIDTH = 0.40
NTAP_WIDTH = 0.42
CONTENT_MARGIN = 0.60
# NWell inner edge to the inner ptap ring, at least nmosi.c
NWELL_GAP = 0.40
NWELL_WIDTH = 0.90
# outer ptap ring to nBuLay, at least NBL.f
OUTER_GAP = 0.50


@dataclass
class Well:
    inner: guard_ring.Ring
    ntap: guard_ring.Ring
    nwell: guard_ring.Ring
    outer: guard_ring.Ring


def geometry(x0, y0, x1, y1):
    """Rings around a content box."""
    inner = guard_ring.Ring(x0 - CONTENT_MARGIN - PTAP_WIDTH, y0 - CONTENT_MARGIN - PTAP_WIDTH,
                            x1 + CONTENT_MARGIN + PTAP_WIDTH, y1 + CONTENT_MARGIN + PTAP_WIDTH, PTAP_WIDTH)
    nwell = inner.grown(NWELL_GAP, NWELL_WIDTH)
    tie_gap = RULES["nwell_tie_enclosure"]
    ntap = inner.grown(NWELL_GAP + tie_gap, NWELL_WIDTH - 2 * tie_gap)
    outer = nwell.grown(OUTER_GAP, PTAP_WIDTH)
    if nwell.width < RULES["isolation_ring_width"] or NWELL_GAP < RULES["nwell_to_isolated_activ"]:
        raise ValueError("isolated well breaks nmosi.c or nmosi.d")
    if NWELL_WIDTH + NWELL_GAP < RULES["nbulay_isolated_activ_enclosure"]:
        raise ValueError("isolated well breaks nmosi.b")
    if OUTER_GAP < max(RULES["nbulay_to_ptap"], RULES["nwell_to_ptap"]):
        raise ValueError("outer ptap ring breaks NBL.f or NW.f")
    return Well(inner, ntap, nwell, outer)


def draw(drawing, well):
    """Draw the rings and nBuLay, which ends flush with the NWell's outer edge."""
    guard_ring.draw(drawing, well.inner, "ptap")
    guard_ring.draw(drawing, well.ntap, "ntap")
    guard_ring.draw(drawing, well.outer, "ptap")
    outer = db.DBox(well.nwell.x0, well.nwell.y0, well.nwell.x1, well.nwell.y1)
    hole = outer.enlarged(-well.nwell.width, -well.nwell.width)
    dbu = drawing.layout.dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(hole.to_itype(dbu))
    drawing.cell.shapes(drawing.layer("NWell")).insert(ring)
    drawing.box("nBuLay", outer.left, outer.bottom, outer.right, outer.top)


def tie_bus(drawing, well, y0, y1):
    """Carry a Metal2 VSS bus out over both ptap rings, with Via1 rows onto each side."""
    drawing.box("Metal2", well.outer.x0, y0, well.outer.x1, y1)
    for ring in (well.inner, well.outer):
        for x0 in (ring.x0, ring.x1 - ring.width):
            drawing.vias("Metal1", "Metal2", x0, y0, x0 + ring.width, y1)
