import copy
import os
import re
import shutil
import subprocess

import pytest

from rfprimitives import netlist
from rfprimitives.cells import kinds, pair
from rfprimitives.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MIRRORS = ["mirror_1to5", "mirror_1to20"]


def record(cell):
    return kinds.read(os.path.join(ROOT, "records", cell + ".yaml"))


def instances(content):
    """Instance lines inside the subcircuit as name, nodes, model and parameters."""
    found = {}
    for line in content.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        found[plain[0]] = {"nodes": plain[1:-1], "model": plain[-1], "parameters": parameters}
    return found


def micrometres(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def expected(cell):
    """Instance name to nodes, total width, fingers, from the record's own numbers."""
    data = record(cell)
    unit = data["unit"]
    width, fingers, cascode = unit["finger_width"], unit["fingers"], unit["cascode_fingers"]
    reference = data["reference_units"]
    half = data["ratio"] * reference // 2
    dummy = data["dummies"]
    rows = {
        "XMREF": (["X_REF", "TOP", "VSS", "VSS"], fingers * reference),
        "XMREFCAS": (["TOP", "IBIAS", "X_REF", "VSS"], cascode * reference),
        "XM1L": (["X_OUT", "TOP", "VSS", "VSS"], fingers * half),
        "XM1R": (["X_OUT", "TOP", "VSS", "VSS"], fingers * half),
        "XM2L": (["OUT", "IBIAS", "X_OUT", "VSS"], cascode * half),
        "XM2R": (["OUT", "IBIAS", "X_OUT", "VSS"], cascode * half),
    }
    # a dummy is whole units of its row
    for index, row_fingers in enumerate((fingers, fingers, cascode, cascode), start=1):
        rows[f"XDUMMY{index}"] = (["VSS", "VSS", "VSS", "VSS"], dummy * row_fingers)
    return {name: (nodes, count * width, count) for name, (nodes, count) in rows.items()}


@pytest.mark.parametrize("cell", MIRRORS)
def test_devices_and_sizes(cell):
    data = record(cell)
    content = netlist.text(data)
    found = instances(content)
    rows = expected(cell)
    assert sorted(found) == sorted(list(rows) + ["XRBIAS"])
    for name, (nodes, width, fingers) in rows.items():
        device = found[name]
        assert device["model"] == "sg13_lv_nmos", name
        assert device["nodes"] == nodes, name
        assert micrometres(device["parameters"]["w"]) == pytest.approx(width, rel=1e-6, abs=0), name
        assert micrometres(device["parameters"]["l"]) == pytest.approx(data["unit"]["length"], rel=1e-6, abs=0), name
        assert int(device["parameters"]["ng"]) == fingers, name
    resistor = found["XRBIAS"]
    assert resistor["model"] == "rppd"
    assert resistor["nodes"] == ["IBIAS", "TOP", "VSS"]
    assert micrometres(resistor["parameters"]["w"]) == pytest.approx(data["bias_resistor"]["width"], rel=1e-6, abs=0)
    assert micrometres(resistor["parameters"]["l"]) == pytest.approx(data["bias_resistor"]["length"], rel=1e-6, abs=0)
    # one straight body
    assert resistor["parameters"]["b"] == "0"


@pytest.mark.parametrize("cell", MIRRORS)
def test_subcircuit_frame(cell):
    lines = netlist.text(record(cell)).splitlines()
    assert f".subckt {cell} IBIAS OUT VDD VSS" in lines
    assert lines[-1] == f".ends {cell}"
    assert not [line for line in lines if line.startswith("X") and "VDD" in line.split()]


def test_dummies_absent_when_none():
    data = copy.deepcopy(record("mirror_1to20"))
    data["dummies"] = 0
    assert not [name for name in instances(netlist.text(data)) if name.startswith("XDUMMY")]


def test_reference_stack_devices_and_ports():
    data = record("reference_stack")
    content = netlist.text(data)
    lines = content.splitlines()
    assert ".subckt reference_stack IBIAS TOP VDD VSS" in lines
    assert lines[-1] == ".ends reference_stack"
    found = instances(content)
    unit = data["unit"]
    width, fingers, cascode = unit["finger_width"], unit["fingers"], unit["cascode_fingers"]
    rows = {
        "XMREF": (["X_REF", "TOP", "VSS", "VSS"], fingers),
        "XMREFCAS": (["TOP", "IBIAS", "X_REF", "VSS"], cascode),
        "XDUMMY1": (["VSS"] * 4, fingers),
        "XDUMMY2": (["VSS"] * 4, fingers),
        "XDUMMY3": (["VSS"] * 4, cascode),
        "XDUMMY4": (["VSS"] * 4, cascode),
    }
    assert sorted(found) == sorted(list(rows) + ["XRBIAS"])
    for name, (nodes, count) in rows.items():
        device = found[name]
        assert (device["model"], device["nodes"]) == ("sg13_lv_nmos", nodes), name
        assert micrometres(device["parameters"]["w"]) == pytest.approx(count * width, rel=1e-6, abs=0), name
        assert micrometres(device["parameters"]["l"]) == pytest.approx(unit["length"], rel=1e-6, abs=0), name
        assert (device["parameters"]["ng"], device["parameters"]["m"]) == (str(count), "1"), name
    resistor = found["XRBIAS"]
    assert (resistor["model"], resistor["nodes"]) == ("rppd", ["IBIAS", "TOP", "VSS"])
    assert micrometres(resistor["parameters"]["w"]) == pytest.approx(data["bias_resistor"]["width"], rel=1e-6, abs=0)
    assert micrometres(resistor["parameters"]["l"]) == pytest.approx(data["bias_resistor"]["length"], rel=1e-6, abs=0)
    assert resistor["parameters"]["b"] == "0"
    assert not [line for line in lines if line.startswith("X") and "VDD" in line.split()]


def test_reference_stack_is_the_mirrors_reference():
    stack = copy.deepcopy(record("reference_stack"))
    stack["reference_units"], stack["dummies"] = 2, 2
    mirror = dict(copy.deepcopy(stack), kind="cascode_mirror", ratio=20)
    found, mirrored = instances(netlist.text(stack)), instances(netlist.text(mirror))
    assert sorted(found) == sorted(name for name in mirrored if not name.startswith(("XM1", "XM2")))
    for name, device in found.items():
        assert device == mirrored[name], name


def test_reference_stack_without_dummies():
    data = copy.deepcopy(record("reference_stack"))
    data["dummies"] = 0
    assert sorted(instances(netlist.text(data))) == ["XMREF", "XMREFCAS", "XRBIAS"]


@pytest.mark.parametrize("cell", MIRRORS + ["reference_stack"])
def test_no_multiplier_on_own_subcircuits(cell):
    content = netlist.text(record(cell))
    # the cell itself used as a subcircuit, as a bench would
    content += f"XTOP A B C D {cell}\n"
    for name, device in instances(content).items():
        if device["model"] in netlist.KIT_DEVICES:
            assert device["parameters"].get("m") == "1", name
        else:
            assert "m" not in device["parameters"], name
    assert not re.search(rf"^X.*\b{cell}\b.*\bm=", content, re.M)


@pytest.mark.parametrize("cell", MIRRORS)
def test_output_width_is_ratio_times_reference(cell):
    data = record(cell)
    found = instances(netlist.text(data))

    def width(*names):
        return sum(micrometres(found[name]["parameters"]["w"]) for name in names)
    assert width("XM1L", "XM1R") == pytest.approx(data["ratio"] * width("XMREF"), rel=1e-6, abs=0)
    assert width("XM2L", "XM2R") == pytest.approx(data["ratio"] * width("XMREFCAS"), rel=1e-6, abs=0)
    assert width("XM1L") == pytest.approx(width("XM1R"), rel=1e-6, abs=0)


def test_isolated_nmos():
    data = kinds.read(os.path.join(ROOT, "records", "isolated_nmos.yaml"))
    content = netlist.text(data)
    assert ".subckt isolated_nmos D G VDD VSS" in content.splitlines()
    found = instances(content)
    assert list(found) == ["XM"]
    device = found["XM"]
    spec = data["device"]
    assert device["nodes"] == ["D", "G", "VSS", "VSS"]
    assert micrometres(device["parameters"]["w"]) == pytest.approx(spec["finger_width"] * spec["fingers"], rel=1e-6, abs=0)
    assert int(device["parameters"]["ng"]) == spec["fingers"]


@pytest.mark.parametrize("cell, model, body, source", [("pair_m1", "sg13_lv_nmos", "VSS", "VSS"),
                                                        ("pair_pmos", "sg13_lv_pmos", "VDD", "S")])
def test_pair(cell, model, body, source):
    data = record(cell)
    content = netlist.text(data)
    ports = "GA GB DA DB VDD VSS" if source != "S" else "GA GB DA DB S VDD VSS"
    assert f".subckt {cell} {ports}" in content.splitlines()
    found = instances(content)
    unit = data["unit"]
    side = data["units"] * unit["fingers"]
    # one instance for each two-finger cell of a side
    cells = side // 2
    assert list(found) == ([f"XMA{index}" for index in range(1, cells + 1)]
                           + [f"XMB{index}" for index in range(1, cells + 1)] + ["XDUMMY1", "XDUMMY2"])
    for name, device in found.items():
        assert device["model"] == model
        assert micrometres(device["parameters"]["l"]) == pytest.approx(unit["length"], rel=1e-6, abs=0)
        assert device["parameters"]["m"] == "1"
        if name.startswith("XDUMMY"):
            assert device["nodes"] == [body] * 4
            assert int(device["parameters"]["ng"]) == data["dummies"] * unit["fingers"]
            continue
        side_name = name[2]
        assert device["nodes"] == ["D" + side_name, "G" + side_name, source, body]
        assert int(device["parameters"]["ng"]) == 2
        assert micrometres(device["parameters"]["w"]) == pytest.approx(2 * unit["finger_width"], rel=1e-6, abs=0)


@pytest.mark.parametrize("units, fingers, expected", [(1, 2, [1, 1]), (1, 4, [2, 2]), (5, 2, [1, 2, 2, 2, 2, 1]),
                                                      (5, 4, [2] * 10), (3, 6, [1] + [2] * 8 + [1])])
def test_pair_cells_match_the_drawn_row(units, fingers, expected):
    data = copy.deepcopy(record("pair_m1"))
    data["units"], data["unit"]["fingers"] = units, fingers
    assert netlist.pair_cells(data) == expected
    # the layout's row, read side A alone
    drawn = [count for side, count in pair.pattern(units * fingers // 2) if side == "A"]
    assert sorted(drawn) == sorted(expected)
    devices = instances(netlist.text(data))
    assert sum(int(devices[f"XMA{index}"]["parameters"]["ng"]) for index in range(1, len(expected) + 1)) == units * fingers


def test_pair_without_dummies():
    data = copy.deepcopy(record("pair_m1"))
    data["dummies"] = 0
    assert not [name for name in instances(netlist.text(data)) if name.startswith("XDUMMY")]


def test_output_device():
    data = record("m2_device")
    content = netlist.text(data)
    assert ".subckt m2_device G D S VDD VSS" in content.splitlines()
    found = instances(content)
    assert list(found) == ["XM"]
    device = found["XM"]
    assert device["nodes"] == ["D", "G", "S", "VSS"]
    assert micrometres(device["parameters"]["w"]) == pytest.approx(160, rel=1e-6, abs=0)
    assert int(device["parameters"]["ng"]) == 40


@pytest.mark.parametrize("name", ["garbled", "missing_field", "absent"])
def test_bad_record_fails_and_writes_nothing(tmp_path, name, capsys):
    path = os.path.join(CASES, name + ".yaml")
    out = tmp_path / "out.spice"
    with pytest.raises(RecordError):
        kinds.read(path)
    assert netlist.main([path, str(out)]) == 1
    assert "netlist: FAIL" in capsys.readouterr().out
    assert os.listdir(tmp_path) == []


def test_bad_mapping_fails():
    data = copy.deepcopy(record("mirror_1to20"))
    del data["bias_resistor"]["length"]
    with pytest.raises(RecordError, match="bias_resistor.length"):
        netlist.text(data)
    data = copy.deepcopy(record("mirror_1to20"))
    data["kit"] = "nokit"
    with pytest.raises(RecordError, match="kit"):
        netlist.text(data)


def test_write(tmp_path):
    out = tmp_path / "mirror_1to20.spice"
    assert netlist.main([os.path.join(ROOT, "records", "mirror_1to20.yaml"), str(out)]) == 0
    assert out.read_text(encoding="utf-8") == netlist.text(record("mirror_1to20"))
    assert os.listdir(tmp_path) == ["mirror_1to20.spice"]


def test_failed_write_leaves_no_file(tmp_path, monkeypatch):
    out = tmp_path / "mirror_1to20.spice"

    def refuse(source, target):
        raise OSError("rename refused")
    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        netlist.write(record("mirror_1to20"), str(out))
    assert os.listdir(tmp_path) == []


def test_failed_write_keeps_old_file(tmp_path):
    out = tmp_path / "mirror_1to20.spice"
    out.write_text("old\n", encoding="utf-8")
    data = copy.deepcopy(record("mirror_1to20"))
    data["ratio"] = "twenty"
    with pytest.raises(RecordError):
        netlist.write(data, str(out))
    assert out.read_text(encoding="utf-8") == "old\n"
    assert os.listdir(tmp_path) == ["mirror_1to20.spice"]


SIMULATION = """mirror netlist at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.include {cell}.spice
.temp 27
VDD VDD 0 1.2
VSS VSS 0 0
IREF VDD IBIAS {current}
VSENSE VDD OUT 0
XDUT IBIAS OUT VDD VSS {cell}
.control
set num_threads=1
op
print i(vsense)
.endc
.end
"""


@pytest.mark.parametrize("cell", MIRRORS)
def test_netlist_simulates_with_kit_models(tmp_path, cell):
    """The kit's models accept the netlist, and the output carries ratio times the reference."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    assert os.path.isdir(models), f"{models}: kit models not found"
    assert shutil.which("ngspice"), "ngspice not found"
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    data = record(cell)
    netlist.write(data, str(tmp_path / (cell + ".spice")))
    deck = tmp_path / "deck.sp"
    deck.write_text(SIMULATION.format(models=models, cell=cell, current=data["reference_current"]), encoding="utf-8")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = re.findall(r"^i\(vsense\) = (\S+)$", run.stdout, re.M)
    assert len(values) == 1, run.stdout[-2000:]
    ratio = float(values[0]) / (data["ratio"] * data["reference_current"])
    assert abs(ratio - 1) <= 0.03


DRIVER_BIAS = """reference stack with the driver's output stack at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.include reference_stack.spice
.include pair_m1.spice
.include m2_device.spice
.temp 27
VDD VDD 0 1.2
VSS VSS 0 0
IREF VDD IBIAS {current}
XSTACK IBIAS TOP VDD VSS reference_stack
XPAIR TOP TOP XA XB VDD VSS pair_m1
XM2A IBIAS DA XA VDD VSS m2_device
XM2B IBIAS DB XB VDD VSS m2_device
VSENSEA VDD DA 0
VSENSEB VDD DB 0
.control
set num_threads=1
op
print i(vsensea) i(vsenseb) v(xa) v(xstack.x_ref)
.endc
.end
"""


def test_reference_stack_biases_the_drivers_output_stack(tmp_path):
    """The stack with pair_m1 and two m2_device cells, as the driver biases them, is a 1:20 mirror."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    assert os.path.isdir(models), f"{models}: kit models not found"
    assert shutil.which("ngspice"), "ngspice not found"
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    for cell in ("reference_stack", "pair_m1", "m2_device"):
        netlist.write(record(cell), str(tmp_path / (cell + ".spice")))
    current = record("reference_stack")["reference_current"]
    (tmp_path / "deck.sp").write_text(DRIVER_BIAS.format(models=models, current=current), encoding="utf-8")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = {}
    for name in ("i(vsensea)", "i(vsenseb)", "v(xa)", "v(xstack.x_ref)"):
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", run.stdout, re.M)
        assert len(found) == 1, (name, run.stdout[-2000:])
        values[name] = float(found[0])
    for side in ("i(vsensea)", "i(vsenseb)"):
        deviation = values[side] / (20 * current) - 1
        # M1's drain sits above the reference's, so M1 carries a little more than twenty times
        assert 0 < deviation <= 0.03, (side, deviation)
    assert 0 < values["v(xa)"] - values["v(xstack.x_ref)"] < 0.06


COILS = ["coil_input", "coil_load", "coil_load_ct"]


@pytest.mark.parametrize("cell", COILS)
def test_spiral_inductor(cell):
    data = record(cell)
    content = netlist.text(data)
    pcell = data["pcell"]
    ports = "LA LB LC VSS" if pcell == "inductor3" else "LA LB VSS"
    assert f".subckt {cell} {ports}" in content.splitlines()
    found = instances(content)
    assert list(found) == ["XL1"]
    coil = found["XL1"]
    assert coil["model"] == pcell
    # the kit's order of terminals, the substrate node last on the cell's VSS
    assert coil["nodes"] == (["LA", "LC", "LB", "VSS"] if pcell == "inductor3" else ports.split())
    parameters = coil["parameters"]
    assert sorted(parameters) == ["d", "nr_r", "s", "w"]
    assert micrometres(parameters["w"]) == pytest.approx(data["width"], rel=1e-6, abs=0)
    assert micrometres(parameters["s"]) == pytest.approx(data["spacing"], rel=1e-6, abs=0)
    assert micrometres(parameters["d"]) == pytest.approx(data["inner_diameter"], rel=1e-6, abs=0)
    assert parameters["nr_r"] == str(data["turns"])
    assert "m" not in parameters


def test_spiral_inductor_line_as_the_interface_gives_it():
    assert "XL1 LA LB VSS inductor2 w=10u s=2.1u d=146.66u nr_r=2\n" in netlist.text(record("coil_input"))
    assert "XL1 LA LC LB VSS inductor3 w=7.5u s=2.1u d=122.7u nr_r=4\n" in netlist.text(record("coil_load_ct"))


def kit_pin_order(symbol):
    """Pin names of a kit xschem symbol in the order its netlist writes them."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "sg13g2_pr",
                        symbol + ".sym")
    with open(path, encoding="utf-8") as handle:
        pins = re.findall(r"^B 5 .*\{name=(\w+) .*sim_pinnumber=(\d+)\}", handle.read(), re.M)
    assert pins, f"{path}: no pins read"
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


def test_inductor3_nodes_in_the_kit_order():
    # the kit writes and extracts inductor3 as LA LC LB and the substrate; signoff's LVS of
    # coil_load_ct failed on the order alone while the netlist wrote LA LB LC
    assert kit_pin_order("inductor3") == ["LA", "LC", "LB", "B"]
    nodes = instances(netlist.text(record("coil_load_ct")))["XL1"]["nodes"]
    assert nodes == ["LA", "LC", "LB", "VSS"]
