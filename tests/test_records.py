import glob
import json
import os
import random
import re

import pytest
import yaml

from rfprimitives import build, records
from rfprimitives.cells import fields, kinds, mirror, spiral
from rfprimitives.layout import kit
from rfprimitives.records import RecordError

def schema(kind):
    """Every field of a kind, the common ones first, as the reader checks them."""
    return dict(records.COMMON, **kinds.KINDS[kind].FIELDS)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name + ".yaml")


def expect_error(path, key, reason):
    with pytest.raises(RecordError) as caught:
        kinds.read(path)
    error = caught.value
    assert error.path == path
    assert error.key == key
    assert reason in error.reason
    message = str(error)
    assert path in message
    assert f": {key}: " in message
    assert reason in message
    return error


DROP = object()


def write_variant(tmp_path, base, changes):
    """The base case with changes at dotted keys, under the base's file name."""
    with open(case(base), encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    for dotted, value in changes.items():
        *parents, last = dotted.split(".")
        node = data
        for parent in parents:
            node = node[parent]
        if value is DROP:
            del node[last]
        else:
            node[last] = value
    path = str(tmp_path / (base + ".yaml"))
    with open(path, "w", encoding="utf-8") as handle:
        yaml.safe_dump(data, handle)
    return path


# the project's records, so that a new record needs no test edit
PROJECT_RECORDS = sorted(glob.glob(os.path.join(ROOT, "records", "*.yaml")))


def test_project_records_read():
    assert PROJECT_RECORDS, "no records in records/"
    names = [os.path.splitext(os.path.basename(path))[0] for path in PROJECT_RECORDS]
    read = {name: kinds.read(path) for name, path in zip(names, PROJECT_RECORDS)}
    assert read["mirror_1to20"]["ratio"] == 20
    assert mirror.output_units(read["mirror_1to20"]) == 20
    assert read["mirror_1to5"]["ratio"] == 5
    assert mirror.output_units(read["mirror_1to5"]) == 10
    for record in read.values():
        assert record["kit"] == "ihp-sg13g2"
    for name in ("mirror_1to20", "mirror_1to5"):
        assert read[name]["reference_current"] == pytest.approx(0.25e-3, rel=1e-9, abs=0)
    assert read["isolated_nmos"]["drain_current"] == pytest.approx(1e-3, rel=1e-9, abs=0)
    # the driver's planned M1 pair and M2
    pair = read["pair_m1"]
    assert (pair["units"], pair["unit"]["fingers"], pair["unit"]["finger_width"]) == (20, 4, 4.0)
    assert pair["side_current"] == pytest.approx(5e-3, rel=1e-9, abs=0)
    assert pair["source"] == "VSS"
    assert read["pair_pmos"]["source"] == "port"
    assert read["pair_pmos"]["units"] * read["pair_pmos"]["unit"]["fingers"] == 8
    assert read["m2_device"]["device"]["fingers"] == 40
    # the reference stack's unit is the pair's, and its cascode unit two of M2's fingers
    stack = read["reference_stack"]
    assert stack["reference_current"] == pytest.approx(0.25e-3, rel=1e-9, abs=0)
    assert (stack["reference_units"], stack["dummies"]) == (1, 1)
    assert {key: stack["unit"][key] for key in pair["unit"]} == pair["unit"]
    m2 = read["m2_device"]["device"]
    assert (stack["unit"]["cascode_fingers"], stack["unit"]["finger_width"], stack["unit"]["length"]) == (
        2, m2["finger_width"], m2["length"])
    # 1:20 to the pair's side and to M2
    assert pair["units"] * pair["unit"]["fingers"] == 20 * stack["reference_units"] * stack["unit"]["fingers"]
    assert m2["fingers"] == 20 * stack["reference_units"] * stack["unit"]["cascode_fingers"]
    assert read["m2_device"]["drain_current"] == pytest.approx(5e-3, rel=1e-9, abs=0)
    # the driver's coils: two-turn inductor2 halves and a centre-tapped inductor3
    for name in ("coil_input", "coil_load"):
        assert (read[name]["pcell"], read[name]["turns"]) == ("inductor2", 2)
    assert read["coil_load_ct"]["pcell"] == "inductor3"
    assert read["coil_load_ct"]["turns"] % 2 == 0
    # every number field reaches the generators as a number
    for name, record in read.items():
        fields = list(number_fields(schema(record["kind"]), record))
        assert fields, name
        for field, unit, value in fields:
            assert not isinstance(value, bool), (name, field)
            assert isinstance(value, int if unit is records.COUNT else (int, float)), (name, field)


def number_fields(schema, record, prefix=""):
    """Each field of a record read in a unit, with its unit and value."""
    for key, rule in schema.items():
        if isinstance(rule, dict):
            yield from number_fields(rule, record[key], prefix + key + ".")
        elif getattr(rule, "unit", None):
            yield prefix + key, rule.unit, record[key]


@pytest.mark.parametrize("base", ["mirror_limits", "stack_limits", "isolated_limits", "pair_limits", "output_limits",
                                  "cap_limits", "rppd_limits", "coil_limits"])
def test_limit_bases_read(base):
    assert kinds.read(case(base))["cell"] == base


@pytest.mark.parametrize(
    "name, key, reason",
    [
        ("unknown_key", "spacing", "unknown key"),
        ("missing_field", "dummies", "missing field"),
        ("missing_unit_field", "unit.length", "missing field"),
        ("finger_off_grid", "unit.finger_width", "off the 10 nm grid"),
        ("short_gate", "unit.length", "below the kit's minimum of 0.13 um"),
        ("narrow_finger", "unit.finger_width", "below 0.3 um, the narrowest finger that holds a contact row"),
        ("wrong_kit", "kit", "'nokit' is not ihp-sg13g2"),
        ("garbled", "record", "unreadable YAML"),
        ("not_mapping", "record", "expected a mapping"),
        ("odd_output_units", "ratio", "split evenly"),
        ("current_in_milliamperes", "reference_current", "0.25 A is above 0.01 A"),
        ("drain_current_in_milliamperes", "drain_current", "5 A is above 0.1 A"),
        ("cell_name", "cell", "differs from the file name"),
        ("unknown_key_close", "side_curent", "unknown key; did you mean side_current?"),
    ],
)
def test_bad_case_names_file_key_and_reason(name, key, reason):
    expect_error(case(name), key, reason)


def test_duplicate_key():
    # PyYAML keeps the last of two equal keys unless the reader refuses them
    expect_error(case("duplicate_key"), "ratio", "duplicate")


def test_missing_file():
    expect_error(case("no_such_record"), "record", "file not found")


# every field of the mirror schema, dropped in turn
MIRROR_FIELDS = [
    "cell", "kind", "kit", "reference_current", "ratio", "reference_units", "dummies",
    "unit", "bias_resistor",
    "unit.finger_width", "unit.length", "unit.fingers", "unit.cascode_fingers",
    "bias_resistor.width", "bias_resistor.length",
]


@pytest.mark.parametrize("field", MIRROR_FIELDS)
def test_each_missing_field(tmp_path, field):
    expect_error(write_variant(tmp_path, "mirror_limits", {field: DROP}), field, "missing field")


# the reference stack has the mirror's fields but its ratio
STACK_FIELDS = [field for field in MIRROR_FIELDS if field != "ratio"]


@pytest.mark.parametrize("field", STACK_FIELDS)
def test_each_missing_stack_field(tmp_path, field):
    expect_error(write_variant(tmp_path, "stack_limits", {field: DROP}), field, "missing field")


def test_stack_fields_are_the_mirrors_but_ratio():
    assert list(schema("reference_stack")) == [field for field in schema("cascode_mirror") if field != "ratio"]
    assert list(schema("reference_stack")) == [field for field in STACK_FIELDS if "." not in field]


@pytest.mark.parametrize("field", ["unit.spacing", "bias_resistor.fingers"])
def test_nested_unknown_key(tmp_path, field):
    expect_error(write_variant(tmp_path, "mirror_limits", {field: 1}), field, "unknown key")


# value just inside and just past each limit of the schema
INSIDE = [
    ("mirror_limits", {"unit.finger_width": 0.3}),
    ("mirror_limits", {"unit.finger_width": 4.01}),
    ("mirror_limits", {"unit.length": 0.13}),
    ("mirror_limits", {"unit.fingers": 1}),
    # ratio 2 keeps each drawn device at 100 fingers
    ("mirror_limits", {"unit.fingers": 100, "ratio": 2}),
    ("mirror_limits", {"unit.cascode_fingers": 1}),
    ("mirror_limits", {"unit.cascode_fingers": 100, "ratio": 2}),
    ("mirror_limits", {"unit.finger_width": 10.0}),
    ("mirror_limits", {"unit.length": 10.0}),
    ("mirror_limits", {"reference_current": 0.01}),
    ("mirror_limits", {"reference_current": 1e-9}),
    # ratio 1 needs two reference units for an even split
    ("mirror_limits", {"ratio": 1, "reference_units": 2}),
    # with few enough fingers a unit for 100 fingers in one PCell
    ("mirror_limits", {"ratio": 100, "unit.fingers": 2}),
    ("mirror_limits", {"reference_units": 8, "ratio": 2}),
    ("mirror_limits", {"dummies": 0}),
    ("mirror_limits", {"dummies": 4}),
    ("mirror_limits", {"bias_resistor.width": 0.5}),
    ("mirror_limits", {"bias_resistor.length": 0.5}),
    ("mirror_limits", {"bias_resistor.width": 1000.0}),
    ("mirror_limits", {"bias_resistor.length": 1000}),
    ("stack_limits", {"unit.finger_width": 0.3}),
    ("stack_limits", {"unit.finger_width": 10.0}),
    ("stack_limits", {"unit.length": 0.13}),
    ("stack_limits", {"unit.length": 10.0}),
    ("stack_limits", {"unit.fingers": 1}),
    ("stack_limits", {"unit.fingers": 100}),
    ("stack_limits", {"unit.cascode_fingers": 1}),
    ("stack_limits", {"unit.cascode_fingers": 100}),
    ("stack_limits", {"reference_current": 0.01}),
    ("stack_limits", {"reference_current": 1e-9}),
    # one reference unit needs no even split, as there are no output halves
    ("stack_limits", {"reference_units": 1}),
    ("stack_limits", {"reference_units": 3}),
    ("stack_limits", {"reference_units": 8}),
    ("stack_limits", {"dummies": 0}),
    ("stack_limits", {"dummies": 4}),
    ("stack_limits", {"bias_resistor.width": 0.5}),
    ("stack_limits", {"bias_resistor.width": 1000.0}),
    ("stack_limits", {"bias_resistor.length": 0.5}),
    ("stack_limits", {"bias_resistor.length": 1000.0}),
    ("isolated_limits", {"drain_current": 0.1}),
    ("isolated_limits", {"device.fingers": 100}),
    ("isolated_limits", {"device.finger_width": 10.0}),
    ("isolated_limits", {"device.length": 10.0}),
    ("isolated_limits", {"device.finger_width": 0.3}),
    ("isolated_limits", {"device.length": 0.13}),
    ("pair_limits", {"unit.fingers": 2}),
    ("pair_limits", {"unit.fingers": 100}),
    ("pair_limits", {"unit.fingers": 50, "dummies": 2}),
    ("pair_limits", {"units": 1}),
    ("pair_limits", {"units": 50}),
    ("pair_limits", {"dummies": 0}),
    ("pair_limits", {"dummies": 4}),
    ("pair_limits", {"side_current": 0.1}),
    ("pair_limits", {"source": "port"}),
    ("pair_limits", {"device": "sg13_lv_pmos", "source": "VDD"}),
    ("pair_limits", {"device": "sg13_lv_pmos", "source": "port"}),
    ("output_limits", {"device.fingers": 2}),
    ("output_limits", {"device.fingers": 100}),
    ("output_limits", {"drain_current": 0.1}),
    # one unit of 28.8 by 28.8 um: 1.5 * 829.44 + 0.04 * 115.2 = 1248.768 fF
    ("cap_limits", {"unit.width": 28.8, "unit.length": 28.8, "rows": 1, "columns": 1, "target": 1.248768e-12}),
    # one unit of 2.4 by 2.4 um: 1.5 * 5.76 + 0.04 * 9.6 = 9.024 fF
    ("cap_limits", {"unit.width": 2.4, "unit.length": 2.4, "rows": 1, "columns": 1, "target": 9.024e-15}),
    ("cap_limits", {"rows": 20, "columns": 20, "target": 55.9104e-12}),
    # 4 units give 0.559104 pF, within 2 percent of each target
    ("cap_limits", {"target": 0.5705e-12}),
    ("cap_limits", {"target": 0.5482e-12}),
    ("cap_limits", {"dummy_ring": False}),
    ("cap_limits", {"current": 0.1, "rows": 1, "columns": 4}),
    # MIM.gR: 400 units of 20.9 um draw 174724 um2, and 441 of 19.9 um with the dummy ring 174640 um2
    ("cap_limits", {"rows": 20, "columns": 20, "unit.width": 20.9, "unit.length": 20.9, "dummy_ring": False,
                    "target": 263.4236e-12}),
    ("cap_limits", {"rows": 19, "columns": 19, "unit.width": 19.9, "unit.length": 19.9,
                    "target": 215.588839e-12}),
    # 2 in parallel of 377.445 ohm give 188.723 ohm, within 1 percent of each target
    ("rppd_limits", {"target": 186.86}),
    ("rppd_limits", {"target": 190.62}),
    ("rppd_limits", {"series": 50, "parallel": 50, "target": 377.45}),
    # each branch of 2 um carries at most 2.4 mA
    ("rppd_limits", {"current": 4.8e-3}),
    ("rppd_limits", {"dummies": 0}),
    ("rppd_limits", {"dummies": 4}),
    ("coil_limits", {"width": 2.0}),
    # the least d of one turn at 29.99 um is 149.91 um
    ("coil_limits", {"width": 29.99, "turns": 1, "inner_diameter": 150.0}),
    ("coil_limits", {"spacing": 2.1}),
    ("coil_limits", {"spacing": 20.0}),
    ("coil_limits", {"turns": 1}),
    ("coil_limits", {"pcell": "inductor3", "turns": 2}),
    ("coil_limits", {"pcell": "inductor3", "turns": 4, "width": 7.5, "inner_diameter": 122.7}),
    # inductor_minD of 10 um, 2.1 um and two turns is 91.795 um
    ("coil_limits", {"inner_diameter": 91.8}),
    ("coil_limits", {"width": 2.0, "turns": 1, "inner_diameter": 14.76}),
    # a marker of 400.00 um
    ("coil_limits", {"inner_diameter": 295.76}),
    # 36 turns of the least width and spacing at their least d make a marker of 397.25 um
    ("coil_limits", {"width": 2.0, "turns": 36, "inner_diameter": 45.53}),
    ("coil_limits", {"current": 0.1}),
    ("coil_limits", {"current": 1e-9}),
]

PAST = [
    ("mirror_limits", {"unit.finger_width": 0.29}, "unit.finger_width", "below 0.3 um, the narrowest finger that holds a contact row"),
    ("mirror_limits", {"unit.finger_width": 0.299}, "unit.finger_width", "below 0.3 um, the narrowest finger that holds a contact row"),
    ("mirror_limits", {"unit.finger_width": 4.005}, "unit.finger_width", "off the 10 nm grid"),
    ("mirror_limits", {"unit.finger_width": 4.001}, "unit.finger_width", "off the 10 nm grid"),
    ("mirror_limits", {"unit.length": 0.12}, "unit.length", "below the kit's minimum of 0.13 um"),
    ("mirror_limits", {"unit.length": 0.129}, "unit.length", "below the kit's minimum of 0.13 um"),
    ("mirror_limits", {"unit.length": 0.135}, "unit.length", "off the 10 nm grid"),
    ("mirror_limits", {"unit.fingers": 0}, "unit.fingers", "0 is below 1"),
    ("mirror_limits", {"unit.fingers": 101}, "unit.fingers", "101 is above 100"),
    ("mirror_limits", {"unit.fingers": 3.0}, "unit.fingers", "not a whole number"),
    ("mirror_limits", {"unit.cascode_fingers": 0}, "unit.cascode_fingers", "0 is below 1"),
    ("mirror_limits", {"unit.cascode_fingers": 101}, "unit.cascode_fingers", "101 is above 100"),
    ("mirror_limits", {"unit.finger_width": 10.01}, "unit.finger_width", "above the kit's maximum of 10 um"),
    ("mirror_limits", {"unit.finger_width": 5e6}, "unit.finger_width", "above the kit's maximum of 10 um"),
    ("mirror_limits", {"unit.length": 10.01}, "unit.length", "above the kit's maximum of 10 um"),
    ("mirror_limits", {"reference_current": 0.0100001}, "reference_current", "above 0.01 A"),
    ("mirror_limits", {"reference_current": 0.0}, "reference_current", "must be positive"),
    ("mirror_limits", {"reference_current": -0.25e-3}, "reference_current", "must be positive"),
    ("mirror_limits", {"reference_current": "0.25 mA"}, "reference_current",
     "'0.25 mA' is not a current; the field takes amperes, such as 0.25e-3 or 0.25mA"),
    ("mirror_limits", {"ratio": 0}, "ratio", "0 is below 1"),
    ("mirror_limits", {"ratio": 101}, "ratio", "101 is above 100"),
    ("mirror_limits", {"reference_units": 0}, "reference_units", "0 is below 1"),
    ("mirror_limits", {"reference_units": 9}, "reference_units", "9 is above 8"),
    ("mirror_limits", {"dummies": -1}, "dummies", "-1 is below 0"),
    ("mirror_limits", {"dummies": 5}, "dummies", "5 is above 4"),
    ("mirror_limits", {"dummies": True}, "dummies", "not a whole number"),
    ("mirror_limits", {"bias_resistor.width": 0.49}, "bias_resistor.width", "below the kit's minimum of 0.5 um"),
    ("mirror_limits", {"bias_resistor.length": 0.49}, "bias_resistor.length", "below the kit's minimum of 0.5 um"),
    ("mirror_limits", {"bias_resistor.width": 1000.01}, "bias_resistor.width", "above the kit's maximum of 1000 um"),
    ("mirror_limits", {"bias_resistor.width": 1.5e6}, "bias_resistor.width", "above the kit's maximum of 1000 um"),
    ("mirror_limits", {"bias_resistor.length": 1000.01}, "bias_resistor.length", "above the kit's maximum of 1000 um"),
    # an int too large for a float
    ("mirror_limits", {"bias_resistor.length": 10**400}, "bias_resistor.length", "above the kit's maximum of 1000 um"),
    ("mirror_limits", {"reference_current": float("inf")}, "reference_current", "not a number"),
    ("mirror_limits", {"reference_current": float("nan")}, "reference_current", "not a number"),
    ("mirror_limits", {"ratio": 1}, "ratio", "split evenly"),
    ("mirror_limits", {"ratio": 7, "reference_units": 3}, "ratio", "split evenly"),
    ("mirror_limits", {"kind": "mirror"}, "kind", "unknown kind 'mirror'"),
    ("stack_limits", {"unit.finger_width": 0.29}, "unit.finger_width", "below 0.3 um, the narrowest finger that holds a contact row"),
    ("stack_limits", {"unit.finger_width": 10.01}, "unit.finger_width", "above the kit's maximum of 10 um"),
    ("stack_limits", {"unit.finger_width": 4.005}, "unit.finger_width", "off the 10 nm grid"),
    ("stack_limits", {"unit.length": 0.12}, "unit.length", "below the kit's minimum of 0.13 um"),
    ("stack_limits", {"unit.length": 10.01}, "unit.length", "above the kit's maximum of 10 um"),
    ("stack_limits", {"unit.fingers": 0}, "unit.fingers", "0 is below 1"),
    ("stack_limits", {"unit.fingers": 101}, "unit.fingers", "101 is above 100"),
    ("stack_limits", {"unit.cascode_fingers": 0}, "unit.cascode_fingers", "0 is below 1"),
    ("stack_limits", {"unit.cascode_fingers": 101}, "unit.cascode_fingers", "101 is above 100"),
    ("stack_limits", {"reference_current": 0.0100001}, "reference_current", "above 0.01 A"),
    ("stack_limits", {"reference_current": 0.25}, "reference_current", "0.25 A is above 0.01 A"),
    ("stack_limits", {"reference_current": 0.0}, "reference_current", "must be positive"),
    ("stack_limits", {"reference_current": "0.25 mA"}, "reference_current",
     "'0.25 mA' is not a current; the field takes amperes, such as 0.25e-3 or 0.25mA"),
    ("stack_limits", {"reference_units": 0}, "reference_units", "0 is below 1"),
    ("stack_limits", {"reference_units": 9}, "reference_units", "9 is above 8"),
    ("stack_limits", {"dummies": -1}, "dummies", "-1 is below 0"),
    ("stack_limits", {"dummies": 5}, "dummies", "5 is above 4"),
    ("stack_limits", {"bias_resistor.width": 0.49}, "bias_resistor.width", "below the kit's minimum of 0.5 um"),
    ("stack_limits", {"bias_resistor.width": 1000.01}, "bias_resistor.width", "above the kit's maximum of 1000 um"),
    ("stack_limits", {"bias_resistor.length": 0.49}, "bias_resistor.length", "below the kit's minimum of 0.5 um"),
    ("stack_limits", {"bias_resistor.length": 1000.01}, "bias_resistor.length", "above the kit's maximum of 1000 um"),
    # the ratio belongs to the mirror that the stack's output cells make
    ("stack_limits", {"ratio": 20}, "ratio", "unknown key"),
    ("stack_limits", {"kind": "stack"}, "kind", "unknown kind 'stack'"),
    ("isolated_limits", {"drain_current": 0.1000001}, "drain_current", "above 0.1 A"),
    ("isolated_limits", {"device.fingers": 101}, "device.fingers", "101 is above 100"),
    ("isolated_limits", {"device.finger_width": 10.01}, "device.finger_width", "above the kit's maximum of 10 um"),
    ("isolated_limits", {"device.length": 10.01}, "device.length", "above the kit's maximum of 10 um"),
    ("isolated_limits", {"device.finger_width": 0.29}, "device.finger_width", "below 0.3 um, the narrowest finger that holds a contact row"),
    ("isolated_limits", {"device.length": 0.12}, "device.length", "below the kit's minimum of 0.13 um"),
    ("pair_limits", {"unit.fingers": 3}, "unit.fingers", "3 is odd"),
    ("pair_limits", {"unit.fingers": 1}, "unit.fingers", "1 is below 2"),
    ("pair_limits", {"unit.fingers": 0}, "unit.fingers", "0 is below 2"),
    ("pair_limits", {"unit.fingers": 101}, "unit.fingers", "101 is above 100"),
    ("pair_limits", {"unit.fingers": 102}, "unit.fingers", "102 is above 100"),
    ("pair_limits", {"unit.fingers": 52, "dummies": 2}, "unit.fingers", "one PCell of 104 fingers"),
    ("pair_limits", {"units": 0}, "units", "0 is below 1"),
    ("pair_limits", {"units": 51}, "units", "51 is above 50"),
    ("pair_limits", {"dummies": 5}, "dummies", "5 is above 4"),
    ("pair_limits", {"side_current": 0.1000001}, "side_current", "above 0.1 A"),
    ("pair_limits", {"side_current": 0.0}, "side_current", "must be positive"),
    ("pair_limits", {"device": "sg13_lv_nfet"}, "device", "is not one of sg13_lv_nmos, sg13_lv_pmos"),
    ("pair_limits", {"source": "vss"}, "source", "is not one of port, VSS, VDD"),
    ("pair_limits", {"source": "VDD"}, "source", "a sg13_lv_nmos source is a port or tied to VSS"),
    ("pair_limits", {"device": "sg13_lv_pmos"}, "source", "a sg13_lv_pmos source is a port or tied to VDD"),
    ("pair_limits", {"unit.cascode_fingers": 2}, "unit.cascode_fingers", "unknown key"),
    ("output_limits", {"device.fingers": 41}, "device.fingers", "41 is odd"),
    ("output_limits", {"device.fingers": 101}, "device.fingers", "101 is above 100"),
    ("output_limits", {"device.finger_width": 10.01}, "device.finger_width", "above the kit's maximum of 10 um"),
    ("output_limits", {"drain_current": 0.1000001}, "drain_current", "above 0.1 A"),
    ("output_limits", {"drain_current": "5 mA"}, "drain_current",
     "'5 mA' is not a current; the field takes amperes, such as 5e-3 or 5mA"),
    ("cap_limits", {"unit.width": 2.39}, "unit.width", "below 2.4 um, where the kit's cmim PCell draws its top plate"),
    ("cap_limits", {"unit.length": 28.81}, "unit.length", "above 28.8 um, where the bottom plate would need slits"),
    ("cap_limits", {"rows": 0}, "rows", "0 is below 1"),
    ("cap_limits", {"columns": 21}, "columns", "21 is above 20"),
    ("cap_limits", {"dummy_ring": "yes"}, "dummy_ring", "not true or false"),
    ("cap_limits", {"target": 0.0}, "target", "must be positive"),
    ("cap_limits", {"target": 1.1e-9}, "target", "above 1e-09 F"),
    ("cap_limits", {"target": 0.7e-12}, "rows", "the nearest whole number to 0.7 pF is 5"),
    ("cap_limits", {"target": 0.5706e-12}, "unit", "more than 2 percent"),
    ("cap_limits", {"target": 0.5481e-12}, "unit", "more than 2 percent"),
    ("cap_limits", {"current": 0.1000001}, "current", "above 0.1 A"),
    ("cap_limits", {"rows": 20, "columns": 20, "unit.width": 20.91, "unit.length": 20.91, "dummy_ring": False,
                    "target": 263.6751e-12}, "rows", "400 units draw 174891 um2 of MIM, above the 174800 um2"),
    ("cap_limits", {"rows": 19, "columns": 19, "unit.width": 19.91, "unit.length": 19.91,
                    "target": 215.80599e-12}, "rows", "441 units draw 174816 um2 of MIM"),
    ("rppd_limits", {"target": 186.85}, "unit", "more than 1 percent"),
    ("rppd_limits", {"target": 190.64}, "unit", "more than 1 percent"),
    ("rppd_limits", {"target": 0}, "target", "must be positive"),
    ("rppd_limits", {"series": 51}, "series", "51 is above 50"),
    ("rppd_limits", {"parallel": 0}, "parallel", "0 is below 1"),
    ("rppd_limits", {"dummies": 5}, "dummies", "5 is above 4"),
    ("rppd_limits", {"current": 4.81e-3}, "current", "over 1.2 mA/um"),
    ("rppd_limits", {"unit.width": 0.49}, "unit.width", "below the kit's minimum of 0.5 um"),
    ("coil_limits", {"width": 1.99}, "width", "below the kit's minimum of 2.0 um"),
    ("coil_limits", {"width": 30.0, "turns": 1, "inner_diameter": 150.0}, "width",
     "above 29.99 um, below the 30 um where TopMetal2 needs slits (Slt.c)"),
    ("coil_limits", {"width": 10.005}, "width", "off the 10 nm grid"),
    ("coil_limits", {"spacing": 2.09}, "spacing", "below the kit's minimum of 2.1 um"),
    ("coil_limits", {"spacing": 400.01}, "spacing", "above 400 um, the largest IND marker"),
    ("coil_limits", {"turns": 0}, "turns", "0 is below 1"),
    ("coil_limits", {"turns": 49}, "turns", "49 is above 48"),
    ("coil_limits", {"turns": 2.0}, "turns", "not a whole number"),
    ("coil_limits", {"pcell": "inductor3", "turns": 1}, "turns", "1 is below 2, the least turns of inductor3"),
    ("coil_limits", {"pcell": "inductor3", "turns": 3}, "turns", "3 is odd; inductor3 needs an even number of turns"),
    ("coil_limits", {"pcell": "inductor3", "turns": 5, "width": 7.5, "inner_diameter": 122.7}, "turns", "5 is odd"),
    ("coil_limits", {"pcell": "inductor4"}, "pcell", "'inductor4' is not one of inductor2, inductor3"),
    ("coil_limits", {"inner_diameter": 91.79}, "inner_diameter",
     "91.79 um is below 91.795 um, the least inner diameter of inductor2"),
    ("coil_limits", {"pcell": "inductor3", "turns": 4, "width": 7.5, "inner_diameter": 117.42}, "inner_diameter",
     "117.42 um is below 117.425 um, the least inner diameter of inductor3"),
    ("coil_limits", {"width": 2.0, "turns": 1, "inner_diameter": 14.75}, "inner_diameter",
     "below 14.76 um, the PCell's least inner diameter"),
    ("coil_limits", {"inner_diameter": 295.77}, "inner_diameter", "the IND marker would be 400.01 um wide"),
    ("coil_limits", {"width": 2.0, "turns": 37, "inner_diameter": 45.53}, "inner_diameter",
     "the IND marker would be 405.47 um wide"),
    ("coil_limits", {"inner_diameter": 340.01}, "inner_diameter", "above 340 um, the largest IND marker less its margin"),
    ("coil_limits", {"current": 0.1000001}, "current", "above 0.1 A"),
    ("coil_limits", {"current": 0.0}, "current", "must be positive"),
    ("coil_limits", {"current": "15 mA"}, "current",
     "'15 mA' is not a current; the field takes amperes, such as 15e-3 or 15mA"),
    ("coil_limits", {"pcell": ["inductor2"]}, "pcell", "is not one of inductor2, inductor3"),
]


def lookup(record, dotted):
    node = record
    for part in dotted.split("."):
        node = node[part]
    return node


@pytest.mark.parametrize("base, changes", INSIDE)
def test_just_inside_limit(tmp_path, base, changes):
    record = kinds.read(write_variant(tmp_path, base, changes))
    for dotted, value in changes.items():
        assert lookup(record, dotted) == value


@pytest.mark.parametrize("base, changes, key, reason", PAST)
def test_just_past_limit(tmp_path, base, changes, key, reason):
    expect_error(write_variant(tmp_path, base, changes), key, reason)


def test_validate_without_file():
    with open(case("mirror_limits"), encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    assert kinds.validate(data) is data
    data["unit"]["length"] = 0.12
    with pytest.raises(RecordError) as caught:
        kinds.validate(data)
    assert str(caught.value).startswith("<record>: unit.length: ")


def test_bounds_follow_the_kit():
    path = os.path.join(kit.kit_root(), "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    with open(path, encoding="utf-8") as handle:
        params = json.load(handle)["techParams"]
    scale = {"u": 1.0, "m": 1000.0}
    for name, bound in (("nmos_maxW", fields.FINGER_WIDTH_MAX), ("nmos_maxL", fields.GATE_LENGTH_MAX),
                        ("rppd_maxW", fields.RESISTOR_MAX), ("rppd_maxL", fields.RESISTOR_MAX)):
        assert float(params[name][:-1]) * scale[params[name][-1]] == bound, name
    assert int(params["nmos_maxNG"]) == fields.FINGERS_MAX


@pytest.mark.parametrize("pcell", ["inductor2", "inductor3"])
def test_coil_bounds_follow_the_pcell(pcell):
    declaration = kit.library().layout().pcell_declaration(pcell)
    defaults = {param.name: param.default for param in declaration.get_parameters()}
    assert float(defaults["Wmin"][:-1]) == spiral.COIL_WIDTH_MIN
    assert float(defaults["Smin"][:-1]) == spiral.COIL_SPACING_MIN
    assert defaults["minNr_t"] == spiral.COIL_TURNS_MIN[pcell]


# each drawn device of a mirror at 50 and 51 fingers a unit, 100 and 102 fingers in one PCell
DEVICES = [
    ("output half", {"ratio": 4}),
    ("reference", {"ratio": 1, "reference_units": 2}),
    ("dummies", {"ratio": 2, "dummies": 2}),
]


@pytest.mark.parametrize("row, key", [("common-source", "unit.fingers"), ("common-gate", "unit.cascode_fingers")])
@pytest.mark.parametrize("device, changes", DEVICES)
def test_fingers_in_one_pcell(tmp_path, row, key, device, changes):
    assert kinds.read(write_variant(tmp_path, "mirror_limits", dict(changes, **{key: 50})))
    path = write_variant(tmp_path, "mirror_limits", dict(changes, **{key: 51}))
    expect_error(path, key, f"the {row} {device} would be one nmos PCell of 102 fingers")


# each drawn device of the stack at 50 and 51 fingers a unit, 100 and 102 fingers in one PCell
STACK_DEVICES = [("reference", {"reference_units": 2}), ("dummies", {"dummies": 2})]


@pytest.mark.parametrize("row, key", [("common-source", "unit.fingers"), ("common-gate", "unit.cascode_fingers")])
@pytest.mark.parametrize("device, changes", STACK_DEVICES)
def test_stack_fingers_in_one_pcell(tmp_path, row, key, device, changes):
    assert kinds.read(write_variant(tmp_path, "stack_limits", dict(changes, **{key: 50})))
    path = write_variant(tmp_path, "stack_limits", dict(changes, **{key: 51}))
    expect_error(path, key, f"the {row} {device} would be one nmos PCell of 102 fingers")


WRONG_TYPE = [
    ({"kind": ["a", "b"]}, "kind", "not a name"),
    ({"kit": ["ihp-sg13g2"]}, "kit", "not a name"),
    ({"cell": ["mirror_limits"]}, "cell", "not a name"),
    ({"ratio": {"a": 1}}, "ratio", "not a whole number"),
    ({"reference_current": {"a": 1}}, "reference_current", "not a number"),
    ({"unit.fingers": {"a": 1}}, "unit.fingers", "not a whole number"),
    ({"unit.finger_width": [4.0]}, "unit.finger_width", "not a number"),
    ({"unit": [1, 2]}, "unit", "expected a mapping"),
]


@pytest.mark.parametrize("changes, key, reason", WRONG_TYPE)
def test_wrong_type(tmp_path, changes, key, reason):
    expect_error(write_variant(tmp_path, "mirror_limits", changes), key, reason)


# records written with SPICE suffixes and exponents read as their plain bases
SPELLED_CASES = [("mirror_spelled", "mirror_limits"), ("isolated_exponents", "isolated_limits"),
                 ("cap_spelled", "cap_limits"), ("rppd_spelled", "rppd_limits"), ("coil_spelled", "coil_limits")]


@pytest.mark.parametrize("name, base", SPELLED_CASES)
def test_spelled_case_reads_as_its_base(name, base):
    with open(case(name), encoding="utf-8") as handle:
        given = yaml.safe_load(handle)
    assert any(isinstance(value, str) for _, _, value in number_fields(schema(given["kind"]), given))
    spelled, plain = kinds.read(case(name)), kinds.read(case(base))
    assert dict(spelled, cell=base) == plain
    for (_, _, value), (_, _, expected) in zip(number_fields(schema(plain["kind"]), spelled),
                                               number_fields(schema(plain["kind"]), plain)):
        assert type(value) is type(expected) or {type(value), type(expected)} == {int, float}


# isolated_limits carries more current than its stripes take, so it is read and not drawn
@pytest.mark.parametrize("name, base", [pair for pair in SPELLED_CASES if pair[1] != "isolated_limits"])
def test_spelled_case_draws_as_its_base(name, base):
    # each layout held, as a cell dies with its layout
    (spelled, spelled_top), (plain, plain_top) = (build.layout(kinds.read(case(each))) for each in (name, base))
    assert spelled_top.bbox() == plain_top.bbox()
    assert spelled_top.bbox().area() > 0


def test_netlist_of_spelled_record():
    # the netlist writer validates the mapping it is given and reads it, not the returned one
    from rfprimitives import netlist
    with open(case("mirror_spelled"), encoding="utf-8") as handle:
        spelled = dict(yaml.safe_load(handle), cell="mirror_limits")
    with open(case("mirror_limits"), encoding="utf-8") as handle:
        plain = yaml.safe_load(handle)
    assert netlist.text(spelled) == netlist.text(plain)


def test_validate_writes_numbers_back():
    with open(case("mirror_spelled"), encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    assert data["unit"]["length"] == "130n"
    assert kinds.validate(data) is data
    assert (data["reference_current"], data["reference_units"]) == (0.25e-3, 1)
    assert (data["unit"]["finger_width"], data["unit"]["length"]) == (4.0, 0.13)
    assert (data["bias_resistor"]["width"], data["bias_resistor"]["length"]) == (0.5, 1.5)


def test_refused_record_left_as_given():
    with open(case("mirror_spelled"), encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    data["ratio"] = 1
    with pytest.raises(RecordError) as caught:
        kinds.validate(data)
    assert caught.value.key == "ratio"
    assert (data["reference_current"], data["reference_units"]) == ("0.25mA", "1")
    assert (data["unit"]["finger_width"], data["unit"]["length"]) == ("4um", "130n")


# each accepted spelling of each kind of number, and the number it reads as
SPELLED = [
    # lengths in um, from metres with a scale
    ("mirror_limits", "unit.finger_width", "4u", 4.0),
    ("mirror_limits", "unit.finger_width", "4um", 4.0),
    ("mirror_limits", "unit.finger_width", "4UM", 4.0),
    ("mirror_limits", "unit.finger_width", "4Um", 4.0),
    ("mirror_limits", "unit.finger_width", "4000n", 4.0),
    ("mirror_limits", "unit.finger_width", "4000nm", 4.0),
    ("mirror_limits", "unit.finger_width", "4000000p", 4.0),
    ("mirror_limits", "unit.finger_width", "4e9fm", 4.0),
    ("mirror_limits", "unit.finger_width", "0.004m", 4.0),
    ("mirror_limits", "unit.finger_width", "0.004mm", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-3Mm", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-9k", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-9km", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-12meg", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-12MEGm", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-15g", 4.0),
    ("mirror_limits", "unit.finger_width", "4e-18T", 4.0),
    ("mirror_limits", "unit.finger_width", "4.01u", 4.01),
    ("mirror_limits", "unit.length", "130n", 0.13),
    ("mirror_limits", "unit.length", "130nm", 0.13),
    ("mirror_limits", "unit.length", "0.13u", 0.13),
    ("mirror_limits", "unit.length", ".13um", 0.13),
    ("mirror_limits", "bias_resistor.length", "1mm", 1000.0),
    ("coil_limits", "inner_diameter", "200u", 200.0),
    ("coil_limits", "inner_diameter", "0.2mm", 200.0),
    # a plain number stays in um
    ("mirror_limits", "unit.finger_width", "4", 4.0),
    ("mirror_limits", "unit.finger_width", "4.0", 4.0),
    ("mirror_limits", "unit.finger_width", "4e0", 4.0),
    ("mirror_limits", "unit.finger_width", "+4E0", 4.0),
    ("mirror_limits", "unit.finger_width", "4.", 4.0),
    ("coil_limits", "inner_diameter", "2e2", 200.0),
    # currents in A
    ("mirror_limits", "reference_current", "0.25m", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25mA", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25MA", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25ma", 0.25e-3),
    ("mirror_limits", "reference_current", "250u", 0.25e-3),
    ("mirror_limits", "reference_current", "250uA", 0.25e-3),
    ("mirror_limits", "reference_current", "250000n", 0.25e-3),
    ("mirror_limits", "reference_current", "250000nA", 0.25e-3),
    ("mirror_limits", "reference_current", "250e6p", 0.25e-3),
    ("mirror_limits", "reference_current", "250e9fA", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25e-6k", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25e-9megA", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25e-12G", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25e-15tA", 0.25e-3),
    ("mirror_limits", "reference_current", "0.25e-3A", 0.25e-3),
    ("mirror_limits", "reference_current", "250e-6", 0.25e-3),
    ("mirror_limits", "reference_current", "2.5E-4", 0.25e-3),
    ("mirror_limits", "reference_current", "10mA", 0.01),
    ("isolated_limits", "drain_current", "0.1A", 0.1),
    ("isolated_limits", "drain_current", "100mA", 0.1),
    ("isolated_limits", "drain_current", "5e-3", 5e-3),
    ("pair_limits", "side_current", "5e-3", 5e-3),
    ("pair_limits", "side_current", "1E-3", 1e-3),
    ("cap_limits", "current", "2mA", 2e-3),
    ("rppd_limits", "current", "1m", 1e-3),
    ("coil_limits", "current", "15mA", 15e-3),
    # capacitances in F; F alone is femto, as in SPICE
    ("cap_limits", "target", "0.56p", 0.56e-12),
    ("cap_limits", "target", "0.56pF", 0.56e-12),
    ("cap_limits", "target", "0.56PF", 0.56e-12),
    ("cap_limits", "target", "0.56pf", 0.56e-12),
    ("cap_limits", "target", "560f", 0.56e-12),
    ("cap_limits", "target", "560fF", 0.56e-12),
    ("cap_limits", "target", "560F", 0.56e-12),
    ("cap_limits", "target", "0.00056n", 0.56e-12),
    ("cap_limits", "target", "0.00056nF", 0.56e-12),
    ("cap_limits", "target", "5.6e-7uF", 0.56e-12),
    ("cap_limits", "target", "5.6e-10mF", 0.56e-12),
    ("cap_limits", "target", "5.6e-13", 0.56e-12),
    ("cap_limits", "target", "0.56E-12", 0.56e-12),
    # resistances in ohm
    ("rppd_limits", "target", "189", 189.0),
    ("rppd_limits", "target", "189ohm", 189.0),
    ("rppd_limits", "target", "189Ohm", 189.0),
    ("rppd_limits", "target", "189OHM", 189.0),
    ("rppd_limits", "target", "0.189k", 189.0),
    ("rppd_limits", "target", "0.189kohm", 189.0),
    ("rppd_limits", "target", "0.189KOhm", 189.0),
    ("rppd_limits", "target", "189e-6meg", 189.0),
    ("rppd_limits", "target", "189e-6MEGohm", 189.0),
    ("rppd_limits", "target", "189e3mohm", 189.0),
    ("rppd_limits", "target", "1.89e2", 189.0),
    # counts in digits
    ("mirror_limits", "ratio", "20", 20),
    ("mirror_limits", "ratio", "+20", 20),
    ("mirror_limits", "dummies", "0", 0),
    ("cap_limits", "rows", "2", 2),
    ("coil_limits", "turns", "2", 2),
]


# the spellings of the table in Records, Numbers and units, in the project's records
TABLE = [
    ("mirror_1to20", "unit.finger_width", ["4", "4.0", "4e0", "4u", "4um", "4000n", "4000nm", "0.004mm"], 4.0),
    ("mirror_1to20", "reference_current",
     ["0.25e-3", "2.5E-4", "0.25m", "0.25mA", "0.25MA", "250u", "250uA"], 0.25e-3),
    ("cap_dc_in", "target", ["0.56e-12", "5.6e-13", "0.56p", "0.56pF", "560f", "560fF"], 0.56e-12),
    ("res_cascode_feed", "target", ["3000", "3e3", "3k", "3kohm", "3kOhm", "3e-3meg"], 3000.0),
    ("mirror_1to20", "ratio", ["20"], 20),
]


@pytest.mark.parametrize("name, field, spellings, value", TABLE)
def test_table_of_spellings(tmp_path, name, field, spellings, value):
    with open(os.path.join(ROOT, "records", name + ".yaml"), encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    *parents, last = field.split(".")
    node = data
    for parent in parents:
        node = node[parent]
    assert node[last] == value
    path = tmp_path / (name + ".yaml")
    for text in spellings:
        node[last] = text
        path.write_text(yaml.safe_dump(data), encoding="utf-8")
        read = lookup(kinds.read(str(path)), field)
        assert (read, type(read)) == (value, type(value)), text


@pytest.mark.parametrize("base, field, text, value", SPELLED)
def test_spelled_number_reads(tmp_path, base, field, text, value):
    path = write_variant(tmp_path, base, {field: text})
    with open(path, encoding="utf-8") as handle:
        assert lookup(yaml.safe_load(handle), field) == text
    read = lookup(kinds.read(path), field)
    assert read == value
    assert type(read) is type(value)


# just past a bound, or off the grid, with a suffix; the checks apply to the number read
SPELLED_PAST = [
    ("mirror_limits", {"unit.finger_width": "0.29u"}, "unit.finger_width", "0.29 um is below 0.3 um"),
    ("mirror_limits", {"unit.finger_width": "299nm"}, "unit.finger_width", "0.299 um is below 0.3 um"),
    ("mirror_limits", {"unit.finger_width": "10.01um"}, "unit.finger_width",
     "10.01 um is above the kit's maximum of 10 um"),
    ("mirror_limits", {"unit.finger_width": "4.005u"}, "unit.finger_width", "4.005 um is off the 10 nm grid"),
    ("mirror_limits", {"unit.finger_width": "4005nm"}, "unit.finger_width", "4.005 um is off the 10 nm grid"),
    ("mirror_limits", {"unit.length": "129n"}, "unit.length", "0.129 um is below the kit's minimum of 0.13 um"),
    ("mirror_limits", {"unit.length": "135nm"}, "unit.length", "0.135 um is off the 10 nm grid"),
    ("mirror_limits", {"bias_resistor.length": "1.00001mm"}, "bias_resistor.length",
     "1000.01 um is above the kit's maximum of 1000 um"),
    # a plain number stays in um, so a length in metres falls below the bound
    ("mirror_limits", {"unit.finger_width": "4e-6"}, "unit.finger_width", "4e-06 um is below 0.3 um"),
    # m alone is milli, as in SPICE
    ("mirror_limits", {"unit.finger_width": "4m"}, "unit.finger_width",
     "4000.0 um is above the kit's maximum of 10 um"),
    ("mirror_limits", {"unit.finger_width": "4M"}, "unit.finger_width",
     "4000.0 um is above the kit's maximum of 10 um"),
    ("mirror_limits", {"reference_current": "10.0001mA"}, "reference_current", "0.0100001 A is above 0.01 A"),
    ("mirror_limits", {"reference_current": "0mA"}, "reference_current", "must be positive"),
    ("mirror_limits", {"reference_current": "-0.25mA"}, "reference_current", "must be positive"),
    ("isolated_limits", {"drain_current": "100.0001mA"}, "drain_current", "0.1000001 A is above 0.1 A"),
    ("isolated_limits", {"drain_current": "5A"}, "drain_current", "5.0 A is above 0.1 A"),
    ("rppd_limits", {"current": "4.81mA"}, "current", "over 1.2 mA/um"),
    ("cap_limits", {"target": "1.1nF"}, "target", "1.1e-09 F is above 1e-09 F"),
    ("cap_limits", {"target": "1000.001pF"}, "target", "1.000001e-09 F is above 1e-09 F"),
    ("cap_limits", {"target": "0pF"}, "target", "must be positive"),
    ("cap_limits", {"target": "0.5706pF"}, "unit", "more than 2 percent"),
    ("cap_limits", {"target": "548.1fF"}, "unit", "more than 2 percent"),
    # F alone is femto, as in SPICE, so a figure in farads with F is a thousand-millionth of the target
    ("cap_limits", {"target": "0.56e-12F"}, "rows", "the nearest whole number to 5.6e-16 pF is 1"),
    ("rppd_limits", {"target": "1.000001meg"}, "target", "1000001.0 ohm is above 1e+06 ohm"),
    ("rppd_limits", {"target": "0ohm"}, "target", "must be positive"),
    ("rppd_limits", {"target": "190.64ohm"}, "unit", "more than 1 percent from 190.64 ohm"),
    ("rppd_limits", {"target": "0.18685k"}, "unit", "more than 1 percent from 186.85 ohm"),
    # M is milli, as in SPICE
    ("rppd_limits", {"target": "0.189Mohm"}, "unit", "more than 1 percent from 0.000189 ohm"),
    ("coil_limits", {"width": "1.99u"}, "width", "1.99 um is below the kit's minimum of 2.0 um"),
    ("coil_limits", {"inner_diameter": "91.79um"}, "inner_diameter", "91.79 um is below 91.795 um"),
    ("coil_limits", {"current": "100.0001mA"}, "current", "0.1000001 A is above 0.1 A"),
]


@pytest.mark.parametrize("base, changes, key, reason", SPELLED_PAST)
def test_spelled_past_limit(tmp_path, base, changes, key, reason):
    expect_error(write_variant(tmp_path, base, changes), key, reason)


# a unit that is not the field's, or a space before the suffix
WRONG_UNIT = [
    ("mirror_limits", "unit.finger_width", "4uF", "'4uF' is not a length; the field takes micrometres, such as 4 or 4um"),
    ("mirror_limits", "unit.finger_width", "4uA", "'4uA' is not a length; the field takes micrometres, such as 4 or 4um"),
    ("mirror_limits", "unit.finger_width", "4 um", "'4 um' is not a length; the field takes micrometres, "
     "such as 4 or 4um"),
    ("mirror_limits", "unit.finger_width", "4mil", "'4mil' is not a length; the field takes micrometres, "
     "such as 4e3 or 4mm"),
    ("mirror_limits", "unit.length", "130nohm", "'130nohm' is not a length; the field takes micrometres, "
     "such as 130e-3 or 130nm"),
    ("mirror_limits", "unit.length", "0.13uV", "'0.13uV' is not a length"),
    ("coil_limits", "spacing", "2.1µm", "'2.1µm' is not a length; the field takes micrometres, such as 4 or 4um"),
    ("mirror_limits", "reference_current", "0.25mV",
     "'0.25mV' is not a current; the field takes amperes, such as 0.25e-3 or 0.25mA"),
    ("mirror_limits", "reference_current", "0.25mF", "'0.25mF' is not a current; the field takes amperes"),
    ("mirror_limits", "reference_current", "0.25mohm", "'0.25mohm' is not a current; the field takes amperes"),
    ("mirror_limits", "reference_current", "0.25mAmp", "'0.25mAmp' is not a current; the field takes amperes"),
    ("mirror_limits", "reference_current", "2.5e-4V", "'2.5e-4V' is not a current; the field takes amperes, "
     "such as 0.00025 or 2.5e-4A"),
    ("pair_limits", "side_current", "5mW", "'5mW' is not a current; the field takes amperes, such as 5e-3 or 5mA"),
    ("cap_limits", "current", "2mF", "'2mF' is not a current; the field takes amperes, such as 2e-3 or 2mA"),
    ("cap_limits", "target", "0.56pH",
     "'0.56pH' is not a capacitance; the field takes farads, such as 0.56e-12 or 0.56pF"),
    ("cap_limits", "target", "0.56pA", "'0.56pA' is not a capacitance; the field takes farads"),
    ("cap_limits", "target", "0.56 pF", "'0.56 pF' is not a capacitance; the field takes farads, "
     "such as 0.56e-12 or 0.56pF"),
    # a bare unit word F would read as femto, so the message gives the field's own example
    ("cap_limits", "target", "5.6e-13V", "'5.6e-13V' is not a capacitance; the field takes farads, "
     "such as 1e-12 or 1pF"),
    ("rppd_limits", "target", "189V", "'189V' is not a resistance; the field takes ohms, such as 189 or 189ohm"),
    ("rppd_limits", "target", "0.189kF", "'0.189kF' is not a resistance; the field takes ohms, "
     "such as 0.189e3 or 0.189kohm"),
    ("rppd_limits", "target", "0.189k ohm", "'0.189k ohm' is not a resistance; the field takes ohms"),
    ("rppd_limits", "target", "189Ω", "'189Ω' is not a resistance; the field takes ohms, such as 3000 or 3kohm"),
    ("rppd_limits", "target", "189ohms", "'189ohms' is not a resistance"),
    ("rppd_limits", "unit.width", "2uohm", "'2uohm' is not a length; the field takes micrometres"),
    # a count takes no suffix, exponent or decimal point
    ("mirror_limits", "ratio", "20k", "'20k' is not a whole number"),
    ("mirror_limits", "ratio", "2e1", "'2e1' is not a whole number"),
    ("mirror_limits", "ratio", "20.0", "'20.0' is not a whole number"),
    ("mirror_limits", "unit.fingers", "3u", "'3u' is not a whole number"),
    ("cap_limits", "rows", "2 rows", "'2 rows' is not a whole number"),
    ("coil_limits", "turns", "2n", "'2n' is not a whole number"),
    ("pair_limits", "unit.fingers", "4meg", "'4meg' is not a whole number"),
]


@pytest.mark.parametrize("base, field, text, reason", WRONG_UNIT)
def test_wrong_unit(tmp_path, base, field, text, reason):
    expect_error(write_variant(tmp_path, base, {field: text}), field, reason)


# one field of each kind of number, and the start of its message on text it cannot read
FIELD_KINDS = [
    ("mirror_limits", "unit.finger_width", "is not a length; the field takes micrometres, such as "),
    ("coil_limits", "inner_diameter", "is not a length; the field takes micrometres, such as "),
    ("mirror_limits", "reference_current", "is not a current; the field takes amperes, such as "),
    ("cap_limits", "target", "is not a capacitance; the field takes farads, such as "),
    ("rppd_limits", "target", "is not a resistance; the field takes ohms, such as "),
    ("mirror_limits", "ratio", "is not a whole number"),
]
GARBLED_TEXT = ["abc", "", " ", "4u4", "4..0u", "u4", "4uum", "--4", "0x10", "1e", "4,5", "four", "4e-u", "4_u",
                "1/2", "4uA2", "e3"]


@pytest.mark.parametrize("text", GARBLED_TEXT)
@pytest.mark.parametrize("base, field, reason", FIELD_KINDS)
def test_garbled_text(tmp_path, base, field, reason, text):
    expect_error(write_variant(tmp_path, base, {field: text}), field, f"{text!r} {reason}")


@pytest.mark.parametrize("text", ["nan", "NaN", "-nan", "inf", "-inf", "Infinity", "1e999", "-1e999", "1e999u",
                                  ".nan", ".inf"])
@pytest.mark.parametrize("base, field, reason", FIELD_KINDS)
def test_text_that_is_no_finite_number(tmp_path, base, field, reason, text):
    path = write_variant(tmp_path, base, {field: text})
    if field == "ratio":
        expect_error(path, field, f"{text!r} is not a whole number")
    elif text.startswith("."):
        # written quoted, so text that float does not read
        expect_error(path, field, f"{text!r} {reason}")
    else:
        expect_error(path, field, "not a number")


# text past what a float, an int or a message holds
OVERSIZED = [
    ("mirror_limits", "unit.finger_width", "1e999999999u", "not a number"),
    ("mirror_limits", "unit.finger_width", "1e99999999999999999999u", "not a number"),
    ("mirror_limits", "reference_current", "1" * 5000 + "mA", "not a number"),
    ("mirror_limits", "unit.finger_width", "1e-999999999u", "0.0 um is below 0.3 um"),
    ("mirror_limits", "ratio", "9" * 200, "9" * 200 + " is above 100"),
    ("mirror_limits", "ratio", "1" * 5000, "'" + "1" * 37 + "...' is not a whole number"),
    ("cap_limits", "target", "x" * 100 + "pF", "'" + "x" * 37 + "...' is not a capacitance"),
]


@pytest.mark.parametrize("base, field, text, reason", OVERSIZED)
def test_oversized_text(tmp_path, base, field, text, reason):
    expect_error(write_variant(tmp_path, base, {field: text}), field, reason)


@pytest.mark.parametrize("value", [True, False, None, [0.25e-3], {"value": 1}])
@pytest.mark.parametrize("base, field, reason", FIELD_KINDS)
def test_not_a_number(tmp_path, base, field, reason, value):
    expected = "not a whole number" if field == "ratio" else "not a number"
    expect_error(write_variant(tmp_path, base, {field: value}), field, expected)


@pytest.mark.parametrize(
    "base, field, reason",
    [
        ("pair_limits", "side_curent", "unknown key; did you mean side_current?"),
        ("mirror_limits", "reference_curent", "unknown key; did you mean reference_current?"),
        ("mirror_limits", "unit.finger_widht", "unknown key; did you mean finger_width?"),
        ("rppd_limits", "dumies", "unknown key; did you mean dummies?"),
        ("coil_limits", "inner_diameters", "unknown key; did you mean inner_diameter?"),
        # the closer of two near keys, in both orders
        ("mirror_limits", "unit.fingers_", "unknown key; did you mean fingers?"),
        ("mirror_limits", "unit.cascode_finger", "unknown key; did you mean cascode_fingers?"),
        ("mirror_limits", "reference_unit", "unknown key; did you mean reference_units?"),
        ("mirror_limits", "reference_curren", "unknown key; did you mean reference_current?"),
        # none close: the keys of that mapping
        ("mirror_limits", "spacing", "unknown key; the keys here are cell, kind, kit, reference_current, ratio, "
         "reference_units, dummies, unit, bias_resistor"),
        ("mirror_limits", "bias_resistor.fingers", "unknown key; the keys here are width, length"),
    ],
)
def test_unknown_key_names_the_closest(tmp_path, base, field, reason):
    error = expect_error(write_variant(tmp_path, base, {field: 1}), field, reason)
    assert error.reason == reason


@pytest.mark.parametrize("name, reason", [("list_key", "a list given as a key on line 9"),
                                          ("mapping_key", "a dict given as a key on line 10")])
def test_collection_as_key(name, reason):
    expect_error(case(name), "record", reason)


# a few values within the bounds, so that some copies read and build
GARBLE_VALUES = ["[1, 2]", "{a: 1}", "text", "null", "true", "-3", "-0.5", "0", "0.0",
                 "1.0e+6", "5.0e+6", "1500000", "2.5", "3.0", "2", "10.0", "1000",
                 "4u", "130n", "0.25mA", "5e-3", "20k", "1e2", "4uF", "2 mA"]
GARBLE_BOUNDS = {
    "reference_current": (0.0, 0.01), "ratio": (1, 100), "reference_units": (1, 8), "dummies": (0, 4),
    "unit.finger_width": (0.3, 10.0), "unit.length": (0.13, 10.0),
    "unit.fingers": (1, 100), "unit.cascode_fingers": (1, 100),
    "bias_resistor.width": (0.5, 1000.0), "bias_resistor.length": (0.5, 1000.0),
}


def garble(text, chooser):
    """One mutation of a record's text."""
    if chooser.random() < 0.1:
        return text[:chooser.randrange(len(text))]
    lines = text.splitlines(keepends=True)
    keyed = [index for index, line in enumerate(lines) if re.match(r"\s*\w+:", line)]
    valued = [index for index in keyed if lines[index].split(":", 1)[1].strip()]
    how = chooser.choice(["value"] * 6 + ["drop", "rename", "duplicate"])
    index = chooser.choice(valued if how == "value" else keyed)
    key = lines[index].split(":", 1)[0]
    if how == "value":
        lines[index] = f"{key}: {chooser.choice(GARBLE_VALUES)}\n"
    elif how == "drop":
        del lines[index]
    elif how == "rename":
        lines[index] = lines[index].replace(":", "s:", 1)
    else:
        lines.insert(index, lines[index])
    return "".join(lines)


def test_garbled_copies(tmp_path):
    with open(os.path.join(ROOT, "records", "mirror_1to20.yaml"), encoding="utf-8") as handle:
        original = handle.read()
    chooser = random.Random(20)
    path = str(tmp_path / "mirror_1to20.yaml")
    readable, refused = [], 0
    for _ in range(200):
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(garble(original, chooser))
        try:
            record = kinds.read(path)
        except RecordError as error:
            assert error.path == path and str(error).startswith(path + ": ")
            refused += 1
            continue
        for dotted, (low, high) in GARBLE_BOUNDS.items():
            assert low <= lookup(record, dotted) <= high, dotted
        half = mirror.output_units(record) // 2
        for number in (half, record["reference_units"], record["dummies"]):
            assert number * max(record["unit"]["fingers"], record["unit"]["cascode_fingers"]) <= 100
        readable.append(record)
    assert refused and readable
    for record in readable[:20]:
        try:
            build.layout(record)
        except build.ERRORS:
            pass
