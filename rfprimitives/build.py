"""Build the views of one record: layout, schematic netlist and LEF abstract.

Usage: python -m rfprimitives.build RECORD.yaml [--out build] [--views gds,netlist,lef]
"""
import argparse
import os
import sys

from rfprimitives import devices, files, isolated_nmos, kit, lef, mirror, netlist, records, straps

GENERATORS = {"cascode_mirror": mirror, "isolated_nmos": isolated_nmos}
VIEWS = ("gds", "netlist", "lef")


def layout(record):
    kind = record["kind"]
    if kind not in GENERATORS:
        raise records.RecordError(record["cell"], "kind", f"no layout generator for {kind}")
    return GENERATORS[kind].build(record)


def build(path, out, views=VIEWS):
    record = records.read(path)
    cell = record["cell"]
    written = []
    if "gds" in views or "lef" in views:
        drawn, top = layout(record)
        if "gds" in views:
            target = os.path.join(out, "gds", cell + ".gds")
            with files.replacing(target) as temporary:
                drawn.write(temporary, _gds_options())
            written.append(target)
        if "lef" in views:
            target = os.path.join(out, "lef", cell + ".lef")
            files.write_text(target, lef.text(drawn, top, GENERATORS[record["kind"]].PORTS))
            written.append(target)
    if "netlist" in views:
        target = os.path.join(out, "netlist", cell + ".spice")
        files.write_text(target, netlist.text(record))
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
    except (records.RecordError, straps.StrapError, devices.LayoutError, kit.KitError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
