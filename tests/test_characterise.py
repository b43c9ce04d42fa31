import os
import pathlib
import re
import shutil
import subprocess

import pytest

import bench_scripts

from rfprimitives import netlist
from rfprimitives.cells.kinds import read as read_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
RECORDS = os.path.join(ROOT, "records")


characterise = bench_scripts.load("characterise")
device = bench_scripts.load("characterise_device")

CharacteriseError = characterise.CharacteriseError
MeasureError = device.MeasureError

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")

DEVICE_FIGURES = {
    "gate_v": 0.5298541519,
    "gm_ms": 54.82882047,
    "gds_ms": 2.064944493,
    "cgs_ff": 236.3840008,
    "cgd_ff": 116.3064024,
    "cdrain_ff": 170.2643071,
}

# the cells of the synthetic runs, with the device each stands for in the table
CELLS = [("pair_m1", "pair_m1 side A", r"XMA\d+"), ("m2_device", "m2_device", r"XM")]

# side A of pair_m1 as the schematic writes it
PAIR_CELLS = len(netlist.pair_cells(read_record(os.path.join(RECORDS, "pair_m1.yaml"))))

# the schematic tt figures of char_pair.sp and char_output.sp on commit 7521429, each printed to 11 digits
PAIR_M1_TT = {"gate_v": 5.2985415193e-01, "gm_ms": 5.4828817650e+01, "gds_ms": 2.0649456637e+00,
              "cgs_ff": 2.6750600016e+02, "cgd_ff": 1.4742840196e+02, "cdrain_ff": 2.0192057700e+02}
M2_DEVICE_TT = {"gate_v": 1.0582257139e+00, "gm_ms": 4.3534426528e+01, "gds_ms": 2.2062272204e+00,
                "cgs_ff": 1.3105141021e+02, "cgd_ff": 6.4600484434e+01, "cdrain_ff": 9.2309744104e+01}


def model_figures(scale=1.0, devices=PAIR_CELLS):
    figures = {"devices": devices}
    for name in characterise.CHECKED:
        figures[name] = DEVICE_FIGURES[name] * scale
    return figures


def write_log(path, figures, extra=""):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lines = ["", "Circuit: * run at tt, 1.2 V, 27 C", "", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n" + extra)
    return path


def write_runs(runs, views=("schematic",), model_scale=1.0, figures=None):
    """Logs of both cells in every corner of the views, the model runs, and the schematic netlists."""
    runs = pathlib.Path(runs)
    figures = figures or {}
    for cell, _, _ in CELLS:
        for view in views:
            for corner in characterise.CORNERS:
                write_log(characterise.run_log(str(runs), view, characterise.bench(cell), corner),
                          figures.get(cell, DEVICE_FIGURES))
        devices = PAIR_CELLS if cell == "pair_m1" else 1
        write_log(characterise.run_log(str(runs), "model", characterise.model_bench(cell), "tt"),
                  model_figures(model_scale, devices))
        netlist.write(read_record(os.path.join(RECORDS, cell + ".yaml")), str(runs / (cell + ".spice")))


def main(runs, *cells, views=("schematic",)):
    return characterise.main([str(runs), *cells, "--views", *views, "--records", RECORDS, "--netlists", str(runs)])


def test_figures_read(tmp_path):
    path = write_log(str(tmp_path / "run.log"), DEVICE_FIGURES, "sweep_gate_v        =  5.298542e-01\n")
    values = characterise.read_figures(path, list(DEVICE_FIGURES))
    assert values == pytest.approx(DEVICE_FIGURES, rel=1e-9, abs=0)


def test_missing_log(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.read_figures(str(tmp_path / "run.log"), ["gm_ms"])


def test_missing_figure(tmp_path):
    figures = dict(DEVICE_FIGURES)
    del figures["cdrain_ff"]
    path = write_log(str(tmp_path / "run.log"), figures)
    with pytest.raises(CharacteriseError, match="no figure cdrain_ff"):
        characterise.read_figures(path, list(DEVICE_FIGURES))


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "5.48e+01x", "5.48e+01, 1.2e-03", ""])
def test_garbled_figure(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(f"gm_ms = {text}\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="gm_ms"):
        characterise.read_figures(str(path), ["gm_ms"])


@pytest.mark.parametrize("text", ["-1.16e+02", "0"])
def test_figure_not_positive(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(f"cgd_ff = {text}\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="not a positive number"):
        characterise.read_figures(str(path), ["cgd_ff"])


def test_figure_printed_twice(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("gm_ms = 54.8\ngm_ms = 55.0\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="printed twice"):
        characterise.read_figures(str(path), ["gm_ms"])


def named():
    return [(cell, words) for cell, words, _ in CELLS]


def cells():
    return [cell for cell, _, _ in CELLS]


def test_table_marks_views_not_run(tmp_path):
    write_runs(tmp_path)
    text = characterise.table(characterise.read_runs(str(tmp_path), cells(), ["schematic"]), named())
    assert "     - 54.83\n     - not run" in text
    assert "     - 170.3\n     - not run" in text
    rows = text.count("   * - ")
    assert rows == 1 + len(CELLS) * len(characterise.CORNERS) * len(characterise.FIGURES)


def test_view_asked_for_but_not_run(tmp_path):
    write_runs(tmp_path)
    with pytest.raises(CharacteriseError, match="extracted.*missing"):
        characterise.read_runs(str(tmp_path), cells(), ["schematic", "extracted"])


@pytest.mark.parametrize("scale, agree", [(1.0, True), (1.0499, True), (0.9501, True), (1.0501, False), (0.9499, False)])
def test_cross_check_tolerance(tmp_path, scale, agree):
    # admittance over model, just inside and just past 5 % on either side
    write_runs(tmp_path, model_scale=1 / scale)
    for cell, words, pattern in CELLS:
        count = characterise.instances(str(tmp_path / (cell + ".spice")), pattern)
        lines, agreed = characterise.cross_check(str(tmp_path), cell, words, count)
        assert agreed is agree
        assert len(lines) == len(characterise.CHECKED)


def test_cross_check_one_figure_apart(tmp_path):
    write_runs(tmp_path)
    figures = model_figures(devices=1)
    figures["cdrain_ff"] *= 2
    write_log(characterise.run_log(str(tmp_path), "model", "char_model_m2_device", "tt"), figures)
    lines, agreed = characterise.cross_check(str(tmp_path), "pair_m1", "pair_m1 side A", PAIR_CELLS)
    assert agreed and not [line for line in lines if "DISAGREES" in line]
    lines, agreed = characterise.cross_check(str(tmp_path), "m2_device", "m2_device", 1)
    assert not agreed
    assert [line for line in lines if "DISAGREES" in line] == [
        line for line in lines if line.startswith("m2_device cdrain_ff")]


def test_cross_check_without_model_run(tmp_path):
    write_runs(tmp_path)
    os.remove(characterise.run_log(str(tmp_path), "model", "char_model_pair_m1", "tt"))
    with pytest.raises(CharacteriseError, match="char_model_pair_m1.*missing"):
        characterise.cross_check(str(tmp_path), "pair_m1", "pair_m1 side A", PAIR_CELLS)


def test_main_writes_table(tmp_path, capsys):
    write_runs(tmp_path)
    assert main(tmp_path, "pair_m1", "m2_device") == 0
    assert (tmp_path / "table.rst").read_text(encoding="utf-8").startswith(".. list-table::")
    out = capsys.readouterr().out
    assert out.count("agrees within 5 %") == len(CELLS) * len(characterise.CHECKED)


def test_main_fails_on_missing_run_and_leaves_no_table(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "table.rst").write_text("stale\n", encoding="utf-8")
    os.remove(characterise.run_log(str(tmp_path), "schematic", "char_m2_device", "ss_hot_low"))
    assert main(tmp_path, "pair_m1", "m2_device") == 1
    assert not (tmp_path / "table.rst").exists()


def test_main_fails_on_disagreement(tmp_path):
    write_runs(tmp_path, model_scale=0.5)
    assert main(tmp_path, "pair_m1", "m2_device") == 1


def test_missing_log_names_its_cell(tmp_path, capsys):
    # a cell given whose runs are not there at all
    write_runs(tmp_path)
    assert main(tmp_path, "pair_m1", "pair_pmos", "m2_device") == 1
    err = capsys.readouterr().err
    assert "char_pair_pmos/tt/command.log: missing" in err
    assert "char_pair_m1" not in err and "char_m2_device" not in err
    assert not (tmp_path / "table.rst").exists()


def test_garbled_figure_fails_main(tmp_path, capsys):
    write_runs(tmp_path)
    path = characterise.run_log(str(tmp_path), "schematic", "char_pair_m1", "ff_cold_high")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("gate_v = 0.51\ngm_ms = 5.9e+01x\n")
    assert main(tmp_path, "pair_m1", "m2_device") == 1
    assert "char_pair_m1/ff_cold_high/command.log:2: gm_ms: not a number" in capsys.readouterr().err


def device_rows(text):
    """The table's rows as (device, corner, figure, schematic)."""
    cells = re.findall(r"^   \* - (.*)\n     - (.*)\n     - (.*)\n     - (.*)\n", text, re.M)
    return cells[1:]


@pytest.mark.parametrize("order", [["pair_m1", "m2_device"], ["m2_device", "pair_m1"]])
def test_two_cells_in_either_order(tmp_path, order):
    # unequal figures, so a row that took the other cell's log shows
    other = {name: value * 2 for name, value in DEVICE_FIGURES.items()}
    write_runs(tmp_path, figures={"m2_device": other})
    write_log(characterise.run_log(str(tmp_path), "model", "char_model_m2_device", "tt"),
              dict({name: other[name] for name in characterise.CHECKED}, devices=1))
    assert main(tmp_path, *order) == 0
    rows = device_rows((tmp_path / "table.rst").read_text(encoding="utf-8"))
    words = {"pair_m1": "pair_m1 side A", "m2_device": "m2_device"}
    first_rows = rows[::len(characterise.FIGURES) * len(characterise.CORNERS)]
    assert [row[0] for row in first_rows] == [words[cell] for cell in order]
    for device_name, corner, figure, value in rows:
        expected = DEVICE_FIGURES["gm_ms"] * (2 if device_name == "m2_device" else 1)
        if figure == "gm (mS)":
            assert value == f"{expected:.2f}", (device_name, corner)


def test_cells_from_the_runs_folder(tmp_path):
    write_runs(tmp_path)
    assert characterise.cells_in(str(tmp_path), ["schematic"], "char_") == ["m2_device", "pair_m1"]
    assert main(tmp_path) == 0
    with pytest.raises(CharacteriseError, match="no cell given"):
        characterise.cells_in(str(tmp_path / "empty"), ["schematic"], "char_")


def test_cell_given_twice(tmp_path, capsys):
    write_runs(tmp_path)
    assert main(tmp_path, "pair_m1", "m2_device", "pair_m1") == 1
    assert "pair_m1 given twice" in capsys.readouterr().err


@pytest.mark.parametrize("cell, reason", [("isolated_nmos", "kind isolated_nmos is not characterised"),
                                          ("cap_dc_in", "kind cap_cmim_array is not characterised"),
                                          ("nocell", "nocell.yaml: missing")])
def test_unknown_kind_or_record(tmp_path, capsys, cell, reason):
    write_runs(tmp_path)
    assert main(tmp_path, "pair_m1", cell) == 1
    assert reason in capsys.readouterr().err
    with pytest.raises(CharacteriseError, match=reason):
        characterise.devices(RECORDS, [cell])


@pytest.mark.parametrize("found", [PAIR_CELLS - 1, PAIR_CELLS + 1])
def test_cross_check_needs_every_device_of_side_a(tmp_path, found):
    write_runs(tmp_path)
    write_log(characterise.run_log(str(tmp_path), "model", "char_model_pair_m1", "tt"), model_figures(devices=found))
    with pytest.raises(CharacteriseError, match=f"summed {found} devices of pair_m1 side A"):
        characterise.cross_check(str(tmp_path), "pair_m1", "pair_m1 side A", PAIR_CELLS)


@pytest.mark.parametrize("found, reason", [(0, "devices: not a positive number"),
                                           (2, "summed 2 devices of m2_device, the schematic has 1")])
def test_cross_check_needs_the_output_device(tmp_path, found, reason):
    write_runs(tmp_path)
    write_log(characterise.run_log(str(tmp_path), "model", "char_model_m2_device", "tt"), model_figures(devices=found))
    with pytest.raises(CharacteriseError, match=reason):
        characterise.cross_check(str(tmp_path), "m2_device", "m2_device", 1)


def test_instances_of_the_schematic(tmp_path):
    write_runs(tmp_path)
    assert characterise.instances(str(tmp_path / "pair_m1.spice"), r"XMA\d+") == PAIR_CELLS == 40
    assert characterise.instances(str(tmp_path / "m2_device.spice"), r"XM") == 1
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.instances(str(tmp_path / "absent.spice"), r"XMA\d+")
    (tmp_path / "empty.spice").write_text("* nothing\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="no instance XMA"):
        characterise.instances(str(tmp_path / "empty.spice"), r"XMA\d+")


def bench(name, changes=()):
    """A bench deck's text, with each (old, new) replaced once."""
    with open(os.path.join(BENCHES, name + ".sp"), encoding="utf-8") as handle:
        text = handle.read()
    return changed(text, changes)


def changed(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def simulate(tmp_path, deck, cells, seed=None):
    """ngspice on a deck at tt with the header that signoff would give, stdout back."""
    assert os.path.isdir(MODELS), f"{MODELS}: kit models not found"
    assert shutil.which("ngspice"), "ngspice not found"
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    header = ["* test run at tt"]
    section = "mos_tt" if seed is None else "mos_tt_mismatch"
    header.append(f".lib {MODELS}/cornerMOSlv.lib {section}")
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [".temp 27", ".param vdd=1.2"]
    for cell in cells:
        path = tmp_path / (cell + ".spice")
        netlist.write(read_record(os.path.join(RECORDS, cell + ".yaml")), str(path))
        header.append(f".include {path}")
    body = deck.split("\n", 1)[1]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(header) + "\n" + body, encoding="utf-8")
    env = dict(os.environ, PDK_ROOT=os.path.dirname(KIT), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"^Error", run.stdout + run.stderr, re.M), run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, output[-2000:]
    return float(values[0])


def test_diffpair_root_confirmed_by_sweep(tmp_path):
    output = simulate(tmp_path, bench("diffpair"), ["pair_m1"], seed=3)
    offset = figure(output, "offset_mv")
    assert abs(offset) > 0.1
    assert abs(figure(output, "offset_sweep_mv") - offset) < 1e-3
    assert abs(figure(output, "residual_na")) < 1
    assert 40 < figure(output, "gm_ms") < 70


def test_diffpair_search_from_far_gates(tmp_path):
    # steps of more than 0.1 V are cut, from both sides of the root
    near = simulate(tmp_path, bench("diffpair"), ["pair_m1"], seed=3)
    far = simulate(tmp_path, bench("diffpair", [("let gate_a = 0.6\n", "let gate_a = 1.1\n"),
                                                ("let gate_b = 0.6\n", "let gate_b = 0.2\n")]), ["pair_m1"], seed=3)
    assert figure(far, "offset_mv") == pytest.approx(figure(near, "offset_mv"), abs=1e-5)


def test_diffpair_unreachable_current_prints_no_offset(tmp_path):
    output = simulate(tmp_path, bench("diffpair", [(".csparam idrain=5e-3", ".csparam idrain=-1e-3")]), ["pair_m1"])
    assert "did not converge in 40 steps" in output
    assert not re.search(r"^(offset_mv|gm_ms) =", output, re.M)


def test_diffpair_sweep_apart_withholds_offset(tmp_path):
    deck = bench("diffpair", [("abs(offset_sweep_mv - offset_mv) < 1e-3", "abs(offset_sweep_mv - offset_mv) < 1e-12")])
    output = simulate(tmp_path, deck, ["pair_m1"], seed=3)
    assert "the sweep root differs from the searched root" in output
    assert not re.search(r"^offset_mv =", output, re.M)


# corners as signoff's header gives them: MOS section, supply and temperature
TT = ("mos_tt", 1.2, 27)
SS_HOT_LOW = ("mos_ss", 1.14, 85)


def device_run(folder, monkeypatch, cell, model=False, changes=(), corner=TT):
    """characterise_device.run on the cell's schematic in its own folder.

    Each (old, new) of changes is made once in the deck.
    """
    assert os.path.isdir(MODELS), f"{MODELS}: kit models not found"
    assert shutil.which("ngspice"), "ngspice not found"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    section, vdd, temp = corner
    header = folder / "header.spice"
    header.write_text(f"* test corner\n.lib {MODELS}/cornerMOSlv.lib {section}\n.temp {temp}\n.param vdd={vdd}\n",
                      encoding="utf-8")
    path = netlist.write(read_record(os.path.join(RECORDS, cell + ".yaml")), str(folder / (cell + ".spice")))
    # the kit's .spiceinit finds its compiled models through these
    monkeypatch.setenv("PDK_ROOT", os.path.dirname(KIT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", path)
    name = "model_deck" if model else "admittance_deck"
    writer = getattr(device, name)
    with monkeypatch.context() as patch:
        patch.setattr(device, name, lambda *arguments: changed(writer(*arguments), changes))
        return device.run(cell, model)


def deck(cell, model=False):
    writer = device.model_deck if model else device.admittance_deck
    return writer(device.read_record(cell), "HEADER", "NETLIST")


def test_pair_deck():
    text = deck("pair_m1")
    assert "\nXDUT GA GB DA DB VDD VSS pair_m1\n" in text
    assert "\nVS " not in text
    assert ".csparam idrain=0.005\n" in text
    assert "\nVGA GA 0 dc 0.6 ac 0\nVGB GB 0 0.6\n" in text
    assert "\nVDA DA 0 dc {vdrain} ac 0\nVDB DB 0 {vdrain}\n" in text
    assert ".param vdrain=1.2\n" in text
    assert "  alter vga = gate_a\n  alter vgb = gate_b\n" in text
    assert "  let error_a = -i(vda) - idrain\n  let error_b = -i(vdb) - idrain\n" in text
    assert "  if (abs(error_a) < 1e-9) and (abs(error_b) < 1e-9)\n" in text
    assert "  let gate_v = gate_a\n" in text
    assert text.startswith("pair_m1 side A small-signal admittance")
    assert "\n.include HEADER\n.include NETLIST\n" in text


def test_pair_model_deck():
    text = deck("pair_m1", model=True)
    assert "\nIDA 0 DA {idrain}\nIDB 0 DB {idrain}\n" in text
    assert "\nBGA GA 0 v = 0.6 + 0.6 * tanh(1e5 * (v(DA) - v(DRAIN_REFERENCE)))\n" in text
    assert "\nforeach device " + " ".join(f"xma{index}" for index in range(1, PAIR_CELLS + 1)) + "\n" in text
    assert "@n.xdut.{$device}.nsg13_lv_nmos[gm]" in text
    assert "xmb" not in text
    assert "\nprint devices gate_v drain_v gm_ms gds_ms cgs_ff cgd_ff cdrain_ff\n" in text


def test_pmos_pair_deck():
    # source and body at VDD, each drain 1.2 V below, and the search on the source to gate voltage
    text = deck("pair_pmos")
    assert "\nXDUT GA GB DA DB S VDD VSS pair_pmos\n" in text
    assert "\nVS S 0 {vsource}\n" in text
    assert ".param vsource={vdd}\n.csparam vsource={vdd}\n" in text
    assert ".param vdrain={vdd - 1.2}\n" in text
    assert ".csparam idrain=0.0002\n" in text
    assert "\nlet gate_a = 0.6\nlet gate_b = 0.6\n" in text
    assert "  alter vga = vsource - gate_a\n  alter vgb = vsource - gate_b\n" in text
    assert "  let error_a = i(vda) - idrain\n  let error_b = i(vdb) - idrain\n" in text
    assert "  let gate_v = vsource - gate_a\n" in text
    model = deck("pair_pmos", model=True)
    assert "\nIDA DA 0 {idrain}\nIDB DB 0 {idrain}\n" in model
    assert "\nBGA GA 0 v = {vsource - 0.6} + 0.6 * tanh(1e5 * (v(DA) - v(DRAIN_REFERENCE)))\n" in model
    assert "\nforeach device xma1 xma2 xma3 xma4\n" in model
    assert "@n.xdut.{$device}.nsg13_lv_pmos[gm]" in model and "nsg13_lv_nmos" not in model


def test_output_device_deck():
    text = deck("m2_device")
    assert "\nXDUT G D S VDD VSS m2_device\n" in text
    assert "\nVS S 0 {vsource}\n" in text and ".param vsource=0.4\n" in text
    assert "\nVG G 0 dc 1 ac 0\n" in text and "\nVD D 0 dc {vdrain} ac 0\n" in text
    assert "\nlet gate = 1\n" in text
    assert "  alter vg = gate\n" in text and "  let error = -i(vd) - idrain\n" in text
    assert "  if abs(error) < 1e-9\n" in text
    assert "stays put" not in text
    model = deck("m2_device", model=True)
    assert "\nID 0 D {idrain}\n" in model
    assert "\nBG G 0 v = 1 + 0.6 * tanh(1e5 * (v(D) - v(DRAIN_REFERENCE)))\n" in model
    assert "\nforeach device xm\n" in model


@pytest.mark.parametrize("cell, reason", [("isolated_nmos", "kind isolated_nmos is not characterised"),
                                          ("mirror_1to5", "kind cascode_mirror is not characterised"),
                                          ("nocell", "nocell.yaml: missing")])
def test_deck_of_an_unknown_kind(cell, reason):
    with pytest.raises(MeasureError, match=reason):
        deck(cell)


def test_command_line_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert device.main(["pair_m1"]) == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in capsys.readouterr().err
    assert device.main(["isolated_nmos"]) == 1
    assert "kind isolated_nmos is not characterised" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        device.main([])


@pytest.mark.parametrize("cell, figures", [("pair_m1", PAIR_M1_TT), ("m2_device", M2_DEVICE_TT)])
def test_figures_as_the_decks_gave(tmp_path, monkeypatch, cell, figures):
    assert device_run(tmp_path / cell, monkeypatch, cell) == pytest.approx(figures, rel=1e-9, abs=0)


def test_output_search_from_below_threshold(tmp_path, monkeypatch):
    near = device_run(tmp_path / "near", monkeypatch, "m2_device")
    far = device_run(tmp_path / "far", monkeypatch, "m2_device", changes=[("let gate = 1\n", "let gate = 0.3\n")])
    assert far["gate_v"] == pytest.approx(near["gate_v"], abs=1e-7)
    assert far["cdrain_ff"] == pytest.approx(near["cdrain_ff"], rel=1e-6, abs=0)


def test_pmos_search_from_below_threshold(tmp_path, monkeypatch):
    near = device_run(tmp_path / "near", monkeypatch, "pair_pmos")
    far = device_run(tmp_path / "far", monkeypatch, "pair_pmos",
                     changes=[("let gate_a = 0.6\n", "let gate_a = 0.2\n"), ("let gate_b = 0.6\n", "let gate_b = 1.1\n")])
    assert far["gate_v"] == pytest.approx(near["gate_v"], abs=1e-7)
    assert far["gm_ms"] == pytest.approx(near["gm_ms"], rel=1e-6, abs=0)


@pytest.mark.parametrize("cell, current", [("m2_device", "0.005"), ("pair_pmos", "0.0002")])
def test_unreachable_current_fails(tmp_path, monkeypatch, cell, current):
    with pytest.raises(MeasureError, match="did not converge in 40 steps"):
        device_run(tmp_path / cell, monkeypatch, cell, changes=[(f".csparam idrain={current}", ".csparam idrain=-1e-3")])
    output = (tmp_path / cell / f"{cell}_admittance.log").read_text(encoding="utf-8")
    assert not re.search(r"^(gm_ms|cgd_ff|cdrain_ff) =", output, re.M)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="ngspice failed"):
        device_run(tmp_path / "broken", monkeypatch, "m2_device",
                   changes=[("XDUT G D S VDD VSS m2_device", "XDUT G D S VDD VSS nocell")])


def simulated_runs(tmp_path, monkeypatch, cells, changes=None):
    """The schematic tt runs of both decks of each cell, written as signoff's logs."""
    runs = tmp_path / "runs"
    changes = changes or {}
    for cell in cells:
        for model in (False, True):
            view, name = ("model", characterise.model_bench(cell)) if model else ("schematic", characterise.bench(cell))
            figures = device_run(tmp_path / name, monkeypatch, cell, model, changes.get(name, ()))
            write_log(characterise.run_log(str(runs), view, name, "tt"), figures)
    return str(runs)


def schematic_devices(cell):
    pattern = dict((name, pattern) for name, _, pattern in CELLS + [("pair_pmos", "", r"XMA\d+")])[cell]
    return len([line for line in netlist.text(read_record(os.path.join(RECORDS, cell + ".yaml"))).splitlines()
                if re.match(rf"{pattern}\s", line)])


@pytest.mark.parametrize("cell, words", [("pair_m1", "pair_m1 side A"), ("m2_device", "m2_device"),
                                         ("pair_pmos", "pair_pmos side A")])
def test_cross_check_of_simulated_runs(tmp_path, monkeypatch, cell, words):
    lines, agreed = characterise.cross_check(simulated_runs(tmp_path, monkeypatch, [cell]), cell, words,
                                             schematic_devices(cell))
    assert agreed, "\n".join(lines)


def test_cross_check_finds_a_doubled_capacitance(tmp_path, monkeypatch):
    doubled = {"char_pair_m1": [("let cgd_ff = -y12_imag / omega * 1e15", "let cgd_ff = -y12_imag / omega * 2e15")]}
    runs = simulated_runs(tmp_path, monkeypatch, ["pair_m1"], doubled)
    lines, agreed = characterise.cross_check(runs, "pair_m1", "pair_m1 side A", PAIR_CELLS)
    assert not agreed
    assert [line for line in lines if "DISAGREES" in line] == [
        line for line in lines if line.startswith(("pair_m1 side A cgd_ff", "pair_m1 side A cgs_ff"))]


def test_pmos_pair_at_a_low_supply(tmp_path, monkeypatch):
    # at 1.14 V the drain sits 60 mV below ground, and the search still finds 0.2 mA
    figures = device_run(tmp_path / "ss", monkeypatch, "pair_pmos", corner=SS_HOT_LOW)
    model = device_run(tmp_path / "model", monkeypatch, "pair_pmos", model=True, corner=SS_HOT_LOW)
    assert model["drain_v"] == pytest.approx(1.14 - 1.2, abs=1e-4)
    assert 0 < figures["gate_v"] < 1.14
    for name in characterise.CHECKED:
        assert characterise.disagreement_pct(figures[name], model[name]) <= characterise.TOLERANCE_PCT, name


def test_model_deck_with_a_device_missing_is_caught(tmp_path, monkeypatch):
    # the schematic holds 40 cells a side; the deck summing 39 must fail the cross-check
    figures = device_run(tmp_path / "model", monkeypatch, "pair_m1", model=True, changes=[(" xma39 xma40\n", " xma39\n")])
    assert figures["devices"] == PAIR_CELLS - 1
    runs = tmp_path / "runs"
    write_log(characterise.run_log(str(runs), "model", "char_model_pair_m1", "tt"), figures)
    with pytest.raises(CharacteriseError, match=f"summed {PAIR_CELLS - 1} devices of pair_m1 side A"):
        characterise.cross_check(str(runs), "pair_m1", "pair_m1 side A", PAIR_CELLS)


def test_model_deck_with_a_device_not_there_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="ngspice failed"):
        device_run(tmp_path / "model", monkeypatch, "pair_m1", model=True, changes=[(" xma40\n", " xma40 xma41\n")])


@pytest.mark.parametrize("text, reason", [("-nan", "gm_ms: printed 0 times"), ("5.48e+01x", "gm_ms: printed 0 times"),
                                          ("5.48e+01\ngm_ms = 5.50e+01", "gm_ms: printed 2 times")])
def test_garbled_figure_of_a_run_fails(tmp_path, monkeypatch, text, reason):
    output = "".join(f"{name} = 1.0\n" for name in device.FIGURES if name != "gm_ms") + f"gm_ms = {text}\n"
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(device, "simulate", lambda *arguments: output)
    with pytest.raises(MeasureError, match=reason):
        device.run("pair_m1")
