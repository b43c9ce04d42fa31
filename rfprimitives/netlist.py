"""Schematic netlists of the cascode mirrors, written from their sizing records.

The netlist follows the record alone, never the layout code, so that LVS
compares two independent descriptions of the cell. Devices are the kit's
sg13_lv_nmos and rppd subcircuits.

Usage: python -m rfprimitives.netlist RECORD.yaml OUT.spice
"""
import argparse
import os
import sys
import tempfile

from rfprimitives import records

PORTS = ("IBIAS", "OUT", "VDD", "VSS")
KIT_DEVICES = ("sg13_lv_nmos", "rppd")


class NetlistError(Exception):
    pass


def _um(value):
    """A length in um on the 1 nm grid, as SPICE text."""
    return f"{round(value * 1000) / 1000:g}u"


def _nmos(name, drain, gate, source, unit, fingers, units):
    width = unit["finger_width"] * fingers * units
    return (f"{name} {drain} {gate} {source} VSS sg13_lv_nmos "
            f"w={_um(width)} l={_um(unit['length'])} ng={fingers * units} m=1")


def text(record):
    """The cell's subcircuit as SPICE text."""
    records.validate(record)
    if record["kind"] != "cascode_mirror":
        raise NetlistError(f"{record['cell']}: no netlist for kind {record['kind']}")
    unit = record["unit"]
    fingers, cascode = unit["fingers"], unit["cascode_fingers"]
    reference = record["reference_units"]
    half = records.output_units(record) // 2
    resistor = record["bias_resistor"]
    dummies = record["dummies"]
    lines = [
        f"* {record['cell']}: cascode current mirror 1:{record['ratio']}, "
        f"{record['reference_current'] * 1e3:g} mA reference into IBIAS",
        f".subckt {record['cell']} {' '.join(PORTS)}",
        "* reference stack",
        _nmos("XMREF", "X_REF", "TOP", "VSS", unit, fingers, reference),
        _nmos("XMREFCAS", "TOP", "IBIAS", "X_REF", unit, cascode, reference),
        "* output stack in two halves",
        _nmos("XM1L", "X_OUT", "TOP", "VSS", unit, fingers, half),
        _nmos("XM1R", "X_OUT", "TOP", "VSS", unit, fingers, half),
        _nmos("XM2L", "OUT", "IBIAS", "X_OUT", unit, cascode, half),
        _nmos("XM2R", "OUT", "IBIAS", "X_OUT", unit, cascode, half),
        "* cascode gate bias, one straight rppd",
        f"XRBIAS IBIAS TOP VSS rppd w={_um(resistor['width'])} l={_um(resistor['length'])} b=0 m=1",
    ]
    if dummies:
        lines.append("* dummies at both ends of the common-source and common-gate rows")
        for index in range(1, 5):
            lines.append(_nmos(f"XDUMMY{index}", "VSS", "VSS", "VSS", unit, dummies, 1))
    # VDD only biases the NWell ring of the isolated well
    lines.append(f".ends {record['cell']}")
    return "\n".join(lines) + "\n"


def write(record, path):
    """Write the netlist atomically; on any failure no file is left."""
    content = text(record)
    folder = os.path.dirname(os.path.abspath(path))
    handle = tempfile.NamedTemporaryFile(
        "w", encoding="utf-8", dir=folder, prefix="." + os.path.basename(path) + ".", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(content)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(handle.name, path)
    except BaseException:
        if os.path.exists(handle.name):
            os.unlink(handle.name)
        raise
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a mirror's schematic netlist from its record")
    parser.add_argument("record")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(records.read(args.record), args.out)
    except (records.RecordError, NetlistError, OSError) as error:
        print(f"netlist: FAIL ({error})")
        return 1
    print(f"netlist: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
