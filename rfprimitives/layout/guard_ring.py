"""Closed ptap and ntap guard rings with contacts at the kit's pitch."""
from dataclasses import dataclass

from rfprimitives.layout.technology import CONTACT_PITCH, RULES

@dataclass
class Ring:
    """A rectangular ring given by its outer box and width, in um."""
    x0: float
    y0: float
    x1: float
    y1: float
    width: float

    def segments(self):
        """Bottom, top, left and right sides; the left and right sit between the others."""
        x0, y0, x1, y1, w = self.x0, self.y0, self.x1, self.y1, self.width
        return [
            (x0, y0, x1, y0 + w),
            (x0, y1 - w, x1, y1),
            (x0, y0 + w, x0 + w, y1 - w),
            (x1 - w, y0 + w, x1, y1 - w),
        ]

    def grown(self, distance, width):
        """The ring whose inner edge lies distance outside this ring's outer edge."""
        return Ring(self.x0 - distance - width, self.y0 - distance - width,
                    self.x1 + distance + width, self.y1 + distance + width, width)


def draw(drawing, ring, kind):
    """Draw a tie ring of kind 'ptap' or 'ntap': Activ, Metal1 and contacts, and pSD for ptap."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind}")
    size = RULES["contact_size"]
    for index, (x0, y0, x1, y1) in enumerate(ring.segments()):
        drawing.box("Activ", x0, y0, x1, y1)
        drawing.box("Metal1", x0, y0, x1, y1)
        if kind == "ptap":
            overlap = RULES["psd_activ_enclosure"]
            drawing.box("pSD", x0 - overlap, y0 - overlap, x1 + overlap, y1 + overlap)
        # the side segments keep clear of the corner contacts of the others
        margin = RULES["activ_contact_enclosure"] if index < 2 else RULES["contact_space"] / 2 + 0.02
        if index < 2:
            drawing.cuts("Cont", x0, y0, x1, y1, size, CONTACT_PITCH, margin)
        else:
            drawing.cuts("Cont", x0, y0 + margin, x1, y1 - margin, size, CONTACT_PITCH,
                         RULES["activ_contact_enclosure"])
