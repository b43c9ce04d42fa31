"""YAML sizing records: schema, reading and checks against the kit's limits."""
import math
import os

import yaml

from rfprimitives.technology import FINGER_WIDTH_MIN, GATE_LENGTH_MIN, GRID, KIT


class RecordError(Exception):
    """A record that cannot be built; names the file, the key and the reason."""

    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path, self.key, self.reason = path, key, reason


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def length_um(minimum):
    def check(value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return "not a number"
        if value < minimum - 1e-9:
            return f"{value} um is below the kit's minimum of {minimum} um"
        if not _on_grid(value):
            return f"{value} um is off the {GRID * 1000:g} nm grid"
        return None
    return check


def count(minimum, maximum=None):
    def check(value):
        if isinstance(value, bool) or not isinstance(value, int):
            return "not a whole number"
        if value < minimum:
            return f"{value} is below {minimum}"
        if maximum is not None and value > maximum:
            return f"{value} is above {maximum}"
        return None
    return check


def current_a(maximum):
    def check(value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return "not a number"
        if value <= 0:
            return "a current must be positive"
        if value > maximum:
            return f"{value} A is above {maximum} A; currents are given in amperes"
        return None
    return check


def text(value):
    return None if isinstance(value, str) and value else "not a name"


DEVICE = {
    "finger_width": length_um(FINGER_WIDTH_MIN),
    "length": length_um(GATE_LENGTH_MIN),
    "fingers": count(1, 200),
}

MIRROR_UNIT = dict(DEVICE, cascode_fingers=count(1, 200))

RESISTOR = {
    # Rppd.a and Rppd.e of the SG13G2 Layout Rules
    "width": length_um(0.5),
    "length": length_um(0.5),
}

SCHEMAS = {
    "isolated_nmos": {
        "cell": text,
        "kind": text,
        "kit": text,
        "device": DEVICE,
        "drain_current": current_a(0.1),
    },
    "cascode_mirror": {
        "cell": text,
        "kind": text,
        "kit": text,
        "reference_current": current_a(0.01),
        "ratio": count(1, 100),
        "reference_units": count(1, 8),
        "dummies": count(0, 4),
        "unit": MIRROR_UNIT,
        "bias_resistor": RESISTOR,
    },
}


def _check_fields(path, prefix, schema, data):
    if not isinstance(data, dict):
        raise RecordError(path, prefix or "record", "expected a mapping")
    for key in data:
        if key not in schema:
            raise RecordError(path, prefix + str(key), "unknown key")
    for key, rule in schema.items():
        name = prefix + key
        if key not in data:
            raise RecordError(path, name, "missing field")
        if isinstance(rule, dict):
            _check_fields(path, name + ".", rule, data[key])
        else:
            reason = rule(data[key])
            if reason:
                raise RecordError(path, name, reason)


def validate(data, path="<record>"):
    """Check a record mapping; returns it unchanged or raises RecordError."""
    if not isinstance(data, dict):
        raise RecordError(path, "record", "expected a mapping")
    for key in ("kind", "kit"):
        if key not in data:
            raise RecordError(path, key, "missing field")
    kind = data["kind"]
    if kind not in SCHEMAS:
        raise RecordError(path, "kind", f"unknown kind {kind!r}")
    if data.get("kit") != KIT:
        raise RecordError(path, "kit", f"kit {data.get('kit')!r} is not {KIT}, the only kit this library draws for")
    _check_fields(path, "", SCHEMAS[kind], data)
    stem = os.path.splitext(os.path.basename(path))[0]
    if path != "<record>" and data["cell"] != stem:
        raise RecordError(path, "cell", f"cell {data['cell']!r} differs from the file name {stem!r}")
    if data["kind"] == "cascode_mirror" and output_units(data) % 2:
        raise RecordError(path, "ratio", "the output units must split evenly on both sides of the reference")
    return data


class _UniqueKeyLoader(yaml.SafeLoader):
    """A safe loader that refuses a key given twice."""


class _DuplicateKey(Exception):
    def __init__(self, key, line):
        super().__init__(key)
        self.key, self.line = key, line


def _mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise _DuplicateKey(key, key_node.start_mark.line + 1)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def read(path):
    """Read and check one record file."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = yaml.load(handle, Loader=_UniqueKeyLoader)
    except FileNotFoundError:
        raise RecordError(path, "record", "file not found") from None
    except _DuplicateKey as error:
        raise RecordError(path, str(error.key), f"duplicate key, given again on line {error.line}") from None
    except yaml.YAMLError as error:
        raise RecordError(path, "record", f"unreadable YAML ({str(error).splitlines()[0]})") from None
    return validate(data, path)


def output_units(record):
    """Output units of a mirror, from its ratio and reference units."""
    return record["ratio"] * record["reference_units"]
