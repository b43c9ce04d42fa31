"""The PMOS well: an NWell plate inside a closed ntap ring on VDD, and an outer ptap ring on VSS."""
from dataclasses import dataclass

from rfprimitives.layout import guard_ring
from rfprimitives.layout.technology import RULES

# widths and gaps of the rings, in um
NTAP_WIDTH = 0.42
PTAP_WIDTH = 0.40
CONTENT_MARGIN = 0.60
# NWell outer edge to the outer ptap ring, at least NW.f
OUTER_GAP = 0.50


@dataclass
class Well:
    ntap: guard_ring.Ring
    nwell: tuple
    outer: guard_ring.Ring


def geometry(x0, y0, x1, y1):
    """Rings and NWell around a content box."""
    ntap = guard_ring.Ring(x0 - CONTENT_MARGIN - NTAP_WIDTH, y0 - CONTENT_MARGIN - NTAP_WIDTH,
                           x1 + CONTENT_MARGIN + NTAP_WIDTH, y1 + CONTENT_MARGIN + NTAP_WIDTH, NTAP_WIDTH)
    enclosure = RULES["nwell_tie_enclosure"]
    nwell = (ntap.x0 - enclosure, ntap.y0 - enclosure, ntap.x1 + enclosure, ntap.y1 + enclosure)
    outer = guard_ring.Ring(nwell[0] - OUTER_GAP - PTAP_WIDTH, nwell[1] - OUTER_GAP - PTAP_WIDTH,
                            nwell[2] + OUTER_GAP + PTAP_WIDTH, nwell[3] + OUTER_GAP + PTAP_WIDTH, PTAP_WIDTH)
    if OUTER_GAP < RULES["nwell_to_ptap"]:
        raise ValueError("outer ptap ring breaks NW.f")
    return Well(ntap, nwell, outer)


def draw(drawing, well):
    guard_ring.draw(drawing, well.ntap, "ntap")
    guard_ring.draw(drawing, well.outer, "ptap")
    drawing.box("NWell", *well.nwell)
