"""Guard ring check for SG13G2 layouts.

Reads a GDS, flattens the top cell (or a named cell) and proves that every
NMOS gate lies over nBuLay inside a closed NWell ring and a closed ptap ring,
that every PMOS gate lies inside a closed ntap ring, and that every IND marker
lies inside a closed Metal1 or ptap shield ring.

Usage: python -m rfprimitives.ring_check FILE.gds [--cell NAME]
"""

import argparse
import os
import sys

import klayout.db as db

# sg13g2 gds layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

LAYER_NAMES = {ACTIV: "Activ", GATPOLY: "GatPoly", METAL1: "Metal1", PSD: "pSD",
               IND: "IND", NWELL: "NWell", NBULAY: "nBuLay"}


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

    layers = {layer: region(layer) for layer in LAYER_NAMES}
    activ, psd, nwell = layers[ACTIV], layers[PSD], layers[NWELL]
    gates = layers[GATPOLY] & activ
    if gates.is_empty():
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
    for marker in layers[IND].each_merged():
        if not (enclosed(marker, layers[METAL1]) or enclosed(marker, ptap)):
            findings.append(f"{where}: IND marker at {point(marker, layout)}: "
                            "no closed Metal1 or ptap shield ring")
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
