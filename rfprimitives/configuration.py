"""The cells of a sign-off configuration, written from a folder of records.

Each record becomes a cell of the library with its ports in the netlist
writer's order. Cells that hold a coil take the project's own extraction.
With --benches, each passive record also gets its value bench, read with
wire resistance since the plates and links set Q and add to R, and each pair
and output device its characterisation benches.

Usage: python -m rfprimitives.configuration RECORDS --build build --out signoff/primitives.cells.toml
       [--benches] [--check]
"""
import argparse
import glob
import os
import sys

from rfprimitives import netlist, records
from rfprimitives.cells import kinds
from rfprimitives.layout import files

# kinds whose cells are extracted with wire resistance
RESISTIVE = ("cap_cmim_array", "rppd_array")
# kinds whose cells take the own extraction, as Magic cannot extract a coil
COILED = ("spiral_inductor", "coil_pair")
# kinds of the value bench, as benches/passive_value.py names them
VALUED = {"cap_cmim_array": "cap", "rppd_array": "rppd", "spiral_inductor": "coil"}
CHARACTERISED = ("common_centroid_pair", "output_device")


class ConfigurationError(Exception):
    pass


def record_paths(folder):
    """The folder's records in name order; a folder without one is an error."""
    paths = sorted(glob.glob(os.path.join(folder, "*.yaml")))
    if not paths:
        raise ConfigurationError(f"{folder}: no records")
    return paths


def text(folder, build, benches=False, command=None):
    """The configuration's cells as TOML text."""
    found = []
    for path in record_paths(folder):
        try:
            found.append(kinds.read(path))
        except records.RecordError as error:
            raise ConfigurationError(str(error)) from None
    if command is None:
        command = f"python -m rfprimitives.configuration {folder} --build {build}"
    names = ", ".join(f'"{record["cell"]}"' for record in found)
    lines = [f"# written by {command}; do not edit, run make config",
             "[library]",
             f"cells = [{names}]",
             f'layout = "{build}/gds/{{cell}}.gds"',
             f'schematic = "{build}/netlist/{{cell}}.spice"',
             f'lef = ["{build}/lef/{{cell}}.lef"]']
    for record in found:
        cell, kind = record["cell"], record["kind"]
        lines += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(netlist.ports(record))}"']
        if benches and kind in RESISTIVE:
            lines.append('parasitics = "rc"')
        if kind in COILED:
            lines.append(f'extracted = "{build}/extracted/{cell}.spice"')
    if benches:
        for record in found:
            cell, kind = record["cell"], record["kind"]
            if kind in VALUED:
                lines += bench(f"value_{cell}", f"python3 benches/passive_value.py {VALUED[kind]} {cell}", cell)
            if kind in CHARACTERISED:
                lines += bench(f"char_{cell}", f"python3 benches/characterise_device.py {cell}", cell)
                lines += bench(f"char_model_{cell}", f"python3 benches/characterise_device.py --model {cell}", cell)
    return "\n".join(lines) + "\n"


def bench(name, command, cell):
    return ["", "[[bench]]", f'name = "{name}"', f'command = "{command}"', f'cell = "{cell}"']


def main(argv=None):
    parser = argparse.ArgumentParser(description="the cells of a sign-off configuration, from records")
    parser.add_argument("records", help="folder of the records")
    parser.add_argument("--build", required=True, help="folder of the built views")
    parser.add_argument("--out", required=True)
    parser.add_argument("--benches", action="store_true", help="value and characterisation benches too")
    parser.add_argument("--check", action="store_true", help="fail if OUT differs from what the records give")
    args = parser.parse_args(argv)
    command = f"python -m rfprimitives.configuration {args.records} --build {args.build}"
    if args.benches:
        command += " --benches"
    try:
        wanted = text(args.records, args.build, args.benches, command)
    except (ConfigurationError, netlist.NetlistError) as error:
        print(f"configuration: {error}", file=sys.stderr)
        return 1
    if args.check:
        try:
            with open(args.out, encoding="utf-8") as handle:
                present = handle.read()
        except OSError as error:
            print(f"configuration: {args.out}: {error.strerror}", file=sys.stderr)
            return 1
        if present != wanted:
            print(f"configuration: {args.out} is out of date with {args.records}; run make config and commit it",
                  file=sys.stderr)
            return 1
        print(f"configuration: {args.out} is current with {args.records}")
        return 0
    files.write_text(args.out, wanted)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
