"""YAML sizing records: what every record shares, its reading, numbers and units, and the field checks.

Each cell module of rfprimitives.cells holds its own kind's fields and checks;
rfprimitives.cells reads a record of any kind through validate below.
"""
import collections
import difflib
import math
import os
import re

import yaml

from rfprimitives.layout.technology import GRID, KIT

class RecordError(Exception):
    """A record that cannot be built; names the file, the key and the reason."""

    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path, self.key, self.reason = path, key, reason


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


# what a number field measures, the SPICE unit word after its scale, the power
# of ten from the SI unit to the field's own, and a spelling for messages
Unit = collections.namedtuple("Unit", "quantity name word shift example")
LENGTH = Unit("length", "micrometres", "m", 6, ("4", "4um"))
CURRENT = Unit("current", "amperes", "A", 0, ("1e-3", "1mA"))
CAPACITANCE = Unit("capacitance", "farads", "F", 0, ("1e-12", "1pF"))
RESISTANCE = Unit("resistance", "ohms", "ohm", 0, ("3000", "3kohm"))
# counts take digits only, as they take no decimal point
COUNT = Unit("count", "whole numbers", "", 0, ("20", "20"))

# SPICE scale suffixes, case-insensitive, so m and M are both milli
SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
_SPELLING = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))([eE][+-]?[0-9]{1,100})?(\s*)([A-Za-z]*)")


def _scale(letters):
    """The power of ten of a leading scale suffix, and the letters after it."""
    lower = letters.lower()
    if lower.startswith("meg"):
        return SCALES["meg"], letters[3:]
    if lower[:1] in SCALES:
        return SCALES[lower[:1]], letters[1:]
    return 0, letters


def _spelled(text, unit):
    """A number with a scale suffix and the field's unit word, in the field's unit.

    Returns None for the number where the text is not one, and a spelling of
    the same figure that the field takes, for the message.
    """
    match = _SPELLING.fullmatch(text.strip())
    if not match:
        return None, unit.example
    coefficient, exponent, space, letters = match.groups()
    mantissa = coefficient + (exponent or "")
    power, word = _scale(letters)
    scale = letters[:len(letters) - len(word)].lower()
    # float rounds the decimal figure once, as it rounds 0.25e-3 written out
    places = (int(exponent[1:]) if exponent else 0) + power + unit.shift
    number = float(f"{coefficient}e{places}")
    if not scale and unit.word[0].lower() in SCALES:
        # F and m alone read as a scale
        example = unit.example
    elif exponent:
        example = (f"{number:g}", f"{mantissa}{scale}{unit.word}")
    else:
        example = (f"{mantissa}e{power + unit.shift}" if power + unit.shift else mantissa,
                   f"{mantissa}{scale}{unit.word}")
    # SPICE takes no space before the suffix
    if space or word.lower() not in ("", unit.word.lower()):
        return None, example
    return number, example


def _quoted(text):
    """The text as a message shows it, cut short."""
    return repr(text if len(text) <= 40 else text[:37] + "...")


def _reading(value, unit):
    """The value of a field as a number in the field's unit, and the reason where it is refused.

    YAML 1.1 reads 5e-3 and 4u as text, so text is read as Python's float
    reads it, or as a number with a SPICE scale suffix and the field's unit.
    """
    if unit is None:
        return value, None
    if unit is COUNT:
        if isinstance(value, str) and re.fullmatch(r"[+-]?[0-9]+", value.strip()):
            try:
                return int(value), None
            except ValueError:
                # int refuses more than 4300 digits
                pass
        if isinstance(value, str):
            return value, f"{_quoted(value)} is not a whole number"
        return value, None
    if not isinstance(value, str):
        return value, None
    try:
        number = float(value)
    except ValueError:
        number, example = _spelled(value, unit)
        if number is None:
            return value, (f"{_quoted(value)} is not a {unit.quantity}; the field takes {unit.name}, "
                           f"such as {example[0]} or {example[1]}")
    if not math.isfinite(number):
        return value, "not a number"
    return number, None


def _reads(unit, check):
    """The check of a field whose text is read in the unit given."""
    check.unit = unit
    return check


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def length_um(minimum, maximum, floor=None, ceiling=None):
    """A length check; floor and ceiling name the bounds where they are not the kit's."""
    def check(value):
        # isfinite overflows on a huge int, so only floats go through it
        if not _number(value) or (isinstance(value, float) and not math.isfinite(value)):
            return "not a number"
        if value < minimum - 1e-9:
            if floor:
                return f"{value} um is below {minimum} um, {floor}"
            return f"{value} um is below the kit's minimum of {minimum} um"
        if value > maximum + 1e-9:
            if ceiling:
                return f"{value} um is above {maximum:g} um, {ceiling}"
            return f"{value} um is above the kit's maximum of {maximum:g} um"
        if not _on_grid(value):
            return f"{value} um is off the {GRID * 1000:g} nm grid"
        return None
    return _reads(LENGTH, check)


def count(minimum, maximum):
    def check(value):
        if isinstance(value, bool) or not isinstance(value, int):
            return "not a whole number"
        if value < minimum:
            return f"{value} is below {minimum}"
        if value > maximum:
            return f"{value} is above {maximum}"
        return None
    return _reads(COUNT, check)


def current_a(maximum):
    def check(value):
        if not _number(value) or (isinstance(value, float) and not math.isfinite(value)):
            return "not a number"
        if value <= 0:
            return "a current must be positive"
        if value > maximum:
            return f"{value} A is above {maximum} A; currents are given in amperes"
        return None
    return _reads(CURRENT, check)


def quantity(unit, maximum):
    """A positive value in F or ohm."""
    def check(value):
        if not _number(value) or (isinstance(value, float) and not math.isfinite(value)):
            return "not a number"
        if value <= 0:
            return f"a value in {unit} must be positive"
        if value > maximum:
            return f"{value} {unit} is above {maximum:g} {unit}"
        return None
    return _reads({"F": CAPACITANCE, "ohm": RESISTANCE}[unit], check)


def flag(value):
    return None if isinstance(value, bool) else "not true or false"


def text(value):
    return None if isinstance(value, str) and value else "not a name"


def choice(*allowed):
    def check(value):
        if not isinstance(value, str) or value not in allowed:
            return f"{value!r} is not one of {', '.join(allowed)}"
        return None
    return check


def even_count(minimum, maximum):
    """A count that must be even, for fingers that start and end on a source stripe."""
    base = count(minimum, maximum)

    def check(value):
        reason = base(value)
        if reason:
            return reason
        if value % 2:
            return f"{value} is odd; a unit needs an even number of fingers, so that it starts and ends on a source"
        return None
    return _reads(COUNT, check)


# the fields of every record
COMMON = {"cell": text, "kind": text, "kit": text}


def _unknown(key, schema):
    """The reason for an unknown key, with the closest known key where one is close."""
    close = difflib.get_close_matches(str(key), list(schema), n=1)
    if close:
        return f"unknown key; did you mean {close[0]}?"
    return f"unknown key; the keys here are {', '.join(schema)}"


def check_fields(path, name, schema, data):
    """Check one mapping of a record; returns a copy with its numbers read in their units."""
    if not isinstance(data, dict):
        raise RecordError(path, name or "record", "expected a mapping")
    prefix = name + "." if name else ""
    for key in data:
        if key not in schema:
            raise RecordError(path, prefix + str(key), _unknown(key, schema))
    checked = {}
    for key, rule in schema.items():
        if key not in data:
            raise RecordError(path, prefix + key, "missing field")
        if isinstance(rule, dict):
            checked[key] = check_fields(path, prefix + key, rule, data[key])
        else:
            value, reason = _reading(data[key], getattr(rule, "unit", None))
            reason = reason or rule(value)
            if reason:
                raise RecordError(path, prefix + key, reason)
            checked[key] = value
    return checked


def _write_back(data, checked):
    """The numbers as read, into the caller's mapping, once the whole record passes."""
    for key, value in checked.items():
        if isinstance(value, dict):
            _write_back(data[key], value)
        else:
            data[key] = value


def validate(data, path, kinds):
    """Check a record mapping against its kind's module in kinds; returns it with its numbers read in
    their units, or raises RecordError.

    Each module of kinds gives FIELDS, its kind's own fields, and check(path, record), its checks across
    fields. A number given as text, such as 5e-3 or 0.25mA, is replaced in the mapping by the number it
    reads as, so that the generators and the netlist writer see numbers wherever they read the record.
    A refused record is left as given.
    """
    if not isinstance(data, dict):
        raise RecordError(path, "record", "expected a mapping")
    for key in ("kind", "kit"):
        if key not in data:
            raise RecordError(path, key, "missing field")
        if text(data[key]):
            raise RecordError(path, key, text(data[key]))
    kind = data["kind"]
    if kind not in kinds:
        raise RecordError(path, "kind", f"unknown kind {kind!r}")
    if data["kit"] != KIT:
        raise RecordError(path, "kit", f"kit {data['kit']!r} is not {KIT}, the only kit this library draws for")
    checked = check_fields(path, "", dict(COMMON, **kinds[kind].FIELDS), data)
    stem = os.path.splitext(os.path.basename(path))[0]
    if path != "<record>" and checked["cell"] != stem:
        raise RecordError(path, "cell", f"cell {checked['cell']!r} differs from the file name {stem!r}")
    kinds[kind].check(path, checked)
    _write_back(data, checked)
    return data


class _UniqueKeyLoader(yaml.SafeLoader):
    """A safe loader that refuses a key given twice or a key that is a list or mapping."""


class _BadKey(Exception):
    def __init__(self, key, line, reason):
        super().__init__(key)
        self.key, self.line, self.reason = key, line, reason


def _mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        line = key_node.start_mark.line + 1
        try:
            hash(key)
        except TypeError:
            raise _BadKey("record", line, f"a {type(key).__name__} given as a key on line {line}") from None
        if key in seen:
            raise _BadKey(str(key), line, f"duplicate key, given again on line {line}")
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def load(path):
    """The mapping of a record file, unchecked; a file that is no readable YAML is a RecordError."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = yaml.load(handle, Loader=_UniqueKeyLoader)
    except FileNotFoundError:
        raise RecordError(path, "record", "file not found") from None
    except _BadKey as error:
        raise RecordError(path, error.key, error.reason) from None
    except yaml.YAMLError as error:
        raise RecordError(path, "record", f"unreadable YAML ({str(error).splitlines()[0]})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(path, "record", f"unreadable file ({error})") from None
    return data
