"""Build the views of one record: layout, schematic netlist and LEF abstract.

Usage: python -m rfprimitives.build RECORD.yaml [--out build] [--views gds,netlist,lef]
"""
import argparse
import os
import sys

from rfprimitives import lef, netlist, records
from rfprimitives.cells import kinds
from rfprimitives.layout import devices, files, kit, straps

VIEWS = ("gds", "netlist", "lef")
SUFFIX = {"gds": ".gds", "netlist": ".spice", "lef": ".lef"}
# the errors that the command reports without a traceback
ERRORS = (records.RecordError, straps.StrapError, devices.LayoutError, kit.KitError, ValueError)


def layout(record):
    kind = record["kind"]
    if kind not in kinds.KINDS:
        raise records.RecordError(record["cell"], "kind", f"no layout generator for {kind}")
    return kinds.KINDS[kind].build(record)


def build(path, out, views=VIEWS):
    """Make every view first, then write them, so that a failure leaves nothing behind."""
    record = kinds.read(path)
    cell = record["cell"]
    made = {}
    if "gds" in views or "lef" in views:
        drawn, top = layout(record)
        if "gds" in views:
            made["gds"] = drawn
        if "lef" in views:
            made["lef"] = lef.text(drawn, top, netlist.ports(record))
    if "netlist" in views:
        made["netlist"] = netlist.text(record)
    written = []
    for view, content in made.items():
        target = os.path.join(out, view, cell + SUFFIX[view])
        if view == "gds":
            with files.replacing(target) as temporary:
                content.write(temporary, _gds_options())
        else:
            files.write_text(target, content)
        written.append(target)
    return written


def _gds_options():
    import klayout.db as db
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    return options


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the views of a sizing record")
    parser.add_argument("record")
    parser.add_argument("--out", default="build")
    parser.add_argument("--views", default=",".join(VIEWS))
    args = parser.parse_args(argv)
    views = args.views.split(",")
    unknown = [view for view in views if view not in VIEWS]
    if unknown:
        print(f"build: unknown view {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        for target in build(args.record, args.out, views):
            print(f"wrote {target}")
    except ERRORS as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
