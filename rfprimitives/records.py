"""YAML sizing records: schema, reading and checks against the kit's limits."""
import collections
import difflib
import math
import os
import re

import yaml

from rfprimitives import inductor_model
from rfprimitives.technology import FINGER_WIDTH_MIN, GATE_LENGTH_MIN, GRID, KIT

# the SG13_dev nmos PCell's technology parameters (nmos_maxW, nmos_maxL, nmos_maxNG)
# nmos_maxW bounds the single finger width ws, the PCell's w over ng
FINGER_WIDTH_MAX = 10.0
GATE_LENGTH_MAX = 10.0
FINGERS_MAX = 100

# Rppd.a and Rppd.e of the SG13G2 Layout Rules
RESISTOR_MIN = 0.5
# the SG13_dev rppd PCell's technology parameters (rppd_maxW, rppd_maxL), 1 mm
RESISTOR_MAX = 1000.0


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


DEVICE = {
    "finger_width": length_um(FINGER_WIDTH_MIN, FINGER_WIDTH_MAX, "the narrowest finger that holds a contact row"),
    "length": length_um(GATE_LENGTH_MIN, GATE_LENGTH_MAX),
    "fingers": count(1, FINGERS_MAX),
}

MIRROR_UNIT = dict(DEVICE, cascode_fingers=count(1, FINGERS_MAX))

# the library draws no slits, so the 0.6 um Metal5 rim round a unit keeps the
# bottom plate within Slt.c's 30 um, and below 2.40 um the kit's cmim PCell
# draws a 1.26 um top plate, under TM1.a; a unit's area then lies well within
# MIM.f and MIM.g
MIM_UNIT = {
    "width": length_um(2.40, 28.8, "where the kit's cmim PCell draws its top plate under TM1.a",
                       "where the bottom plate would need slits (Slt.c)"),
    "length": length_um(2.40, 28.8, "where the kit's cmim PCell draws its top plate under TM1.a",
                        "where the bottom plate would need slits (Slt.c)"),
}
# the nearest whole number of units lies within this of the target
CAPACITANCE_TOLERANCE = 0.02
# MIM.gR of the SG13G2 Layout Rules, the most MIM a chip may hold, in um2; the kit's deck counts it
# over every cell of a run, so an array alone beyond it can never be placed
MIM_AREA_MAX = 174800.0
RESISTANCE_TOLERANCE = 0.01

# a pair's unit and the output device start and end on a source stripe
EVEN_DEVICE = dict(DEVICE, fingers=even_count(2, FINGERS_MAX))

# the kit transistors a pair may use, and the rail each may tie its source to
PAIR_DEVICES = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}

RESISTOR = {
    "width": length_um(RESISTOR_MIN, RESISTOR_MAX),
    "length": length_um(RESISTOR_MIN, RESISTOR_MAX),
}

# Wmin and Smin of the SG13_dev inductor2 and inductor3 PCells
COIL_WIDTH_MIN = inductor_model.WIDTH_MIN
COIL_SPACING_MIN = inductor_model.SPACING_MIN
# below Slt.c of TopMetal1 and TopMetal2, as the PCell draws no slits; the kit's
# deck flags a turn of exactly 30 um at its bends, and passes one of 29.99 um
COIL_WIDTH_MAX = 29.99
# the driver's area row, 160000 um2, is a square of 400 um, and no coil's IND
# marker may be larger; the field bounds below only keep each size under it
COIL_MARKER_MAX = 400.0
# the marker reaches 30 um past the outer turn on each side
COIL_MARKER_MARGIN = 60.0
# each turn adds at least twice the least width and spacing to the marker
COIL_TURNS_MAX = int(COIL_MARKER_MAX // (2 * (COIL_WIDTH_MIN + COIL_SPACING_MIN)))
# least turns of each PCell (minNr_t)
COIL_TURNS_MIN = {"inductor2": 1, "inductor3": 2}
# the 10 nm step that the PCell adds to each turn pitch
PCELL_DIAMETER_GRID = inductor_model.TURN_GRID


def minimum_inner_diameter(width, spacing, turns):
    """Least inner diameter of the inductor PCells, in um: the kit's inductor_minD, as the model holds it.

    The inductor PCells call it from genLayout, and a smaller d is raised to it silently.
    """
    return inductor_model.minimum_diameter(width, spacing, turns)


# the project's records, where a coil pair finds its coils by name
DIRECTORY = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records")
# two of the driver's coils 1 mm apart couple by 0.0003, so a test cell gains nothing further out
PAIR_DISTANCE_MAX = 1000.0
PAIR_COILS = ("first", "second")


def marker_size(width, spacing, diameter, turns):
    """Side of the IND marker's bounding square that the PCell draws, in um.

    Each turn outward grows the diameter by twice the width, the spacing and
    one 10 nm grid step, as the PCell's genLayout draws it.
    """
    diameter = max(diameter, minimum_inner_diameter(width, spacing, turns))
    grown = diameter + 2 * turns * (width + spacing + PCELL_DIAMETER_GRID)
    return grown - 2 * spacing + COIL_MARKER_MARGIN


# the kit states no range for currents, ratio, reference units or dummies,
# so their bounds lie well past what any driver of this kind needs
SCHEMAS = {
    "isolated_nmos": {
        "cell": text,
        "kind": text,
        "kit": text,
        "device": DEVICE,
        # the record takes 1 mA, and a figure in mA read as A is refused
        "drain_current": current_a(0.1),
    },
    "cascode_mirror": {
        "cell": text,
        "kind": text,
        "kit": text,
        # the records take 0.25 mA, and a figure in mA read as A is refused
        "reference_current": current_a(0.01),
        # the source paper's largest mirror is 1:100
        "ratio": count(1, 100),
        # the records use one or two
        "reference_units": count(1, 8),
        # the records use one at each row end
        "dummies": count(0, 4),
        "unit": MIRROR_UNIT,
        "bias_resistor": RESISTOR,
    },
    "common_centroid_pair": {
        "cell": text,
        "kind": text,
        "kit": text,
        "device": choice(*PAIR_DEVICES),
        "unit": EVEN_DEVICE,
        # units of each side; the driver's M1 pair has 20
        "units": count(1, 50),
        # dummy units at each end of the row
        "dummies": count(0, 4),
        # DC current of each side; the driver's M1 takes 5 mA
        "side_current": current_a(0.1),
        # the common source: a port S, or tied to the rail of the device's body
        "source": choice("port", "VSS", "VDD"),
    },
    "cap_cmim_array": {
        "cell": text,
        "kind": text,
        "kit": text,
        # the capacitance the driver plans, in farads
        "target": quantity("F", 1e-9),
        "unit": MIM_UNIT,
        "rows": count(1, 20),
        "columns": count(1, 20),
        # a ring of dummy units round the array, plates on VSS
        "dummy_ring": flag,
        # the largest DC or RMS RF current through the plates
        "current": current_a(0.1),
    },
    "rppd_array": {
        "cell": text,
        "kind": text,
        "kit": text,
        # the resistance the driver plans, in ohms
        "target": quantity("ohm", 1e6),
        "unit": RESISTOR,
        "series": count(1, 50),
        "parallel": count(1, 50),
        # dummy units at each end of the row, tied to VSS
        "dummies": count(0, 4),
        # the largest DC or RMS RF current through the array
        "current": current_a(0.1),
    },
    "output_device": {
        "cell": text,
        "kind": text,
        "kit": text,
        "device": EVEN_DEVICE,
        # the driver's M2 takes 5 mA
        "drain_current": current_a(0.1),
    },
    "spiral_inductor": {
        "cell": text,
        "kind": text,
        "kit": text,
        "pcell": choice(*COIL_TURNS_MIN),
        "turns": count(1, COIL_TURNS_MAX),
        "width": length_um(COIL_WIDTH_MIN, COIL_WIDTH_MAX, ceiling="below the 30 um where TopMetal2 needs slits (Slt.c)"),
        "spacing": length_um(COIL_SPACING_MIN, COIL_MARKER_MAX, ceiling="the largest IND marker"),
        # the least minimum of any width, spacing and turns; each record's own is checked after
        "inner_diameter": length_um(minimum_inner_diameter(COIL_WIDTH_MIN, COIL_SPACING_MIN, 1),
                                    COIL_MARKER_MAX - COIL_MARKER_MARGIN,
                                    "the PCell's least inner diameter",
                                    "the largest IND marker less its margin"),
        # the largest DC or RMS RF current in any turn or terminal; the driver's coils take 15 mA
        "current": current_a(0.1),
    },
    "coil_pair": {
        "cell": text,
        "kind": text,
        "kit": text,
        # spiral_inductor records of the project, the first on the left
        "first": text,
        "second": text,
        # between the markers' centres, at one height; the least follows the coils
        "distance": length_um(0.0, PAIR_DISTANCE_MAX, "as a distance is never negative", "where two of the driver's coils couple by 0.0003"),
        # the second coil mirrored about its own upright axis
        "mirrored": flag,
    },
}


def _unknown(key, schema):
    """The reason for an unknown key, with the closest known key where one is close."""
    close = difflib.get_close_matches(str(key), list(schema), n=1)
    if close:
        return f"unknown key; did you mean {close[0]}?"
    return f"unknown key; the keys here are {', '.join(schema)}"


def _check_fields(path, name, schema, data):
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
            checked[key] = _check_fields(path, prefix + key, rule, data[key])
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


def _check_pcells(path, record):
    """Each drawn device of a mirror is one nmos PCell, within nmos_maxNG fingers."""
    unit = record["unit"]
    units = {
        "output half": output_units(record) // 2,
        "reference": record["reference_units"],
        "dummies": record["dummies"],
    }
    for row, key in (("common-source", "fingers"), ("common-gate", "cascode_fingers")):
        for device, number in units.items():
            fingers = number * unit[key]
            if fingers > FINGERS_MAX:
                raise RecordError(
                    path, "unit." + key,
                    f"the {row} {device} would be one nmos PCell of {fingers} fingers, "
                    f"above the kit's {FINGERS_MAX}")


def _check_pair(path, record):
    """The dummies fit one PCell, and a tied source goes to the rail of the device's body."""
    fingers = record["dummies"] * record["unit"]["fingers"]
    if fingers > FINGERS_MAX:
        raise RecordError(path, "unit.fingers", f"the dummy at each end would be one PCell of {fingers} fingers, "
                          f"above the kit's {FINGERS_MAX}")
    rail = PAIR_DEVICES[record["device"]]
    if record["source"] not in ("port", rail):
        raise RecordError(path, "source", f"a {record['device']} source is a port or tied to {rail}, "
                          f"not {record['source']}")


def _check_cap_array(path, record):
    """The nearest whole number of units to the target, within the tolerance."""
    from rfprimitives import passives
    unit = record["unit"]
    each = passives.cmim_unit_f(unit["width"], unit["length"])
    units = record["rows"] * record["columns"]
    nearest = max(1, round(record["target"] / each))
    if units != nearest:
        raise RecordError(path, "rows", f"{units} units of {each * 1e15:.2f} fF; the nearest whole number to "
                          f"{record['target'] * 1e12:g} pF is {nearest}")
    total = units * each
    if abs(total / record["target"] - 1) > CAPACITANCE_TOLERANCE:
        raise RecordError(path, "unit", f"{units} units give {total * 1e12:.4g} pF, more than "
                          f"{CAPACITANCE_TOLERANCE * 100:g} percent from {record['target'] * 1e12:g} pF")
    drawn = (record["rows"] + 2) * (record["columns"] + 2) if record["dummy_ring"] else units
    area = drawn * unit["width"] * unit["length"]
    if area > MIM_AREA_MAX + 1e-6:
        raise RecordError(path, "rows", f"{drawn} units draw {area:.0f} um2 of MIM, above the {MIM_AREA_MAX:g} um2 "
                          "that a chip may hold (MIM.gR)")


def _check_rppd_array(path, record):
    """The array's nominal resistance lies near the target, and each branch carries its current."""
    from rfprimitives import passives
    from rfprimitives.technology import RPPD_MA_PER_UM
    total = passives.rppd_array_ohm(record)
    if abs(total / record["target"] - 1) > RESISTANCE_TOLERANCE:
        raise RecordError(path, "unit", f"{record['series']} in series and {record['parallel']} in parallel give "
                          f"{total:.1f} ohm, more than {RESISTANCE_TOLERANCE * 100:g} percent from "
                          f"{record['target']:g} ohm")
    branch_ma = record["current"] * 1e3 / record["parallel"]
    if branch_ma > RPPD_MA_PER_UM * record["unit"]["width"] + 1e-12:
        raise RecordError(path, "current", f"{branch_ma:.3f} mA in a {record['unit']['width']:g} um rppd is over "
                          f"{RPPD_MA_PER_UM} mA/um (SG13G2 Process Specification, section 2.8)")


def _check_spiral(path, record):
    """The PCell draws the record as given: enough turns, an even count for
    inductor3, an inner diameter it would not raise, and a marker within bound."""
    pcell, turns = record["pcell"], record["turns"]
    width, spacing, diameter = record["width"], record["spacing"], record["inner_diameter"]
    least = COIL_TURNS_MIN[pcell]
    if turns < least:
        raise RecordError(path, "turns", f"{turns} is below {least}, the least turns of {pcell}")
    if pcell == "inductor3" and turns % 2:
        raise RecordError(path, "turns", f"{turns} is odd; inductor3 needs an even number of turns "
                          "(three turns break TM2.b)")
    minimum = minimum_inner_diameter(width, spacing, turns)
    if diameter < minimum - 1e-9:
        raise RecordError(path, "inner_diameter", f"{diameter} um is below {minimum:.3f} um, the least inner "
                          f"diameter of {pcell} at this width, spacing and turns, which the PCell would draw "
                          "in its place")
    marker = marker_size(width, spacing, diameter, turns)
    if marker > COIL_MARKER_MAX + 1e-9:
        raise RecordError(path, "inner_diameter", f"the IND marker would be {marker:.2f} um wide, above "
                          f"{COIL_MARKER_MAX:g} um, a side of the driver's 160000 um2 area row")


def pair_coils(record, path="<record>"):
    """The two spiral_inductor records that a coil pair names, read from the project's records."""
    found = []
    for key in PAIR_COILS:
        name = record[key]
        if not re.fullmatch(r"\w+", name):
            raise RecordError(path, key, f"{name!r} is not a record name")
        source = os.path.join(DIRECTORY, name + ".yaml")
        if not os.path.isfile(source):
            raise RecordError(path, key, f"no record {name} among the project's records")
        try:
            coil = _load(source)
        except RecordError as error:
            raise RecordError(path, key, f"record {name} is refused ({error.key}: {error.reason})") from None
        # the kind first, so that a pair naming a pair never reads itself round
        kind = coil.get("kind") if isinstance(coil, dict) else None
        if kind != "spiral_inductor":
            raise RecordError(path, key, f"record {name} is of kind {kind}, not spiral_inductor")
        try:
            found.append(validate(coil, source))
        except RecordError as error:
            raise RecordError(path, key, f"record {name} is refused ({error.key}: {error.reason})") from None
    return found


def pair_distance_min(first, second):
    """Least centre distance of two coil records side by side, in um: both shield rings and the Metal1 space."""
    from rfprimitives import spiral
    from rfprimitives.technology import RULES
    markers = [marker_size(coil["width"], coil["spacing"], coil["inner_diameter"], coil["turns"])
               for coil in (first, second)]
    return sum(markers) / 2 + 2 * (spiral.RING_CLEARANCE + spiral.RING_WIDTH) + RULES["metal1_wide_space"]


def _check_coil_pair(path, record):
    """Both coils are spiral_inductor records, and their shield rings keep apart."""
    first, second = pair_coils(record, path)
    least = pair_distance_min(first, second)
    if record["distance"] < least - 1e-9:
        raise RecordError(path, "distance", f"{record['distance']} um is below {least:.3f} um, where the shield "
                          f"rings of {first['cell']} and {second['cell']} would lie closer than the Metal1 space")


def validate(data, path="<record>"):
    """Check a record mapping; returns it with its numbers read in their units, or raises RecordError.

    A number given as text, such as 5e-3 or 0.25mA, is replaced in the mapping
    by the number it reads as, so that the generators and the netlist writer
    see numbers wherever they read the record. A refused record is left as given.
    """
    if not isinstance(data, dict):
        raise RecordError(path, "record", "expected a mapping")
    for key in ("kind", "kit"):
        if key not in data:
            raise RecordError(path, key, "missing field")
        if text(data[key]):
            raise RecordError(path, key, text(data[key]))
    kind = data["kind"]
    if kind not in SCHEMAS:
        raise RecordError(path, "kind", f"unknown kind {kind!r}")
    if data["kit"] != KIT:
        raise RecordError(path, "kit", f"kit {data['kit']!r} is not {KIT}, the only kit this library draws for")
    checked = _check_fields(path, "", SCHEMAS[kind], data)
    stem = os.path.splitext(os.path.basename(path))[0]
    if path != "<record>" and checked["cell"] != stem:
        raise RecordError(path, "cell", f"cell {checked['cell']!r} differs from the file name {stem!r}")
    if kind == "common_centroid_pair":
        _check_pair(path, checked)
    if kind == "cap_cmim_array":
        _check_cap_array(path, checked)
    if kind == "rppd_array":
        _check_rppd_array(path, checked)
    if kind == "spiral_inductor":
        _check_spiral(path, checked)
    if kind == "coil_pair":
        _check_coil_pair(path, checked)
    if kind == "cascode_mirror":
        if output_units(checked) % 2:
            raise RecordError(path, "ratio", "the output units must split evenly on both sides of the reference")
        _check_pcells(path, checked)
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


def read(path):
    """Read and check one record file."""
    return validate(_load(path), path)


def _load(path):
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


def output_units(record):
    """Output units of a mirror, from its ratio and reference units."""
    return record["ratio"] * record["reference_units"]
