"""Every kind of record with its cell module: reading and checking a record of any kind, and its ports."""
from rfprimitives import records
from rfprimitives.cells import (cap_array, coil_pair, isolated_nmos, mirror, output_device, pair, reference_stack,
                                rppd_array, spiral)

KINDS = {module.KIND: module for module in (isolated_nmos, mirror, reference_stack, pair, output_device, cap_array,
                                            rppd_array, spiral, coil_pair)}


def validate(data, path="<record>"):
    """Check a record mapping of any kind; returns it with its numbers read, or raises RecordError."""
    return records.validate(data, path, KINDS)


def read(path):
    """Read and check one record file."""
    return validate(records.load(path), path)


def ports(record):
    """The cell's ports in the subcircuit's order."""
    if record.get("kind") not in KINDS:
        raise records.RecordError(record.get("cell", "<record>"), "kind", f"no cell of kind {record.get('kind')!r}")
    return KINDS[record["kind"]].ports(record)
