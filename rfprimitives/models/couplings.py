"""Coupling lines between the coils of a placed layout, for the benches to include.

Every pair of series elements in different coils gets one line

    K_XL1_LS_XL2_LS L.XDUT.XL1.LS L.XDUT.XL2.LS -0.0161

on the names that ngspice gives an element inside subcircuit instances: L,
then the instance path and the element, joined by dots. The coupling factor
is the signed segment-sum mutual inductance over the square root of the two
elements' inductances as the model holds them, so that the simulated mutual
inductance is the segment sum's. The model's elements run from LA to LB
(LS; LSA from LA to the tap and LSB from the tap to LB), which is the sense
in which the mutual inductance is signed. The two halves of one inductor3
are coupled inside the model and get no line here.

A coil's instance name comes from gds property 1 on the instances that place
it, joined by dots; an instance without one is XL1, as the schematic writes a
lone coil. The prefix is the instance path of the layout's cell in the bench.

Usage: python -m rfprimitives.models.couplings FILE.gds --out FILE [--cell NAME] [--prefix XDUT]
                                        [--inductance model|segments]
"""
import argparse
import math
import sys

from rfprimitives.layout import files
from rfprimitives.models.partial_inductance import CoilError, inductance_h, mutual_h, read_gds

SOURCES = ("model", "segments")


class CouplingError(Exception):
    pass


def element_inductances(coil, source="model"):
    """Each series element's inductance in henries, from the model or from the segment sums."""
    if source == "segments":
        return {name: inductance_h(segments) for name, segments in coil.elements.items()}
    if source != "model":
        raise CouplingError(f"inductance source {source!r} is neither model nor segments")
    if not coil.parameters:
        raise CouplingError(f"coil {coil.name}: no PCell parameter label, so the model's inductance is unknown")
    try:
        from rfprimitives.models import inductor_model
    except ImportError as error:
        raise CouplingError(f"the model's inductances are not there ({error})") from None
    values = coil.parameters
    arguments = (coil.pcell, values["w"], values["s"], values["d"], values["nr"])
    try:
        if coil.pcell == "inductor3":
            half = inductor_model.halves(*arguments)[0]
            return {"LSA": half, "LSB": half}
        return {"LS": inductor_model.inductance_h(*arguments)}
    except inductor_model.ModelError as error:
        raise CouplingError(f"coil {coil.name}: {error}") from None


def element_path(prefix, coil, element):
    return "L." + ".".join(part for part in (prefix, coil.name, element) if part)


def couplings(coils, source="model"):
    """(first coil, element, second coil, element, M, L1, L2, k) for every pair across coils."""
    if len(coils) < 2:
        return []
    values = {coil.name: element_inductances(coil, source) for coil in coils}
    found = []
    for i, first in enumerate(coils):
        for second in coils[i + 1:]:
            for name_a, segments_a in first.elements.items():
                for name_b, segments_b in second.elements.items():
                    mutual = mutual_h(segments_a, segments_b)
                    first_l, second_l = values[first.name][name_a], values[second.name][name_b]
                    if not (first_l > 0 and second_l > 0):
                        raise CouplingError(f"{first.name}.{name_a} or {second.name}.{name_b} has no inductance")
                    factor = mutual / math.sqrt(first_l * second_l)
                    if not abs(factor) < 1:
                        raise CouplingError(f"{first.name}.{name_a} and {second.name}.{name_b}: coupling {factor:.4f} "
                                            "is not below 1 in size, so the coils overlap or the inductances are wrong")
                    found.append((first, name_a, second, name_b, mutual, first_l, second_l, factor))
    return found


def text(coils, prefix="", source="model", origin=""):
    lines = [f"* coupling lines{' of ' + origin if origin else ''}, written by rfprimitives.models.couplings",
             "* k = M / sqrt(L1 L2), M signed from LA to LB of each coil, L from the " +
             ("model" if source == "model" else "segment sums")]
    for coil in coils:
        lines.append(f"* {coil.name}: {coil.pcell}")
    found = couplings(coils, source)
    if not found:
        lines.append("* no pair of coils")
    for first, name_a, second, name_b, mutual, first_l, second_l, factor in found:
        name = "K_" + "_".join((first.name, name_a, second.name, name_b)).replace(".", "_")
        lines.append(f"* M = {mutual * 1e12:.3f} pH, L1 = {first_l * 1e9:.4f} nH, L2 = {second_l * 1e9:.4f} nH")
        lines.append(f"{name} {element_path(prefix, first, name_a)} {element_path(prefix, second, name_b)} "
                     f"{factor:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling lines between the coils of a placed layout")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--prefix", default="")
    parser.add_argument("--inductance", choices=SOURCES, default="model")
    args = parser.parse_args(argv)
    try:
        coils = read_gds(args.gds, args.cell)
        content = text(coils, args.prefix, args.inductance, args.cell or args.gds)
    except (CoilError, CouplingError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    files.write_text(args.out, content)
    print(f"wrote {args.out}: {len(coils)} coils")
    return 0


if __name__ == "__main__":
    sys.exit(main())
