import math
import os
import re
import shutil

import pytest

import bench_scripts
import scratch_project
from rfprimitives import netlist
from rfprimitives.cells import kinds
from rfprimitives.extraction import plate_grid
from rfprimitives.layout import passives

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")


value = bench_scripts.load("passive_value")
table = bench_scripts.load("passive_table")
MeasureError = value.MeasureError
CharacteriseError = table.CharacteriseError

# hand calculations from the SG13G2 Process Specification, typical values
# cap_dc_in, section 2.12: four units of 9.6 by 9.6 um, 1.5 fF/um2 over the area and 40 aF/um over the perimeter
# 4 * (1.5 * 9.6 * 9.6 + 0.040 * 4 * 9.6) = 4 * (138.24 + 1.536) = 559.104 fF
CAP_DC_IN_PF = 0.559104
# res_input, section 2.8: two in parallel of one unit of 2 um by 2.65 um, 260 ohm/sq on a width 6 nm wider
# than drawn, and 35 ohm um at each end: (260 * 2.65 / 2.006 + 2 * 35 / 2) / 2 = (343.469 + 35) / 2 = 189.235 ohm
RES_INPUT_OHM = 189.235
# the same unit with width and length swapped: (260 * 2 / 2.656 + 2 * 35 / 2.65) / 2 = (195.783 + 26.415) / 2
RES_INPUT_SWAPPED_OHM = 111.099


def ac_output(real, imag):
    return f"\nNo. of Data Rows : 1\nreal(y12) = {real:.10e}\nimag(y12) = {imag:.10e}\n"


def series_y12(capacitance, resistance, frequency=value.FREQUENCY):
    # Y12 of a series element is -1 / Z
    z = complex(resistance, -1 / (2 * math.pi * frequency * capacitance))
    y12 = -1 / z
    return y12.real, y12.imag


# the kit's model widens the body by 12 nm: (260 * 2.65 / 2.012 + 35) / 2 = 188.723 ohm
RES_INPUT_MODEL_OHM = 188.723


def test_hand_figures_follow_the_library():
    assert passives.cap_array_f(kinds.read(os.path.join(ROOT, "records", "cap_dc_in.yaml"))) * 1e12 == \
        pytest.approx(CAP_DC_IN_PF, rel=1e-6, abs=0)
    assert passives.rppd_array_ohm(kinds.read(os.path.join(ROOT, "records", "res_input.yaml"))) == \
        pytest.approx(RES_INPUT_MODEL_OHM, rel=1e-5, abs=0)


def test_series_element_figures():
    # 1 pF and 0.5 ohm at 5.25 GHz: Q = 1 / (w R C) = 60.63
    figures = value.cap_figures(ac_output(*series_y12(1e-12, 0.5)))
    assert figures["capacitance_pf"] == pytest.approx(1.0, rel=1e-9, abs=0)
    assert figures["q"] == pytest.approx(1 / (2 * math.pi * 5.25e9 * 0.5 * 1e-12), rel=1e-9, abs=0)


def test_capacitance_not_halved_or_doubled():
    for capacitance in (0.5e-12, 2e-12):
        assert value.cap_figures(ac_output(*series_y12(capacitance, 0.1)))["capacitance_pf"] == \
            pytest.approx(capacitance * 1e12, rel=1e-9, abs=0)


@pytest.mark.parametrize("output, reason", [
    (ac_output(0.0, 0.0), "not coupled"),
    # an inductive element: Y12 = -1 / (j w L) = j / (w L)
    (ac_output(0.0, 1e-3), "not capacitive"),
    # a lossless capacitor: Y12 = -j w C
    (ac_output(0.0, -1e-3), "no loss"),
    ("\nreal(y12) = 1e-6\n", "imag\\(y12\\): printed 0 times"),
    ("\nreal(y12) = 1e-6\nreal(y12) = 1e-6\nimag(y12) = 1e-3\n", "real\\(y12\\): printed 2 times"),
    ("\nreal(y12) = nan\nimag(y12) = 1e-3\n", "real\\(y12\\): printed 0 times"),
    ("\nreal(y12) = 1e-6 junk\nimag(y12) = 1e-3\n", "real\\(y12\\): printed 0 times"),
])
def test_bad_cap_output_fails(output, reason):
    with pytest.raises(MeasureError, match=reason):
        value.cap_figures(output)


def currents(a, b):
    return f"\ncurrent_a = {a}\ncurrent_b = {b}\n"


def series_y12_coil(inductance, resistance, frequency=value.FREQUENCY):
    # Y12 of a series element is -1 / Z
    y12 = -1 / complex(resistance, 2 * math.pi * frequency * inductance)
    return y12.real, y12.imag


def test_coil_figures():
    # 1.98 nH and 5 ohm at 5.25 GHz: Q = w L / R = 13.06
    figures = value.coil_figures(ac_output(*series_y12_coil(1.98e-9, 5.0)))
    assert figures["inductance_nh"] == pytest.approx(1.98, rel=1e-9, abs=0)
    assert figures["q"] == pytest.approx(2 * math.pi * 5.25e9 * 1.98e-9 / 5.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("output, reason", [
    (ac_output(*series_y12(1e-12, 0.5)), "not inductive"),
    (ac_output(0.0, 1e-3), "no loss"),
    (ac_output(0.0, 0.0), "not coupled"),
])
def test_bad_coil_output_fails(output, reason):
    with pytest.raises(MeasureError, match=reason):
        value.coil_figures(output)


def test_resistance_figure():
    assert value.rppd_figures(currents(5.0e-4, 5.0e-4)) == {"resistance_ohm": pytest.approx(200.0, rel=1e-6, abs=0)}
    for output in (currents(-5.0e-4, -5.0e-4), currents(0, 0), "\n", currents(1e-4, 1e-4) + "current_b = 1e-4\n"):
        with pytest.raises(MeasureError):
            value.rppd_figures(output)


@pytest.mark.parametrize("a, b", [(5.0e-4, 2.5e-4), (2.5e-4, 5.0e-4)])
def test_current_missing_b_fails(a, b):
    # half the current leaving A reaches B, or B takes more than A gives: either way the path is not A to B alone
    with pytest.raises(MeasureError, match="reaches B"):
        value.rppd_figures(currents(a, b))


def test_unit_to_vss_is_caught(tmp_path, monkeypatch):
    # a unit wired from A to VSS beside the array reads right at A, but not at B
    path = tmp_path / "leaky.spice"
    text = netlist.text(kinds.read(os.path.join(ROOT, "records", "res_input.yaml")))
    text = text.replace("XR2_1 A B VSS", "XR2_1 A VSS VSS")
    path.write_text(text, encoding="utf-8")
    with pytest.raises(MeasureError, match="reaches B"):
        measure(tmp_path, monkeypatch, "rppd", "res_input", path)


def test_command_line_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert value.main(["cap", "cap_dc_in"]) == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in capsys.readouterr().err
    assert value.main(["inductor", "cap_dc_in"]) == 2
    assert value.main(["cap"]) == 2


@pytest.mark.parametrize("line, fails", [
    ("Error: no such device or model name n.xdut.xma41.nsg13_lv_nmos", True),
    ("  Error on line 12 or its substitute:", True),
    ("ERROR: fatal error in ngspice, exit(1)", True),
    ("Fatal error: cannot open deck", True),
    ("op simulation(s) aborted", True),
    ("    Simulation interrupted due to error!", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("error_a = 1.2e-10", False),
    ("let residual = error - last_error", False),
])
def test_ngspice_error_lines(line, fails):
    assert bool(value.ERROR.search(f"Circuit: test\n{line}\nNo. of Data Rows : 1\n")) is fails


def kit_header(folder, corner=("mos_tt", "res_typ", "cap_typ", 27)):
    """The header signoff would write for a corner."""
    assert os.path.isdir(MODELS), f"{MODELS}: kit models not found"
    mos, res, cap, temp = corner
    path = folder / "header.spice"
    path.write_text(f"* test corner\n.lib {MODELS}/cornerMOSlv.lib {mos}\n.lib {MODELS}/cornerRES.lib {res}\n"
                    f".lib {MODELS}/cornerCAP.lib {cap}\n.temp {temp}\n.param vdd=1.2\n", encoding="utf-8")
    return path


def measure(folder, monkeypatch, kind, cell, netlist_path):
    assert shutil.which("ngspice"), "ngspice not found"
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    # the kit's .spiceinit finds its compiled models through these
    monkeypatch.setenv("PDK_ROOT", os.path.dirname(KIT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(folder)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_path))
    return value.run(kind, cell)


def test_schematic_values_at_tt(tmp_path, monkeypatch):
    # the kit's models hold the same area, perimeter, sheet and end terms, so the schematic meets the hand figure
    for kind, cell, expected, figure in (("cap", "cap_dc_in", CAP_DC_IN_PF, "capacitance_pf"),
                                         ("rppd", "res_input", RES_INPUT_OHM, "resistance_ohm")):
        path = tmp_path / f"{cell}.spice"
        netlist.write(kinds.read(os.path.join(ROOT, "records", cell + ".yaml")), str(path))
        folder = tmp_path / cell
        folder.mkdir()
        assert measure(folder, monkeypatch, kind, cell, path)[figure] == pytest.approx(expected, rel=0.005, abs=0)
    # and the library's own figure, which follows the model's width, within 0.01 percent
    folder = tmp_path / "model"
    folder.mkdir()
    path = tmp_path / "res_input.spice"
    assert measure(folder, monkeypatch, "rppd", "res_input", path)["resistance_ohm"] == \
        pytest.approx(RES_INPUT_MODEL_OHM, rel=1e-4, abs=0)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    path = tmp_path / "broken.spice"
    path.write_text(".subckt cap_dc_in TOP BOTTOM VSS\nXC1 TOP BOTTOM nodevice\n.ends\n", encoding="utf-8")
    with pytest.raises(MeasureError, match="ngspice failed"):
        measure(tmp_path, monkeypatch, "cap", "cap_dc_in", path)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return scratch_project.extract(tmp_path_factory.mktemp("passives"), ["cap_dc_in", "res_input"])


def test_extracted_values_against_hand_calculation(extracted, tmp_path, monkeypatch):
    # the extracted cap adds the wiring between the plates, a few percent at most;
    # the rppd extraction holds no wiring resistance
    folder = tmp_path / "cap"
    folder.mkdir()
    capacitance = measure(folder, monkeypatch, "cap", "cap_dc_in", extracted["cap_dc_in"])["capacitance_pf"]
    assert capacitance == pytest.approx(CAP_DC_IN_PF, rel=0.05, abs=0)
    folder = tmp_path / "rppd"
    folder.mkdir()
    resistance = measure(folder, monkeypatch, "rppd", "res_input", extracted["res_input"])["resistance_ohm"]
    assert resistance == pytest.approx(RES_INPUT_OHM, rel=0.02, abs=0)
    assert abs(resistance - RES_INPUT_SWAPPED_OHM) > 0.2 * RES_INPUT_OHM


# the value benches' cells, in the order of the results table
CAPS = ["cap_dc_in", "cap_dc_out", "cap_bypass", "cap_decap", "cap_feedback"]
RESISTORS = ["res_input", "res_feedback", "res_cascode_feed", "res_bias"]
COILS = ["coil_input", "coil_load", "coil_load_ct"]
VALUED = CAPS + RESISTORS + COILS


def write_logs(runs, values=None, cells=VALUED):
    values = values or {}
    for view, corners in (("schematic", ["tt"]), ("extracted", list(table.CORNERS))):
        for cell in cells:
            for corner in corners:
                path = table.run_log(str(runs), view, cell, corner)
                os.makedirs(os.path.dirname(path), exist_ok=True)
                default = ({"capacitance_pf": 0.5, "q": 3000.0} if cell in CAPS else
                           {"inductance_nh": 1.3, "q": 11.0} if cell in COILS else {"resistance_ohm": 190.0})
                figures = values.get((view, cell, corner)) or default
                with open(path, "w", encoding="utf-8") as handle:
                    handle.write("".join(f"{name} = {number}\n" for name, number in figures.items()))


def table_main(runs, *cells):
    return table.main([str(runs), *cells, "--records", os.path.join(ROOT, "records")])


def test_table_of_values(tmp_path):
    write_logs(tmp_path, {("extracted", "cap_decap", "ss_hot_low"): {"capacitance_pf": 21.5, "q": 120.0}})
    assert table_main(tmp_path, *VALUED) == 0
    text = (tmp_path / "table.rst").read_text(encoding="utf-8")
    assert "   * - cap_decap\n     - C at 5.25 GHz (pF)\n     - 24\n     - 0.5000\n     - 0.5000\n     - 21.5000\n" in text
    assert "   * - res_input\n     - R at DC (ohm)\n     - 189\n     - 190.0\n" in text
    # a coil's target is the model's L, and its Q at 27 C from the lower to the upper bound
    assert "   * - coil_input\n     - L at 5.25 GHz (nH)\n     - 1.300\n     - 1.300\n" in text
    assert re.search(r"   \* - coil_load\n     - Q at 5.25 GHz\n     - [\d.]+ to [\d.]+\n     - 11.0\n", text)
    # the cells in the order given
    assert re.findall(r"^   \* - (\w+)\n     - [CRL] at", text, re.M) == VALUED


@pytest.mark.parametrize("broken", ["missing", "garbled", "repeated"])
def test_table_fails_on_a_bad_log(tmp_path, broken):
    write_logs(tmp_path)
    path = table.run_log(str(tmp_path), "extracted", "res_bias", "ff_cold_high")
    if broken == "missing":
        os.remove(path)
    else:
        text = "resistance_ohm = 1.6x3\n" if broken == "garbled" else "resistance_ohm = 1650\nresistance_ohm = 1651\n"
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
    assert table_main(tmp_path, *VALUED) == 1
    assert not (tmp_path / "table.rst").exists()


def test_table_fails_on_a_missing_target(tmp_path):
    write_logs(tmp_path)
    folder = tmp_path / "records"
    folder.mkdir()
    with pytest.raises(CharacteriseError, match="missing"):
        table.rows(str(tmp_path), str(folder), VALUED)


def test_missing_log_names_its_cell(tmp_path, capsys):
    # a cell given whose runs are not there at all
    write_logs(tmp_path, cells=["cap_dc_in", "coil_input"])
    assert table_main(tmp_path, "cap_dc_in", "res_bias", "coil_input") == 1
    err = capsys.readouterr().err
    assert "value_res_bias/tt/command.log: missing" in err
    assert "cap_dc_in" not in err and "coil_input" not in err
    assert not (tmp_path / "table.rst").exists()


def test_garbled_figure_names_its_log(tmp_path, capsys):
    write_logs(tmp_path, cells=["coil_input"])
    path = table.run_log(str(tmp_path), "schematic", "coil_input", "tt")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("inductance_nh = 1.3\nq = eleven\n")
    assert table_main(tmp_path, "coil_input") == 1
    assert "value_coil_input/tt/command.log:2: q: not a number" in capsys.readouterr().err


@pytest.mark.parametrize("order", [["cap_dc_in", "res_bias", "coil_input"], ["coil_input", "res_bias", "cap_dc_in"]])
def test_cells_in_either_order(tmp_path, order):
    # unequal figures, so a row that took another cell's log shows
    values = {}
    for corner in table.CORNERS:
        values["extracted", "cap_dc_in", corner] = {"capacitance_pf": 0.56, "q": 250.0}
        values["extracted", "res_bias", corner] = {"resistance_ohm": 1650.0}
        values["extracted", "coil_input", corner] = {"inductance_nh": 1.95, "q": 14.0}
    write_logs(tmp_path, values, cells=order)
    assert table_main(tmp_path, *order) == 0
    text = (tmp_path / "table.rst").read_text(encoding="utf-8")
    assert re.findall(r"^   \* - (\w+)\n     - [CRL] at", text, re.M) == order
    assert "   * - cap_dc_in\n     - C at 5.25 GHz (pF)\n     - 0.56\n     - 0.5000\n     - 0.5600\n" in text
    assert "   * - res_bias\n     - R at DC (ohm)\n     - 1470\n     - 190.0\n     - 1650.0\n" in text
    assert "   * - coil_input\n     - Q at 5.25 GHz\n" in text
    assert re.search(r"   \* - coil_input\n     - Q at 5.25 GHz\n     - [\d.]+ to [\d.]+\n     - 11.0\n     - 14.0\n", text)


def test_cells_from_the_runs_folder(tmp_path):
    write_logs(tmp_path, cells=["res_bias", "cap_dc_in"])
    assert table.cells_in(str(tmp_path), table.VIEWS, "value_") == ["cap_dc_in", "res_bias"]
    assert table_main(tmp_path) == 0
    text = (tmp_path / "table.rst").read_text(encoding="utf-8")
    assert re.findall(r"^   \* - (\w+)\n     - [CRL] at", text, re.M) == ["cap_dc_in", "res_bias"]
    empty = tmp_path / "empty"
    empty.mkdir()
    assert table_main(empty) == 1


@pytest.mark.parametrize("cell, reason", [("pair_m1", "kind common_centroid_pair has no value bench"),
                                          ("coil_pair_test", "kind coil_pair has no value bench"),
                                          ("nocell", "nocell.yaml: missing")])
def test_unknown_kind(tmp_path, capsys, cell, reason):
    write_logs(tmp_path, cells=["cap_dc_in"])
    assert table_main(tmp_path, "cap_dc_in", cell) == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def test_cell_given_twice(tmp_path, capsys):
    write_logs(tmp_path, cells=["cap_dc_in"])
    assert table_main(tmp_path, "cap_dc_in", "cap_dc_in") == 1
    assert "cap_dc_in given twice" in capsys.readouterr().err


def test_extracted_q_holds_the_wiring(tmp_path, monkeypatch):
    # design review P1: with capacitance alone the extracted Q is the kit model's 55 mOhm a unit,
    # 1 / (w * 0.055 / 4 * 1.9 pF) = 1160 for cap_bypass; the plates and buses must pull it far below
    paths = scratch_project.extract(tmp_path / "project", ["cap_bypass"], parasitics="rc")
    folder = tmp_path / "rc"
    folder.mkdir()
    figures = measure(folder, monkeypatch, "cap", "cap_bypass", paths["cap_bypass"])
    assert figures["capacitance_pf"] == pytest.approx(1.9, rel=0.05, abs=0)
    assert figures["q"] < 500


# review case V4: the plate grid's series resistance of cap_decap at 5.25 GHz is 3.42 times what the value
# bench reads at tt from Magic's extraction with wire resistance (manual, Passive array values); 5 percent
# holds the grid's step error, under 1 percent for this cell, and catches a change on either side
Q_CROSS_CELL = "cap_decap"
GRID_OVER_BENCH = 3.42
GRID_OVER_BENCH_TOLERANCE = 0.05


def test_q_cross_check(tmp_path, monkeypatch):
    project = tmp_path / "project"
    paths = scratch_project.extract(project, [Q_CROSS_CELL], parasitics="rc")
    folder = tmp_path / "bench"
    folder.mkdir()
    bench = measure(folder, monkeypatch, "cap", Q_CROSS_CELL, paths[Q_CROSS_CELL])
    grid = plate_grid.solve(plate_grid.read(str(project / "build" / "gds" / f"{Q_CROSS_CELL}.gds")))
    bench_resistance = 1 / (2 * math.pi * value.FREQUENCY * bench["capacitance_pf"] * 1e-12 * bench["q"])
    assert grid.frequency == value.FREQUENCY
    # the grid holds no wiring capacitance and spreads the plates' resistance, so its C is a little lower
    assert grid.capacitance * 1e12 == pytest.approx(bench["capacitance_pf"], rel=0.02, abs=0)
    assert grid.resistance / bench_resistance == pytest.approx(GRID_OVER_BENCH, rel=GRID_OVER_BENCH_TOLERANCE, abs=0)
    assert bench["q"] / grid.q == pytest.approx(GRID_OVER_BENCH, rel=GRID_OVER_BENCH_TOLERANCE + 0.02, abs=0)
