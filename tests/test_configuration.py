"""The sign-off configuration's cells, written from the records."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from rfprimitives import configuration

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "records")


def folder_of(tmp_path, *names):
    folder = tmp_path / "records"
    folder.mkdir()
    for name in names:
        shutil.copy(os.path.join(RECORDS, name + ".yaml"), folder)
    return folder


def entries(text):
    """Each [[cell]] or [[bench]] entry as a dict of its keys."""
    found = []
    for block in text.split("\n\n")[1:]:
        lines = block.strip().splitlines()
        entry = {"table": lines[0]}
        for line in lines[1:]:
            key, value = line.split(" = ", 1)
            entry[key] = value.strip('"')
        found.append(entry)
    return found


def run(*args):
    return subprocess.run([sys.executable, "-m", "rfprimitives.configuration", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cells_ports_and_extraction(tmp_path):
    folder = folder_of(tmp_path, "res_input", "coil_load_ct", "pair_pmos")
    found = entries(configuration.text(str(folder), "build", benches=True))
    cells = [entry for entry in found if entry["table"] == "[[cell]]"]
    assert [entry["name"] for entry in cells] == ["coil_load_ct", "pair_pmos", "res_input"]
    coil, pair, resistor = cells
    assert coil["ports"] == "LA LB LC VSS" and coil["extracted"] == "build/extracted/coil_load_ct.spice"
    assert "parasitics" not in coil
    assert pair["ports"] == "GA GB DA DB S VDD VSS" and "parasitics" not in pair and "extracted" not in pair
    assert resistor["ports"] == "A B VSS" and resistor["parasitics"] == "rc" and "extracted" not in resistor


def test_no_wire_resistance_without_benches(tmp_path):
    folder = folder_of(tmp_path, "res_input", "cap_dc_in")
    assert "parasitics" not in configuration.text(str(folder), "build")


def test_benches_of_each_kind(tmp_path):
    folder = folder_of(tmp_path, "cap_dc_in", "m2_device", "mirror_1to5", "coil_input")
    benches = [entry for entry in entries(configuration.text(str(folder), "build", benches=True))
               if entry["table"] == "[[bench]]"]
    named = {entry["name"]: entry for entry in benches}
    assert set(named) == {"value_cap_dc_in", "value_coil_input", "char_m2_device", "char_model_m2_device"}
    assert named["value_cap_dc_in"]["command"] == "python3 benches/passive_value.py cap cap_dc_in"
    assert named["value_coil_input"]["command"] == "python3 benches/passive_value.py coil coil_input"
    assert named["char_model_m2_device"]["command"] == "python3 benches/characterise_device.py --model m2_device"
    assert all(entry["cell"] in entry["name"] for entry in benches)


def test_order_of_the_folder_does_not_matter(tmp_path):
    first = folder_of(tmp_path, "res_input", "cap_dc_in")
    text = configuration.text(str(first), "build")
    assert text.index('name = "cap_dc_in"') < text.index('name = "res_input"')
    assert 'cells = ["cap_dc_in", "res_input"]' in text


def test_no_records_fails(tmp_path):
    (tmp_path / "records").mkdir()
    with pytest.raises(configuration.ConfigurationError, match="no records"):
        configuration.text(str(tmp_path / "records"), "build")


def test_garbled_record_fails_with_its_name(tmp_path):
    folder = folder_of(tmp_path, "res_input")
    (folder / "broken.yaml").write_text("cell: [broken\n")
    with pytest.raises(configuration.ConfigurationError, match="broken.yaml"):
        configuration.text(str(folder), "build")


def test_check_passes_when_current_and_fails_when_stale_or_missing(tmp_path):
    folder = folder_of(tmp_path, "res_input", "cap_dc_in")
    out = tmp_path / "cells.toml"
    assert run(folder, "--build", "build", "--out", out).returncode == 0
    assert run(folder, "--build", "build", "--out", out, "--check").returncode == 0
    shutil.copy(os.path.join(RECORDS, "res_bias.yaml"), folder)
    stale = run(folder, "--build", "build", "--out", out, "--check")
    assert stale.returncode == 1 and "out of date" in stale.stderr
    os.remove(out)
    missing = run(folder, "--build", "build", "--out", out, "--check")
    assert missing.returncode == 1 and "cells.toml" in missing.stderr


def test_committed_lists_are_current():
    for args in (("records", "--build", "build", "--benches", "--out", "signoff/primitives.cells.toml"),
                 ("tests/cases/sweep", "--build", "build/sweep", "--out", "signoff/sweep.cells.toml")):
        result = run(*args, "--check")
        assert result.returncode == 0, result.stderr


def test_every_record_is_a_signed_off_cell():
    with open(os.path.join(ROOT, "signoff", "primitives.cells.toml"), encoding="utf-8") as handle:
        text = handle.read()
    names = sorted(name[:-5] for name in os.listdir(RECORDS) if name.endswith(".yaml"))
    assert names
    for name in names:
        assert f'[[cell]]\nname = "{name}"\n' in text
    with open(os.path.join(ROOT, "signoff", "primitives.toml"), encoding="utf-8") as handle:
        assert '"signoff/primitives.cells.toml"' in handle.read()


def test_listed_misses_are_read(tmp_path):
    import conftest
    path = tmp_path / "pending"
    path.write_text("tests:*   any case\ntests:sweep:refused_cases_present   a reason in words\n"
                    "cascode_driver:spec:gain   not built yet\ntests:passive_values:q_cross_check   no test yet\n")
    assert conftest.listed(str(path)) == {("sweep", "refused_cases_present"): "a reason in words",
                                          ("passive_values", "q_cross_check"): "no test yet"}
    with pytest.raises(FileNotFoundError):
        conftest.listed(str(tmp_path / "missing"))


def test_new_record_is_judged_without_other_edits(tmp_path):
    # V2: a copy of a landed record under a new name, one size changed, and no other file edited
    project = tmp_path / "project"
    project.mkdir()
    for name in ("rfprimitives", "records", "signoff", os.path.join("tests", "cases", "sweep")):
        shutil.copytree(os.path.join(ROOT, name), project / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(os.path.join(ROOT, "Makefile"), project)
    text = (project / "records" / "pair_pmos.yaml").read_text()
    assert "cell: pair_pmos\n" in text and "  fingers: 4\n" in text
    text = text.replace("cell: pair_pmos\n", "cell: pair_pmos_wide\n").replace("  fingers: 4\n", "  fingers: 6\n")
    (project / "records" / "pair_pmos_wide.yaml").write_text(text)
    # the scratch make runs on its own, not as a job of a make that runs the tests
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["PYTHON_EXE"] = sys.executable

    def make(*targets):
        return subprocess.run(["make", "--no-print-directory", *targets], cwd=project, env=environment,
                              capture_output=True, text=True, timeout=600)

    stale = make("config-check")
    assert stale.returncode != 0 and "out of date" in stale.stderr
    assert make("config").returncode == 0
    assert make("config-check").returncode == 0
    cells = (project / "signoff" / "primitives.cells.toml").read_text()
    assert '[[cell]]\nname = "pair_pmos_wide"\nports = "GA GB DA DB S VDD VSS"\n' in cells
    judged = make("cell", "RECORD=records/pair_pmos_wide.yaml")
    assert judged.returncode == 0, judged.stdout + judged.stderr
    assert "ring check: pair_pmos_wide PASS" in judged.stdout
    for check in ("drc", "lvs", "pex", "lef"):
        assert re.search(rf"^PASS\s+{check}\s", judged.stdout, re.M), judged.stdout
    assert "SIGNOFF PARTIAL cell_pair_pmos_wide" in judged.stdout
