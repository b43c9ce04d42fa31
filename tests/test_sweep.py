"""The generator sweep: its records, their coverage of the reader's bounds, and the refused cases."""
import filecmp
import glob
import os
import subprocess
import sys

import pytest
import yaml

from rfprimitives import build, records
from rfprimitives.cells import kinds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = os.path.join(ROOT, "tests", "cases", "sweep")
REFUSED = os.path.join(SWEEP, "refused")
# the least and greatest value of each bounded size, from the reader's schema
BOUNDS = {
    "isolated_nmos": {"device.finger_width": (0.3, 10.0), "device.length": (0.13, 10.0),
                      "device.fingers": (1, 100)},
    "cascode_mirror": {"unit.finger_width": (0.3, 10.0), "unit.length": (0.13, 10.0), "unit.fingers": (1, 100),
                       "unit.cascode_fingers": (1, 100), "ratio": (1, 100), "reference_units": (1, 8),
                       "dummies": (0, 4), "bias_resistor.width": (0.5, 1000.0),
                       "bias_resistor.length": (0.5, 1000.0)},
    "reference_stack": {"unit.finger_width": (0.3, 10.0), "unit.length": (0.13, 10.0), "unit.fingers": (1, 100),
                        "unit.cascode_fingers": (1, 100), "reference_units": (1, 8), "dummies": (0, 4),
                        "bias_resistor.width": (0.5, 1000.0), "bias_resistor.length": (0.5, 1000.0),
                        "reference_current": (None, 0.01)},
    "common_centroid_pair": {"unit.finger_width": (0.3, 10.0), "unit.length": (0.13, 10.0),
                             "unit.fingers": (2, 100), "units": (1, 50), "dummies": (0, 4)},
    "output_device": {"device.finger_width": (0.3, 10.0), "device.length": (0.13, 10.0),
                      "device.fingers": (2, 100)},
    "cap_cmim_array": {"unit.width": (2.4, 28.8), "unit.length": (2.4, 28.8), "rows": (1, 20),
                       "columns": (1, 20)},
    "rppd_array": {"unit.width": (0.5, 1000.0), "unit.length": (0.5, 1000.0), "series": (1, 50),
                   "parallel": (1, 50), "dummies": (0, 4)},
    "spiral_inductor": {"width": (2.0, 29.99), "turns": (1, None)},
    "coil_pair": {"distance": (None, 1000.0)},
}


def load(folder):
    return {os.path.basename(path)[:-5]: kinds.read(path) for path in sorted(glob.glob(os.path.join(folder, "*.yaml")))}


def field(record, key):
    for part in key.split("."):
        record = record[part]
    return record


def refusal(path):
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            if line.startswith("# refused: "):
                return line[len("# refused: "):].strip()
    raise AssertionError(f"{path}: no refusal line")


def test_sweep_is_large_and_read():
    cases = load(SWEEP)
    assert len(cases) >= 60
    assert not set(cases) & set(load(os.path.join(ROOT, "records")))


def test_every_kind_swept():
    kinds = {record["kind"] for record in load(os.path.join(ROOT, "records")).values()}
    assert kinds <= {record["kind"] for record in load(SWEEP).values()}
    assert kinds == set(BOUNDS)


@pytest.mark.parametrize("kind", sorted(BOUNDS))
def test_each_bound_swept(kind):
    cases = [record for record in {**load(SWEEP), **load(REFUSED)}.values() if record["kind"] == kind]
    for key, (least, greatest) in BOUNDS[kind].items():
        values = [field(record, key) for record in cases]
        if least is not None:
            assert min(values) == pytest.approx(least, rel=1e-9, abs=0), key
        if greatest is not None:
            assert max(values) == pytest.approx(greatest, rel=1e-9, abs=0), key


def test_coil_extremes_at_the_readers_edge():
    cases = load(SWEEP)
    turns = cases["coil_input_turns_greatest"]
    with pytest.raises(records.RecordError):
        kinds.validate(dict(turns, turns=turns["turns"] + 1))
    spacing = cases["coil_input_spacing_greatest"]
    with pytest.raises(records.RecordError):
        kinds.validate(dict(spacing, spacing=round(spacing["spacing"] + 0.01, 2)))
    pair = cases["coil_pair_test_distance_least"]
    with pytest.raises(records.RecordError):
        kinds.validate(dict(pair, distance=round(pair["distance"] - 0.01, 2)))


def test_review_cases_swept():
    cases = load(SWEEP)
    assert cases["pair_m1_current_half"]["side_current"] == 2.5e-3
    assert cases["mirror_1to20_length_026"]["unit"]["length"] == 0.26
    wide = cases["pair_m1_wide_long"]
    assert (wide["dummies"], wide["unit"]["length"], wide["unit"]["finger_width"]) == (2, 0.3, 9.23)
    twelve = cases["isolated_nmos_twelve_fingers"]["device"]
    assert (twelve["fingers"], twelve["finger_width"]) == (12, 8.17)
    assert cases["isolated_nmos_narrow_long"]["device"]["length"] == 0.17


def test_sweep_current_with_its_generator(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(SWEEP, "generate.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    for folder, written in ((SWEEP, tmp_path), (REFUSED, tmp_path / "refused")):
        names = sorted(os.path.basename(path) for path in glob.glob(os.path.join(folder, "*.yaml")))
        assert names == sorted(os.path.basename(path) for path in glob.glob(os.path.join(written, "*.yaml")))
        _, differ, missing = filecmp.cmpfiles(folder, written, names, shallow=False)
        assert not differ and not missing


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(REFUSED, "*.yaml"))),
                         ids=lambda path: os.path.basename(path)[:-5])
def test_refused_by_the_build_with_its_reason(path, tmp_path):
    kinds.read(path)
    with pytest.raises(build.ERRORS) as caught:
        build.build(path, str(tmp_path), ["gds"])
    assert refusal(path) in str(caught.value)
    assert not os.listdir(tmp_path)


def test_refused_cases_present():
    assert len(glob.glob(os.path.join(REFUSED, "*.yaml"))) >= 8


def test_refusal_line_missing_fails(tmp_path):
    path = tmp_path / "case.yaml"
    path.write_text(yaml.safe_dump({"cell": "case"}))
    with pytest.raises(AssertionError):
        refusal(str(path))


def test_stack_counts_odd_and_even():
    cases = [record for record in load(SWEEP).values() if record["kind"] == "reference_stack"]
    for key in ("reference_units", "dummies", "unit.fingers", "unit.cascode_fingers"):
        assert {field(record, key) % 2 for record in cases} == {0, 1}, key


def test_stack_currents_at_each_limit():
    # each drawn current at its limit, and the case just past it refused
    cases, refused = load(SWEEP), load(REFUSED)
    for drawn, past in (("reference_stack_current_contact", "reference_stack_current_contact_over"),
                        ("reference_stack_current_stripes", "reference_stack_current_stripes_over"),
                        ("reference_stack_current_greatest", "reference_stack_current_vias_over")):
        assert refused[past]["reference_current"] == pytest.approx(cases[drawn]["reference_current"] + 1e-5,
                                                                   rel=1e-9, abs=0)
        assert dict(refused[past], cell=drawn, reference_current=0) == dict(cases[drawn], reference_current=0)
