"""Write the generator sweep: copies of the landed records with one to three fields moved.

Every case is chosen from the reader's bounds and the strap check's limits,
never drawn at random. A capacitor or resistor array's target follows its
moved sizes, so that the reader takes the case for its sizes alone. Cases
that the build refuses stand in refused/ with the words of the refusal,
and tests/test_sweep.py holds them to it.

Usage: python3 tests/cases/sweep/generate.py [FOLDER]
"""
import copy
import glob
import math
import os
import sys

import yaml

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, ROOT)
from rfprimitives import records  # noqa: E402
from rfprimitives.cells import coil_pair, kinds, spiral  # noqa: E402
from rfprimitives.layout import passives  # noqa: E402

def base(name):
    with open(os.path.join(ROOT, "records", name + ".yaml"), encoding="utf-8") as handle:
        return yaml.safe_load(handle)


def least_diameter(record):
    """The coil's least inner diameter on the 10 nm grid."""
    least = spiral.minimum_inner_diameter(record["width"], record["spacing"], record["turns"])
    return up(least)


def up(value):
    """Up to the 10 nm grid, a float's last digit aside."""
    return round(math.ceil(value / 0.01 - 1e-6) * 0.01, 2)


def greatest_diameter(record):
    """The largest inner diameter whose IND marker stays within its bound."""
    least = least_diameter(record)
    spare = spiral.COIL_MARKER_MAX - spiral.marker_size(record["width"], record["spacing"], least,
                                                           record["turns"])
    return round(least + (spare // 0.01) * 0.01, 2)


def fits(record):
    """True where the reader takes the coil at its least inner diameter."""
    trial = dict(record, inner_diameter=least_diameter(record))
    try:
        kinds.validate(trial)
    except records.RecordError:
        return False
    return True


def greatest_turns(record):
    """The most turns that the reader takes at the record's width and spacing."""
    step = 2 if record["pcell"] == "inductor3" else 1
    turns = spiral.COIL_TURNS_MAX - spiral.COIL_TURNS_MAX % step
    while turns > 0 and not fits(dict(record, turns=turns)):
        turns -= step
    return turns


def greatest_spacing(record):
    """The widest spacing on the 10 nm grid that the reader takes at the record's width and turns."""
    low, high = 210, round(spiral.COIL_MARKER_MAX * 100)
    while high - low > 1:
        middle = (low + high) // 2
        if fits(dict(record, spacing=middle / 100)):
            low = middle
        else:
            high = middle
    return low / 100


def follow_target(record):
    """An array's target set to what its units give, so that only its sizes are moved."""
    if record["kind"] == "cap_cmim_array":
        record["target"] = float(f"{passives.cap_array_f(record):.4e}")
    elif record["kind"] == "rppd_array":
        record["target"] = float(f"{passives.rppd_array_ohm(record):.6g}")


def coil_bounds(record, which):
    if which == "least":
        record["inner_diameter"] = least_diameter(record)
    else:
        record["inner_diameter"] = greatest_diameter(record)


# name, landed record, fields moved (a dotted key for a nested field), what the case covers
CASES = [
    # the five cases of the review of the primitives (V1)
    ("pair_m1_current_half", "pair_m1", {"side_current": 2.5e-3}, "V1: 2.5 mA a side failed V1.b"),
    ("pair_m1_wide_long", "pair_m1", {"dummies": 2, "unit.length": 0.3, "unit.finger_width": 9.23},
     "V1: two dummies, 0.3 um gates of 9.23 um failed V1.b"),
    ("isolated_nmos_twelve_fingers", "isolated_nmos",
     {"drain_current": 1.28e-3, "device.fingers": 12, "device.finger_width": 8.17},
     "V1: twelve fingers of 8.17 um at 1.28 mA failed V1.b"),
    ("isolated_nmos_narrow_long", "isolated_nmos",
     {"drain_current": 8.81e-4, "device.finger_width": 2.37, "device.length": 0.17},
     "V1: fingers of 2.37 um, 0.17 um long, failed V1.b"),
    ("mirror_1to20_length_026", "mirror_1to20", {"unit.length": 0.26}, "V1: 0.26 um gates failed M1.b"),

    # isolated NMOS
    ("isolated_nmos_width_straps", "isolated_nmos", {"device.finger_width": 1.38}, "least width the pads take"),
    ("isolated_nmos_width_greatest", "isolated_nmos", {"device.finger_width": 10.0}, "greatest finger width"),
    ("isolated_nmos_length_greatest", "isolated_nmos", {"device.length": 10.0}, "greatest gate length"),
    ("isolated_nmos_fingers_least", "isolated_nmos", {"device.fingers": 1, "drain_current": 0.36e-3},
     "one finger at its stripe's limit"),
    ("isolated_nmos_fingers_odd", "isolated_nmos", {"device.fingers": 7}, "odd fingers"),
    ("isolated_nmos_fingers_greatest", "isolated_nmos", {"device.fingers": 100}, "greatest fingers"),
    ("isolated_nmos_current_least", "isolated_nmos", {"drain_current": 1e-6}, "least current"),
    ("isolated_nmos_current_greatest", "isolated_nmos", {"drain_current": 1.08e-3},
     "six stripes at their Metal1 limit"),
    ("isolated_nmos_current_wide", "isolated_nmos", {"device.fingers": 100, "drain_current": 18e-3},
     "a hundred fingers at their Metal1 limit, wide buses"),

    # cascode mirrors
    ("mirror_1to20_ratio_least", "mirror_1to20", {"ratio": 1, "reference_units": 2}, "1:1"),
    ("mirror_1to20_ratio_greatest", "mirror_1to20",
     {"ratio": 100, "unit.fingers": 2, "unit.cascode_fingers": 1, "reference_current": 0.1e-3},
     "1:100, fifty units of two fingers a half"),
    ("mirror_1to20_reference_greatest", "mirror_1to20", {"ratio": 2, "reference_units": 8},
     "eight reference units"),
    ("mirror_1to20_reference_odd", "mirror_1to20", {"ratio": 2, "reference_units": 3}, "three reference units"),
    ("mirror_1to20_dummies_least", "mirror_1to20", {"dummies": 0}, "no dummies"),
    ("mirror_1to20_dummies_greatest", "mirror_1to20", {"dummies": 4}, "four dummy units a side"),
    ("mirror_1to20_fingers_greatest", "mirror_1to20", {"ratio": 2, "unit.fingers": 100},
     "a hundred common-source fingers a unit"),
    ("mirror_1to20_cascode_greatest", "mirror_1to20", {"ratio": 2, "unit.cascode_fingers": 100},
     "a hundred common-gate fingers a unit"),
    ("mirror_1to20_cascode_odd", "mirror_1to20", {"unit.cascode_fingers": 3}, "odd common-gate fingers"),
    ("mirror_1to20_width_straps", "mirror_1to20", {"unit.finger_width": 1.48}, "least width the via pads take"),
    ("mirror_1to20_width_greatest", "mirror_1to20", {"unit.finger_width": 10.0}, "greatest finger width"),
    ("mirror_1to20_length_greatest", "mirror_1to20", {"unit.length": 10.0}, "greatest gate length"),
    ("mirror_1to20_current_least", "mirror_1to20", {"reference_current": 1e-6}, "least current"),
    ("mirror_1to20_current_contact", "mirror_1to20", {"reference_current": 0.3e-3},
     "the bias rppd's one contact at each end at its limit"),
    ("mirror_1to20_current_greatest", "mirror_1to20", {"reference_current": 0.36e-3, "bias_resistor.width": 1.0},
     "two-finger cascode stripes at their Metal1 limit, a bias rppd of two contacts"),
    ("mirror_1to20_resistor_wide", "mirror_1to20", {"bias_resistor.width": 10.0, "bias_resistor.length": 50.0},
     "a wide bias resistor"),
    ("mirror_1to20_resistor_least", "mirror_1to20", {"bias_resistor.length": 0.5}, "least resistor length"),
    ("mirror_1to20_resistor_greatest", "mirror_1to20", {"bias_resistor.length": 1000.0},
     "greatest resistor length"),
    ("mirror_1to20_resistor_width_greatest", "mirror_1to20", {"bias_resistor.width": 1000.0},
     "greatest resistor width"),
    ("mirror_1to5_dummies_two", "mirror_1to5", {"dummies": 2}, "the 1:5 mirror with two dummies"),
    ("mirror_1to5_length_long", "mirror_1to5", {"unit.length": 0.5}, "the 1:5 mirror with long gates"),

    # reference stack
    ("reference_stack_reference_even", "reference_stack", {"reference_units": 2}, "two reference units"),
    ("reference_stack_reference_odd", "reference_stack", {"reference_units": 3}, "three reference units"),
    ("reference_stack_reference_greatest", "reference_stack", {"reference_units": 8}, "eight reference units"),
    ("reference_stack_dummies_least", "reference_stack", {"dummies": 0}, "no dummies"),
    ("reference_stack_dummies_even", "reference_stack", {"dummies": 2}, "two dummy units a side"),
    ("reference_stack_dummies_greatest", "reference_stack", {"dummies": 4}, "four dummy units a side"),
    ("reference_stack_fingers_least", "reference_stack", {"unit.fingers": 1}, "one common-source finger"),
    ("reference_stack_fingers_odd", "reference_stack", {"unit.fingers": 3}, "odd common-source fingers"),
    ("reference_stack_fingers_greatest", "reference_stack", {"unit.fingers": 100},
     "a hundred common-source fingers a unit"),
    ("reference_stack_cascode_least", "reference_stack", {"unit.cascode_fingers": 1}, "one common-gate finger"),
    ("reference_stack_cascode_odd", "reference_stack", {"unit.cascode_fingers": 3}, "odd common-gate fingers"),
    ("reference_stack_cascode_greatest", "reference_stack", {"unit.cascode_fingers": 100},
     "a hundred common-gate fingers a unit"),
    ("reference_stack_width_straps", "reference_stack", {"unit.finger_width": 1.48}, "least width the via pads take"),
    ("reference_stack_width_greatest", "reference_stack", {"unit.finger_width": 10.0}, "greatest finger width"),
    ("reference_stack_length_greatest", "reference_stack", {"unit.length": 10.0}, "greatest gate length"),
    ("reference_stack_current_least", "reference_stack", {"reference_current": 1e-6}, "least current"),
    ("reference_stack_current_contact", "reference_stack", {"reference_current": 0.3e-3},
     "the bias rppd's one contact at each end at its limit"),
    ("reference_stack_current_stripes", "reference_stack", {"reference_current": 0.36e-3, "bias_resistor.width": 1.0},
     "two-finger cascode stripes at their Metal1 limit"),
    ("reference_stack_current_greatest", "reference_stack",
     {"reference_current": 0.4e-3, "unit.cascode_fingers": 4, "bias_resistor.width": 1.0},
     "the riser and TOP vias at their limit"),
    ("reference_stack_resistor_least", "reference_stack", {"bias_resistor.length": 0.5}, "least resistor length"),
    ("reference_stack_resistor_greatest", "reference_stack", {"bias_resistor.length": 1000.0},
     "greatest resistor length"),
    ("reference_stack_resistor_wide", "reference_stack", {"bias_resistor.width": 10.0, "bias_resistor.length": 50.0},
     "a wide bias resistor"),
    ("reference_stack_resistor_width_greatest", "reference_stack", {"bias_resistor.width": 1000.0},
     "greatest resistor width"),

    # common-centroid pairs
    ("pair_m1_units_least", "pair_m1", {"units": 1, "side_current": 0.72e-3}, "one unit a side"),
    ("pair_m1_units_one_by_finger", "pair_m1", {"units": 1, "unit.fingers": 2, "side_current": 0.36e-3},
     "one two-finger unit a side, interleaved by finger"),
    ("pair_m1_units_odd_cells", "pair_m1", {"units": 3, "unit.fingers": 2, "side_current": 1.08e-3},
     "three cells a side"),
    ("pair_m1_units_odd", "pair_m1", {"units": 21}, "odd units"),
    ("pair_m1_units_greatest", "pair_m1", {"units": 50}, "greatest units"),
    ("pair_m1_fingers_greatest", "pair_m1", {"units": 1, "unit.fingers": 100}, "a hundred fingers a unit"),
    ("pair_m1_fingers_six", "pair_m1", {"unit.fingers": 6}, "six fingers a unit"),
    ("pair_m1_dummies_least", "pair_m1", {"dummies": 0}, "no dummies"),
    ("pair_m1_dummies_greatest", "pair_m1", {"dummies": 4}, "four dummy units at each end"),
    ("pair_m1_width_narrow", "pair_m1", {"unit.finger_width": 1.8, "side_current": 1e-3},
     "the narrowest fingers that hold the drain vias beside the source strap at 1 mA"),
    ("pair_m1_width_greatest", "pair_m1", {"unit.finger_width": 10.0}, "greatest finger width"),
    ("pair_m1_length_greatest", "pair_m1", {"unit.length": 10.0}, "greatest gate length"),
    ("pair_m1_current_least", "pair_m1", {"side_current": 1e-6}, "least current"),
    ("pair_m1_current_wide", "pair_m1", {"side_current": 14.4e-3, "unit.finger_width": 10.0},
     "drain stripes at their Metal1 limit, a wide source strap"),
    ("pair_m1_current_strap", "pair_m1", {"side_current": 5.8e-3},
     "the greatest current whose source strap fits 4 um fingers"),
    ("pair_m1_source_port", "pair_m1", {"source": "port"}, "the source as a port"),
    ("pair_pmos_source_rail", "pair_pmos", {"source": "VDD"}, "a PMOS source on VDD"),
    ("pair_pmos_units_least", "pair_pmos", {"units": 1}, "one PMOS unit a side"),
    ("pair_pmos_units_greatest", "pair_pmos", {"units": 50}, "greatest PMOS units"),
    ("pair_pmos_width_greatest", "pair_pmos", {"unit.finger_width": 10.0}, "greatest PMOS finger width"),
    ("pair_pmos_current_greatest", "pair_pmos", {"side_current": 1.44e-3}, "PMOS stripes at their limit"),

    # output device
    ("m2_device_fingers_least", "m2_device", {"device.fingers": 2, "drain_current": 0.5e-3}, "two fingers"),
    ("m2_device_fingers_greatest", "m2_device", {"device.fingers": 100}, "a hundred fingers"),
    ("m2_device_fingers_odd_pairs", "m2_device", {"device.fingers": 42}, "an odd number of finger pairs"),
    ("m2_device_width_pads", "m2_device", {"device.finger_width": 0.43}, "least width whose pads hold M1.d"),
    ("m2_device_width_greatest", "m2_device", {"device.finger_width": 10.0}, "greatest finger width"),
    ("m2_device_length_greatest", "m2_device", {"device.length": 10.0}, "greatest gate length"),
    ("m2_device_current_least", "m2_device", {"drain_current": 1e-6}, "least current"),
    ("m2_device_current_greatest", "m2_device", {"drain_current": 12e-3},
     "combs at the Metal2 finger's limit"),

    # cap_cmim arrays
    ("cap_dc_in_unit_least", "cap_dc_in", {"unit.width": 2.4, "unit.length": 2.4}, "least unit"),
    ("cap_dc_in_unit_greatest", "cap_dc_in", {"unit.width": 28.8, "unit.length": 28.8}, "greatest unit"),
    ("cap_dc_in_unit_oblong", "cap_dc_in", {"unit.width": 2.4, "unit.length": 28.8}, "an oblong unit"),
    ("cap_dc_in_rows_greatest", "cap_dc_in", {"rows": 20, "columns": 1}, "one column of twenty"),
    ("cap_dc_in_columns_greatest", "cap_dc_in", {"rows": 1, "columns": 20}, "one row of twenty"),
    ("cap_dc_in_odd", "cap_dc_in", {"rows": 3, "columns": 5}, "three rows of five"),
    ("cap_dc_in_dummy_ring", "cap_dc_in", {"dummy_ring": True}, "a dummy ring"),
    ("cap_dc_in_current_least", "cap_dc_in", {"current": 1e-6}, "least current"),
    ("cap_dc_in_current_high", "cap_dc_in", {"current": 43e-3}, "row strips near their Metal5 limit"),
    ("cap_decap_greatest", "cap_decap", {"rows": 20, "columns": 20, "unit.width": 14.4, "unit.length": 14.4},
     "twenty by twenty"),
    ("cap_feedback_ring", "cap_feedback", {"dummy_ring": True, "unit.width": 2.4, "unit.length": 2.4},
     "one least unit in a dummy ring"),

    # rppd arrays
    ("res_input_width_least", "res_input", {"unit.width": 0.5, "current": 0.6e-3},
     "least unit width at its one contact's current"),
    ("res_input_width_greatest", "res_input", {"unit.width": 1000.0}, "greatest unit width"),
    ("res_input_length_least", "res_input", {"unit.length": 0.5}, "least unit length"),
    ("res_input_length_greatest", "res_input", {"unit.length": 1000.0}, "greatest unit length"),
    ("res_input_series_greatest", "res_input", {"series": 50, "parallel": 1}, "fifty in series"),
    ("res_input_parallel_greatest", "res_input", {"series": 1, "parallel": 50}, "fifty in parallel"),
    ("res_input_both_greatest", "res_input", {"series": 50, "parallel": 50}, "fifty by fifty"),
    ("res_input_odd", "res_input", {"series": 3, "parallel": 3}, "three by three"),
    ("res_input_dummies_least", "res_input", {"dummies": 0}, "no dummies"),
    ("res_input_dummies_greatest", "res_input", {"dummies": 4}, "four dummies at each end"),
    ("res_input_current_least", "res_input", {"current": 1e-6}, "least current"),
    ("res_input_current_contacts", "res_input", {"current": 3.6e-3}, "branches at their contacts' limit"),

    # coils
    ("coil_input_turns_least", "coil_input", {"turns": 1, "inner_diameter": "least"}, "one turn, least diameter"),
    ("coil_input_turns_greatest", "coil_input", {"width": 2.0, "turns": "greatest", "inner_diameter": "least"},
     "greatest turns at the least width"),
    ("coil_input_width_least", "coil_input", {"width": 2.0}, "least width"),
    ("coil_input_width_greatest", "coil_input", {"width": 29.99, "turns": 1, "inner_diameter": "least"},
     "greatest width, one turn"),
    ("coil_input_spacing_greatest", "coil_input", {"spacing": "greatest", "inner_diameter": "least"},
     "greatest spacing"),
    ("coil_input_diameter_least", "coil_input", {"inner_diameter": "least"}, "least inner diameter"),
    ("coil_input_diameter_greatest", "coil_input", {"inner_diameter": "greatest"}, "greatest inner diameter"),
    ("coil_input_current_greatest", "coil_input", {"current": 0.1}, "greatest current"),
    ("coil_load_ct_turns_least", "coil_load_ct", {"turns": 2}, "inductor3 of two turns"),
    ("coil_load_ct_turns_greatest", "coil_load_ct", {"turns": "greatest", "inner_diameter": "least"},
     "inductor3 of the most turns"),
    ("coil_load_ct_width_wide", "coil_load_ct", {"width": 20.0, "turns": 2, "inner_diameter": "least"},
     "inductor3 of two wide turns"),

    # coil pairs
    ("coil_pair_test_distance_least", "coil_pair_test", {"distance": "least"}, "least distance"),
    ("coil_pair_test_distance_greatest", "coil_pair_test", {"distance": 1000.0}, "greatest distance"),
    ("coil_pair_test_mirrored", "coil_pair_test", {"mirrored": True}, "the second coil mirrored"),
]

# accepted by the reader, refused by the build with these words
REFUSED = [
    ("mirror_1to20_current_overloaded", "mirror_1to20", {"reference_current": 0.36e-3},
     "0.36 mA through a 0.5 um bias rppd", "bias rppd contacts: 1 Cont carry at most 0.300 mA, not 0.360 mA"),
    ("isolated_nmos_width_least", "isolated_nmos", {"device.finger_width": 0.3}, "least finger width",
     "leaves no room for the straps"),
    ("mirror_1to20_width_least", "mirror_1to20", {"unit.finger_width": 0.3}, "least finger width",
     "leaves no room for the straps"),
    ("mirror_1to20_width_short", "mirror_1to20", {"unit.finger_width": 1.47}, "just below the via pads' width",
     "finger width 1.47 um leaves no room for the straps"),
    ("reference_stack_width_least", "reference_stack", {"unit.finger_width": 0.3}, "least finger width",
     "leaves no room for the straps"),
    ("reference_stack_width_short", "reference_stack", {"unit.finger_width": 1.47}, "just below the via pads' width",
     "finger width 1.47 um leaves no room for the straps"),
    ("reference_stack_current_contact_over", "reference_stack", {"reference_current": 0.31e-3},
     "just past the bias rppd's one contact", "bias rppd contacts: 1 Cont carry at most 0.300 mA, not 0.310 mA"),
    ("reference_stack_current_stripes_over", "reference_stack",
     {"reference_current": 0.37e-3, "bias_resistor.width": 1.0}, "just past the two-finger cascode stripes",
     "reference common-gate stripes carry 0.370 mA, over the 0.16 um Metal1 limit"),
    ("reference_stack_current_vias_over", "reference_stack",
     {"reference_current": 0.41e-3, "unit.cascode_fingers": 4, "bias_resistor.width": 1.0},
     "just past the riser vias", "riser vias: 1 Via1 carry at most 0.400 mA, not 0.410 mA"),
    ("reference_stack_current_bound", "reference_stack", {"reference_current": 0.01}, "the reader's greatest current",
     "stripe carries 5.000 mA, more than Metal1 and Metal2 along it"),
    ("m2_device_width_least", "m2_device", {"device.finger_width": 0.3}, "least finger width",
     "finger width 0.3 um leaves the stripe pads under M1.d"),
    ("m2_device_width_short", "m2_device", {"device.finger_width": 0.42}, "just below the pads' width",
     "finger width 0.42 um leaves the stripe pads under M1.d"),
    ("isolated_nmos_width_one", "isolated_nmos", {"device.finger_width": 1.37}, "just below the pads' least width",
     "finger width 1.37 um leaves no room for the straps"),
    ("pair_m1_width_least", "pair_m1", {"unit.finger_width": 0.3}, "least finger width",
     "leaves no room for the drain vias"),
    ("pair_m1_current_greatest", "pair_m1", {"side_current": 14.4e-3},
     "drain stripes at their Metal1 limit, whose source strap is wider than the fingers",
     "leaves no room for the drain vias beside a 7.20 um source strap"),
    ("pair_m1_units_odd_overloaded", "pair_m1", {"units": 3, "unit.fingers": 2},
     "three cells a side at 5 mA", "drain stripes carry 1.667 mA, over the PCell's Metal1"),
    ("cap_dc_in_current_greatest", "cap_dc_in", {"current": 0.1}, "greatest current",
     "BOTTOM bus: Metal5 30.000 um carries at most 60.000 mA"),
    ("res_input_width_overloaded", "res_input", {"unit.width": 0.5}, "least unit width at 1 mA",
     "rppd contacts: 1 Cont carry at most 0.300 mA, not 0.500 mA"),
    ("res_input_current_greatest", "res_input", {"current": 4.8e-3}, "branches at the rppd's limit",
     "rppd contacts: 6 Cont carry at most 1.800 mA, not 2.400 mA"),
]


def make(name, source, moves):
    record = copy.deepcopy(base(source))
    record["cell"] = name
    for key, value in moves.items():
        if isinstance(value, str) and value in ("least", "greatest"):
            continue
        target = record
        *path, last = key.split(".")
        for part in path:
            target = target[part]
        if last not in target:
            raise KeyError(f"{name}: {key} is no field of {source}")
        target[last] = value
    if moves.get("turns") == "greatest":
        record["turns"] = greatest_turns(record)
    if moves.get("spacing") == "greatest":
        record["spacing"] = greatest_spacing(record)
    if moves.get("inner_diameter") in ("least", "greatest"):
        coil_bounds(record, moves["inner_diameter"])
    if moves.get("distance") == "least":
        first, second = coil_pair.pair_coils(record)
        least = coil_pair.pair_distance_min(first, second)
        record["distance"] = up(least)
    follow_target(record)
    return record


def write(folder, name, source, moves, about, refused=None):
    record = make(name, source, moves)
    moved = ", ".join(f"{key} {value}" for key, value in moves.items())
    with open(os.path.join(folder, name + ".yaml"), "w", encoding="utf-8") as handle:
        handle.write(f"# written by tests/cases/sweep/generate.py from records/{source}.yaml\n")
        handle.write(f"# {about}: {moved}\n")
        if refused:
            handle.write(f"# refused: {refused}\n")
        yaml.safe_dump(record, handle, sort_keys=False)


def main(out=HERE):
    refused_folder = os.path.join(out, "refused")
    os.makedirs(refused_folder, exist_ok=True)
    for old in glob.glob(os.path.join(out, "*.yaml")) + glob.glob(os.path.join(refused_folder, "*.yaml")):
        os.remove(old)
    names = [case[0] for case in CASES + REFUSED]
    twice = {name for name in names if names.count(name) > 1}
    if twice:
        raise SystemExit(f"cases named twice: {', '.join(sorted(twice))}")
    for case in CASES:
        write(out, *case)
    for case in REFUSED:
        write(refused_folder, *case)
    print(f"wrote {len(CASES)} records and {len(REFUSED)} refused ones")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
