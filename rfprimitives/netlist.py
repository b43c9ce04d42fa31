"""Schematic netlists of the library's cells, written from their sizing records.

The netlist follows the record alone, never the layout code, so that LVS
compares two independent descriptions of the cell. Devices are the kit's
sg13_lv_nmos and rppd subcircuits, and the kit's inductor2 and inductor3,
whose model the project gives.

Usage: python -m rfprimitives.netlist RECORD.yaml OUT.spice
"""
import argparse
import sys

from rfprimitives import records
from rfprimitives.cells import coil_pair, kinds, mirror
from rfprimitives.layout import files

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


class NetlistError(Exception):
    pass


def _um(value):
    """A length in um on the 1 nm grid, as SPICE text."""
    return f"{round(value * 1000) / 1000:g}u"


def _transistor(name, drain, gate, source, unit, fingers, units, body="VSS", model="sg13_lv_nmos"):
    width = unit["finger_width"] * fingers * units
    return (f"{name} {drain} {gate} {source} {body} {model} "
            f"w={_um(width)} l={_um(unit['length'])} ng={fingers * units} m=1")


def ports(record):
    """The cell's ports in the subcircuit's order."""
    if record.get("kind") not in kinds.KINDS:
        raise NetlistError(f"{record['cell']}: no netlist for kind {record['kind']}")
    return kinds.ports(record)


def text(record):
    """The cell's subcircuit as SPICE text."""
    kinds.validate(record)
    kind = record["kind"]
    if kind not in WRITERS:
        raise NetlistError(f"{record['cell']}: no netlist for kind {kind}")
    lines = WRITERS[kind](record)
    cell = record["cell"]
    # VDD only biases the NWell ring of the isolated well
    return "\n".join([lines[0], f".subckt {cell} {' '.join(ports(record))}", *lines[1:], f".ends {cell}"]) + "\n"


def _stack(record):
    """The reference stack's devices, its bias rppd and its dummies, which a mirror and a reference stack share."""
    unit = record["unit"]
    fingers, cascode = unit["fingers"], unit["cascode_fingers"]
    reference = record["reference_units"]
    resistor = record["bias_resistor"]
    dummies = record["dummies"]
    devices = [_transistor("XMREF", "X_REF", "TOP", "VSS", unit, fingers, reference),
               _transistor("XMREFCAS", "TOP", "IBIAS", "X_REF", unit, cascode, reference)]
    bias = ["* cascode gate bias, one straight rppd",
            f"XRBIAS IBIAS TOP VSS rppd w={_um(resistor['width'])} l={_um(resistor['length'])} b=0 m=1"]
    dummy_lines = []
    if dummies:
        dummy_lines.append("* dummies at both ends of the common-source and common-gate rows")
        # each dummy is whole units of its row, as drawn
        for index, count in enumerate((fingers, fingers, cascode, cascode), start=1):
            dummy_lines.append(_transistor(f"XDUMMY{index}", "VSS", "VSS", "VSS", unit, count, dummies))
    return devices, bias, dummy_lines


def _mirror(record):
    unit = record["unit"]
    fingers, cascode = unit["fingers"], unit["cascode_fingers"]
    half = mirror.output_units(record) // 2
    devices, bias, dummies = _stack(record)
    return [
        f"* {record['cell']}: cascode current mirror 1:{record['ratio']}, "
        f"{record['reference_current'] * 1e3:g} mA reference into IBIAS",
        "* reference stack",
        *devices,
        "* output stack in two halves",
        _transistor("XM1L", "X_OUT", "TOP", "VSS", unit, fingers, half),
        _transistor("XM1R", "X_OUT", "TOP", "VSS", unit, fingers, half),
        _transistor("XM2L", "OUT", "IBIAS", "X_OUT", unit, cascode, half),
        _transistor("XM2R", "OUT", "IBIAS", "X_OUT", unit, cascode, half),
        *bias,
        *dummies,
    ]


def _reference_stack(record):
    devices, bias, dummies = _stack(record)
    return [
        f"* {record['cell']}: reference stack of a cascode mirror, "
        f"{record['reference_current'] * 1e3:g} mA reference into IBIAS, TOP to the output stack's gates",
        *devices,
        *bias,
        *dummies,
    ]


def _isolated_nmos(record):
    return [
        f"* {record['cell']}: one sg13_lv_nmos in an isolated well at "
        f"{record['drain_current'] * 1e3:g} mA",
        _transistor("XM", "D", "G", "VSS", record["device"], record["device"]["fingers"], 1),
    ]


def pair_cells(record):
    """Fingers of each device of one side, as the layout draws it: two-finger cells, and where
    a side has an odd number of them, two one-finger cells in place of one."""
    cells = record["units"] * record["unit"]["fingers"] // 2
    if cells % 2:
        return [1] + [2] * (cells - 1) + [1]
    return [2] * cells


def _pair(record):
    unit, fingers, units = record["unit"], record["unit"]["fingers"], record["units"]
    model = record["device"]
    # the body of an NMOS is its isolated p-well on VSS, that of a PMOS its NWell on VDD
    body = "VSS" if model == "sg13_lv_nmos" else "VDD"
    source = "S" if record["source"] == "port" else record["source"]
    cells = pair_cells(record)
    lines = [
        f"* {record['cell']}: common-centroid {model} pair, {units} units of {fingers} fingers a side "
        f"at {record['side_current'] * 1e3:g} mA a side",
        # the kit draws the mismatch of w and l once for each instance, so each side
        # is written as the devices it is drawn of, not as one device
        f"* each side as its {len(cells)} cells, one instance each",
    ]
    for side in ("A", "B"):
        for index, count in enumerate(cells, start=1):
            lines.append(_transistor(f"XM{side}{index}", "D" + side, "G" + side, source, unit, count, 1, body, model))
    if record["dummies"]:
        count = record["dummies"]
        lines.append(f"* a dummy of {count} unit{'s' if count > 1 else ''} at each end of the row, off and tied to {body}")
        for index in (1, 2):
            lines.append(_transistor(f"XDUMMY{index}", body, body, body, unit, fingers, record["dummies"], body, model))
    return lines


def _output_device(record):
    spec = record["device"]
    return [
        f"* {record['cell']}: one sg13_lv_nmos of {spec['fingers']} fingers in an isolated well at "
        f"{record['drain_current'] * 1e3:g} mA",
        _transistor("XM", "D", "G", "S", spec, spec["fingers"], 1),
    ]


def cap_dummies(record):
    """Dummy units of the ring round an array of rows by columns, or none."""
    if not record["dummy_ring"]:
        return 0
    return 2 * (record["rows"] + record["columns"]) + 4


def _cap_array(record):
    unit = record["unit"]
    size = f"w={_um(unit['width'])} l={_um(unit['length'])}"
    lines = [
        f"* {record['cell']}: cap_cmim array of {record['rows']} by {record['columns']} units of "
        f"{unit['width']:g} by {unit['length']:g} um, {record['target'] * 1e12:g} pF planned",
        # LVS takes the top plate first
        "* top plate first",
    ]
    for index in range(1, record["rows"] * record["columns"] + 1):
        lines.append(f"XC{index} TOP BOTTOM cap_cmim {size} m=1")
    dummies = cap_dummies(record)
    if dummies:
        lines.append(f"* a ring of {dummies} dummy units, both plates on VSS")
        for index in range(1, dummies + 1):
            lines.append(f"XDUMMY{index} VSS VSS cap_cmim {size} m=1")
    return lines


def _rppd_array(record):
    unit = record["unit"]
    size = f"w={_um(unit['width'])} l={_um(unit['length'])} b=0 m=1"
    series, parallel = record["series"], record["parallel"]
    lines = [
        f"* {record['cell']}: rppd array, {series} in series and {parallel} in parallel, units of "
        f"{unit['width']:g} by {unit['length']:g} um, {record['target']:g} ohm planned",
    ]
    for branch in range(1, parallel + 1):
        nodes = ["A"] + [f"N{branch}_{index}" for index in range(1, series)] + ["B"]
        for index in range(series):
            lines.append(f"XR{branch}_{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd {size}")
    if record["dummies"]:
        count = record["dummies"]
        lines.append(f"* {count} dummy unit{'s' if count > 1 else ''} at each end, tied to VSS")
        for index in range(1, 2 * count + 1):
            lines.append(f"XDUMMY{index} VSS VSS VSS rppd {size}")
    return lines


def _coil_lines(record, name="XL1", suffix=""):
    pcell = record["pcell"]
    # the kit's LVS takes the substrate as the last node, here the cell's VSS
    # the kit orders inductor3 as LA, LC, LB and the substrate
    terminals = ("LA", "LC", "LB") if pcell == "inductor3" else ("LA", "LB")
    nodes = " ".join(terminal + suffix for terminal in terminals)
    return [
        f"* {record['cell']}: {pcell} of {record['turns']} turns, {record['width']:g} um wide at "
        f"{record['spacing']:g} um spacing, {record['inner_diameter']:g} um inner diameter",
        f"{name} {nodes} VSS {pcell} w={_um(record['width'])} s={_um(record['spacing'])} "
        f"d={_um(record['inner_diameter'])} nr_r={record['turns']}",
    ]


def _spiral(record):
    return _coil_lines(record)


def _coil_pair(record):
    first, second = coil_pair.pair_coils(record)
    lines = [f"* {record['cell']}: {first['cell']} and {second['cell']} side by side, {record['distance']:g} um "
             f"between centres, the second {'mirrored' if record['mirrored'] else 'wound alike'}"]
    # the coupling between them stands in the benches' coupling lines, not here
    for number, coil in enumerate((first, second), start=1):
        lines += _coil_lines(coil, f"XL{number}", str(number))
    return lines


WRITERS = {"cascode_mirror": _mirror, "reference_stack": _reference_stack, "isolated_nmos": _isolated_nmos,
           "common_centroid_pair": _pair, "output_device": _output_device, "cap_cmim_array": _cap_array, "rppd_array": _rppd_array,
           "spiral_inductor": _spiral, "coil_pair": _coil_pair}


def write(record, path):
    """Write the netlist atomically; a failed write leaves any older file as it was."""
    files.write_text(path, text(record))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell's schematic netlist from its record")
    parser.add_argument("record")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(kinds.read(args.record), args.out)
    except (records.RecordError, NetlistError, OSError) as error:
        print(f"netlist: FAIL ({error})")
        return 1
    print(f"netlist: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
