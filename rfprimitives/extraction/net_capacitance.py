"""Total wiring capacitance of each net in an extracted netlist, and the balance of net pairs.

Every capacitor line adds its value to both of its nets. Device models are
not counted, only the capacitors that the extraction wrote.

Usage: python -m rfprimitives.extraction.net_capacitance NETLIST.spice A:B [A:B ...] [--limit PERCENT]
"""
import argparse
import re
import sys
from collections import defaultdict

# the limit of the common-centroid pair's sides, in percent of the larger
BALANCE_LIMIT_PCT = 2.0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum])?[fF]?$", re.IGNORECASE)


class CapacitanceError(Exception):
    pass


def value(text):
    """A SPICE number in farads, with an optional scale letter and unit F."""
    match = NUMBER.match(text)
    if not match:
        raise CapacitanceError(f"{text}: not a capacitance")
    try:
        number = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    except ValueError:
        raise CapacitanceError(f"{text}: not a number") from None
    if not 0 <= number < float("inf"):
        raise CapacitanceError(f"{text}: not a capacitance")
    return number


def totals(text):
    """Net name to total capacitance in farads."""
    found = defaultdict(float)
    capacitors = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CapacitanceError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
        farads = value(words[3])
        found[words[1]] += farads
        found[words[2]] += farads
        capacitors += 1
    if not capacitors:
        raise CapacitanceError("no capacitor in the netlist")
    return dict(found)


def imbalance_pct(found, first, second):
    """Difference of two nets' totals in percent of the larger."""
    missing = [net for net in (first, second) if net not in found]
    if missing:
        raise CapacitanceError(f"net {', '.join(missing)} has no capacitance in the netlist")
    larger = max(found[first], found[second])
    if larger <= 0:
        raise CapacitanceError(f"nets {first} and {second} have no capacitance")
    return abs(found[first] - found[second]) / larger * 100


def check(text, pairs, limit_pct=BALANCE_LIMIT_PCT):
    """Findings, one for each pair past the limit; empty on pass."""
    found = totals(text)
    findings = []
    for first, second in pairs:
        difference = imbalance_pct(found, first, second)
        if difference > limit_pct:
            findings.append(f"{first} {found[first] * 1e15:.3f} fF and {second} {found[second] * 1e15:.3f} fF "
                            f"differ by {difference:.2f} percent, over {limit_pct:g}")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the wiring capacitance of net pairs")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="A:B")
    parser.add_argument("--limit", type=float, default=BALANCE_LIMIT_PCT)
    args = parser.parse_args(argv)
    try:
        pairs = []
        for pair in args.pairs:
            nets = pair.split(":")
            if len(nets) != 2 or not all(nets):
                raise CapacitanceError(f"{pair}: not a pair A:B")
            pairs.append(tuple(nets))
        with open(args.netlist, encoding="utf-8") as handle:
            text = handle.read()
        found = totals(text)
        findings = check(text, pairs, args.limit)
    except (CapacitanceError, OSError) as error:
        print(f"net capacitance: FAIL ({error})")
        return 1
    for first, second in pairs:
        print(f"{first} {found[first] * 1e15:.3f} fF, {second} {found[second] * 1e15:.3f} fF, "
              f"{imbalance_pct(found, first, second):.2f} percent")
    for finding in findings:
        print(finding)
    print("net capacitance: " + ("FAIL" if findings else "PASS"))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
