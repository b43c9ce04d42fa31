import copy
import math
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest
import yaml

from rfprimitives import build, lef, netlist
from rfprimitives.cells import coil_pair, kinds, spiral
from rfprimitives.checks import ring_check
from rfprimitives.extraction import coil_extraction
from rfprimitives.extraction.coil_extraction import ExtractionError
from rfprimitives.layout.devices import LayoutError
from rfprimitives.models import couplings, inductor_model, partial_inductance as partial
from rfprimitives.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "records", "coil_pair_test.yaml")
DECK = os.path.join(ROOT, "benches", "coil_pair.sp")
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
# the bench's figure against the segment sum of the placed pair, sign included
BENCH_TOLERANCE = 0.02
# the markers of coil_input and coil_load, 250.9 and 313.72 um, and two shield rings with M1.e between them
LEAST_DISTANCE = 290.53


def record():
    return kinds.read(RECORD)


def variant(**changes):
    data = copy.deepcopy(record())
    data.update(changes)
    return kinds.validate(data)


def write_variant(tmp_path, **changes):
    with open(RECORD, encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    data.update(changes)
    path = tmp_path / "coil_pair_test.yaml"
    path.write_text(yaml.safe_dump(data), encoding="utf-8")
    return str(path)


def expect_error(path, key, reason):
    with pytest.raises(RecordError) as caught:
        kinds.read(path)
    assert (caught.value.key, caught.value.path) == (key, path)
    assert reason in caught.value.reason


def built(tmp_path, data=None, name="pair.gds"):
    layout, top = coil_pair.build(data or record())
    path = tmp_path / name
    layout.write(str(path))
    return str(path), layout, top


def placed_pair(data):
    """The pair as partial_inductance places two drawn coils, apart from the cell's generator."""
    first, second = coil_pair.pair_coils(data)
    coils = [partial.drawn_coil(coil["pcell"], coil["width"], coil["spacing"], coil["inner_diameter"],
                                coil["turns"], name=f"XL{number}") for number, coil in enumerate((first, second), 1)]
    return coils[0], partial.side_by_side(coils[0], coils[1], data["distance"], data["mirrored"])


# the record

def test_project_record():
    data = record()
    assert (data["first"], data["second"], data["distance"], data["mirrored"]) == ("coil_input", "coil_load",
                                                                                   300.0, False)
    first, second = coil_pair.pair_coils(data)
    assert (first["cell"], second["cell"]) == ("coil_input", "coil_load")


@pytest.mark.parametrize("first, second", [("coil_input", "coil_load"), ("coil_load", "coil_input")])
def test_least_distance_in_both_orders(tmp_path, first, second):
    assert kinds.read(write_variant(tmp_path, first=first, second=second, distance=LEAST_DISTANCE))
    expect_error(write_variant(tmp_path, first=first, second=second, distance=LEAST_DISTANCE - 0.01), "distance",
                 "below 290.530 um, where the shield rings")


def test_least_distance_follows_the_markers():
    first, second = coil_pair.pair_coils(record())
    markers = [spiral.marker_size(coil["width"], coil["spacing"], coil["inner_diameter"], coil["turns"])
               for coil in (first, second)]
    assert markers == pytest.approx([250.9, 313.72], abs=1e-9)
    assert coil_pair.pair_distance_min(first, second) == pytest.approx(LEAST_DISTANCE, abs=1e-9)


def test_greatest_distance(tmp_path):
    assert kinds.read(write_variant(tmp_path, distance=coil_pair.PAIR_DISTANCE_MAX))
    expect_error(write_variant(tmp_path, distance=coil_pair.PAIR_DISTANCE_MAX + 0.01), "distance", "above 1000 um")


@pytest.mark.parametrize("changes, key, reason", [
    ({"first": "no_such_coil"}, "first", "no record no_such_coil"),
    ({"second": "../records/coil_load"}, "second", "is not a record name"),
    ({"second": "isolated_nmos"}, "second", "is of kind isolated_nmos, not spiral_inductor"),
    ({"first": "coil_pair_test"}, "first", "is of kind coil_pair, not spiral_inductor"),
    ({"mirrored": "yes"}, "mirrored", "not true or false"),
    ({"distance": -300.0}, "distance", "never negative"),
    ({"distance": 300.005}, "distance", "off the 10 nm grid"),
    ({"distance": "300 um"}, "distance", "'300 um' is not a length; the field takes micrometres, such as 300 or 300um"),
])
def test_refused_records(tmp_path, changes, key, reason):
    expect_error(write_variant(tmp_path, **changes), key, reason)


@pytest.mark.parametrize("field", ["first", "second", "distance", "mirrored"])
def test_missing_field(tmp_path, field):
    with open(RECORD, encoding="utf-8") as handle:
        data = yaml.safe_load(handle)
    del data[field]
    path = tmp_path / "coil_pair_test.yaml"
    path.write_text(yaml.safe_dump(data), encoding="utf-8")
    expect_error(str(path), field, "missing field")


def test_garbled_coil_record(tmp_path, monkeypatch):
    folder = tmp_path / "records"
    folder.mkdir()
    shutil.copy(os.path.join(ROOT, "records", "coil_input.yaml"), folder)
    (folder / "coil_load.yaml").write_text("cell: coil_load\nkind: spiral_inductor\nturns: [2\n")
    monkeypatch.setattr(coil_pair, "DIRECTORY", str(folder))
    expect_error(write_variant(tmp_path), "second", "record coil_load is refused (record: unreadable YAML")
    (folder / "coil_load.yaml").write_text((folder / "coil_input.yaml").read_text().replace("cell: coil_input",
                                                                                            "cell: coil_load")
                                           .replace("turns: 2", "turns: 0"))
    expect_error(write_variant(tmp_path), "second", "record coil_load is refused (turns: 0 is below 1")


# the schematic

def test_netlist():
    text = netlist.text(record())
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [".subckt coil_pair_test LA1 LB1 LA2 LB2 VSS",
                     "XL1 LA1 LB1 VSS inductor2 w=10u s=2.1u d=146.66u nr_r=2",
                     "XL2 LA2 LB2 VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2",
                     ".ends coil_pair_test"]


def test_netlist_with_a_centre_tapped_coil():
    data = variant(second="coil_load_ct")
    assert netlist.ports(data) == ("LA1", "LB1", "LA2", "LB2", "LC2", "VSS")
    assert "XL2 LA2 LC2 LB2 VSS inductor3 w=7.5u s=2.1u d=122.7u nr_r=4" in netlist.text(data).splitlines()


# the layout

@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    return built(tmp_path_factory.mktemp("pair"))


def test_instances_carry_the_schematic_names(pair_gds):
    _, layout, top = pair_gds
    named = sorted((instance.property(partial.NAME_PROPERTY), instance.cell.name) for instance in top.each_inst())
    assert [name for name, _ in named] == ["XL1", "XL2"]
    assert all(cell.startswith("inductor2") for _, cell in named)
    # the spiral cells are flattened away, and the PCells sit directly in the pair's cell
    assert sorted(cell.name for cell in layout.each_cell()) == sorted(["coil_pair_test"] + [cell for _, cell in named])


def test_markers_lie_the_distance_apart_at_one_height(pair_gds):
    _, layout, top = pair_gds
    index = layout.find_layer(27, 0)
    markers = sorted(db.Region(top.begin_shapes_rec(index)).each_merged(), key=lambda polygon: polygon.bbox().left)
    centres = [marker.bbox().center().to_dtype(layout.dbu) for marker in markers]
    assert len(centres) == 2
    assert centres[1].x - centres[0].x == pytest.approx(300.0, abs=0.005)
    assert centres[1].y == pytest.approx(centres[0].y, abs=0.005)
    assert [round(marker.bbox().width() * layout.dbu, 3) for marker in markers] == [250.9, 313.72]


def test_port_labels_in_the_top_cell(pair_gds):
    _, layout, top = pair_gds
    found = []
    for index in coil_pair.label_layers(layout):
        found += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    assert sorted(found) == ["LA1", "LA2", "LB1", "LB2", "VSS", "VSS"]
    text = lef.text(layout, top, netlist.ports(record()))
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN")] == [
        "LA1", "LB1", "LA2", "LB2", "VSS"]


@pytest.mark.parametrize("mirrored", [False, True])
def test_ring_check_passes(tmp_path, mirrored):
    path, _, _ = built(tmp_path, variant(mirrored=mirrored))
    assert ring_check.check(path) == []


def test_ring_check_passes_at_the_least_distance(tmp_path):
    path, _, _ = built(tmp_path, variant(distance=LEAST_DISTANCE))
    assert ring_check.check(path) == []


def test_ring_check_sees_a_closed_ring(tmp_path):
    path, layout, top = built(tmp_path)
    # the first coil's ring closed over its gap
    gap = db.DBox(0, 0, 0, 0)
    metal1 = db.Region(top.shapes(layout.find_layer(8, 0)))
    for polygon in metal1.each_merged():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.left < 10:
            gap = db.DBox(box.center().x - 3, box.top - 2, box.center().x + 3, box.top)
    top.shapes(layout.find_layer(8, 0)).insert(gap)
    layout.write(path)
    assert any("closed Metal1 loop round the coil" in finding for finding in ring_check.check(path))


def test_straps_of_both_coils():
    drawn = coil_pair.drawing(record())
    names = {strap[0].split()[0] for strap in drawn.straps}
    assert names == {"XL1", "XL2"}


def test_distance_under_the_least_stops_the_generator():
    data = copy.deepcopy(record())
    data["distance"] = LEAST_DISTANCE - 0.01
    with pytest.raises(LayoutError, match="below 290.530 um"):
        coil_pair.build(data)


def test_record_builds_every_view(tmp_path):
    written = build.build(RECORD, str(tmp_path))
    assert sorted(os.path.basename(path) for path in written) == ["coil_pair_test.gds", "coil_pair_test.lef",
                                                                   "coil_pair_test.spice"]


# the coupling of the placed pair

@pytest.mark.parametrize("mirrored", [False, True])
def test_segment_sum_of_the_cell_equals_the_placed_pair(tmp_path, mirrored):
    data = variant(mirrored=mirrored)
    path, _, _ = built(tmp_path, data)
    coils = partial.read_gds(path)
    assert [coil.name for coil in coils] == ["XL1", "XL2"]
    drawn = partial.mutual_h(coils[0].segments, coils[1].segments)
    first, second = placed_pair(data)
    expected = partial.mutual_h(first.segments, second.segments)
    assert drawn == pytest.approx(expected, rel=1e-6, abs=0)
    # -23.07 pH wound alike, from the coupling manual's table
    assert drawn * 1e12 == pytest.approx(23.07 if mirrored else -23.07, abs=0.005)


def test_coupling_file(pair_gds, tmp_path):
    path, _, _ = pair_gds
    out = tmp_path / "coil_pair_test.spice"
    assert couplings.main([path, "--cell", "coil_pair_test", "--prefix", "XDUT", "--out", str(out)]) == 0
    (line,) = [line for line in out.read_text().splitlines() if line.startswith("K")]
    name, first, second, factor = line.split()
    assert (name, first, second) == ("K_XL1_LS_XL2_LS", "L.XDUT.XL1.LS", "L.XDUT.XL2.LS")
    model = math.sqrt(inductor_model.inductance_h("inductor2", 10.0, 2.1, 146.66, 2)
                      * inductor_model.inductance_h("inductor2", 10.0, 2.1, 209.48, 2))
    coils = partial.read_gds(path)
    assert float(factor) == pytest.approx(partial.mutual_h(coils[0].segments, coils[1].segments) / model,
                                          rel=1e-5, abs=0)


# the own extraction

@pytest.fixture(scope="module")
def extracted(pair_gds, tmp_path_factory):
    path, _, _ = pair_gds
    folder = tmp_path_factory.mktemp("extracted")
    out = folder / "coil_pair_test.spice"
    coil_extraction.extract(path, record(), str(out), str(folder / "run"))
    return out.read_text()


def test_extraction_takes_both_coils_back(extracted):
    lines = [line for line in extracted.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt coil_pair_test LA1 LB1 LA2 LB2 VSS"
    assert [line for line in lines if line.startswith("X")] == [
        "XL1 LA1 LB1 VSS inductor2 w=10u s=2.1u d=146.66u nr_r=2 shunt=0",
        "XL2 LA2 LB2 VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2 shunt=0"]
    for number, diameter in ((1, 146.66), (2, 209.48)):
        network = inductor_model.shunt_network("inductor2", 10.0, 2.1, diameter, 2)
        for terminal, (oxide, ohms, farads) in network.items():
            inner = f"L{number}_{terminal}_substrate"
            assert f"CL{number}_{terminal}_oxide {terminal}{number} {inner} {oxide:.6g}" in lines
            assert f"RL{number}_{terminal}_substrate {inner} VSS {ohms:.6g}" in lines
            assert f"CL{number}_{terminal}_substrate {inner} VSS {farads:.6g}" in lines
    assert all(line[0] in "XRC" for line in lines[1:-1])


def test_extraction_of_the_mirrored_pair(tmp_path):
    data = variant(mirrored=True, first="coil_load", second="coil_input", distance=320.0)
    path, _, _ = built(tmp_path, data)
    out = tmp_path / "out.spice"
    coil_extraction.extract(path, data, str(out), str(tmp_path / "run"))
    assert [line for line in out.read_text().splitlines() if line.startswith("X")] == [
        "XL1 LA1 LB1 VSS inductor2 w=10u s=2.1u d=209.48u nr_r=2 shunt=0",
        "XL2 LA2 LB2 VSS inductor2 w=10u s=2.1u d=146.66u nr_r=2 shunt=0"]


def relabel(path, renames):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    for index in coil_pair.label_layers(layout):
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in renames:
                text = shape.text
                text.string = renames[shape.text_string]
                shape.text = text
    layout.write(path)
    return path


@pytest.mark.parametrize("renames, reason", [
    ({"LA2": "LA3"}, "terminal LA's stub is labelled LA3, which is no coil's LA in the record (LA1, LA2)"),
    ({"LA2": "LA1"}, "a second marker whose LA stub is labelled LA1"),
    # the coils differ in size, so labels swapped between them meet the other coil's PCell
    ({"LA1": "LA2", "LB1": "LB2", "LA2": "LA1", "LB2": "LB1"}, "the drawn PCell has diameter"),
    ({"LB2": "LB1"}, "lies off terminal LB's stub"),
])
def test_extraction_refuses_wrong_labels(tmp_path, renames, reason):
    path, _, _ = built(tmp_path)
    relabel(path, renames)
    with pytest.raises(ExtractionError) as caught:
        coil_extraction.extract(path, record(), str(tmp_path / "out.spice"), str(tmp_path / "run"))
    assert reason in str(caught.value)
    assert not (tmp_path / "out.spice").exists()


def test_extraction_refuses_a_missing_coil(tmp_path):
    path, layout, top = built(tmp_path)
    # the second coil's PCell gone, marker and all
    for instance in list(top.each_inst()):
        if instance.property(partial.NAME_PROPERTY) == "XL2":
            instance.delete()
    layout.write(path)
    with pytest.raises(ExtractionError, match="1 IND markers for 2 coils"):
        coil_extraction.extract(path, record(), str(tmp_path / "out.spice"), str(tmp_path / "run"))


# the bench, in an own ngspice run

def run_bench(folder, cell_netlist, coupling_text):
    """The bench deck with the model library and the cell's netlist, its coupling file under $ROOT."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    if not os.path.isfile(SPICEINIT):
        raise AssertionError(f"{SPICEINIT} is missing")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "build" / "couplings").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "couplings" / "coil_pair_test.spice").write_text(coupling_text, encoding="utf-8")
    (folder / "inductors.lib").write_text(inductor_model.spice_library(), encoding="utf-8")
    (folder / "cell.spice").write_text(cell_netlist, encoding="utf-8")
    with open(DECK, encoding="utf-8") as handle:
        title, *rest = handle.read().replace("$ROOT", str(folder)).splitlines()
    (folder / "deck.sp").write_text("\n".join([title, ".include inductors.lib", ".include cell.spice", *rest]) + "\n",
                                    encoding="utf-8")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=environment)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error", output, re.I):
        raise AssertionError(output)
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


@pytest.fixture(scope="module")
def coupling_text(pair_gds):
    path, _, _ = pair_gds
    return couplings.text(partial.read_gds(path, "coil_pair_test"), "XDUT", "model")


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_bench_reads_the_segment_sum(tmp_path, view, extracted, coupling_text):
    cell = netlist.text(record()) if view == "schematic" else extracted
    values = run_bench(tmp_path, cell, coupling_text)
    first, second = placed_pair(record())
    expected = partial.mutual_h(first.segments, second.segments) * 1e12
    assert expected < 0
    assert values["mutual_ph"] == pytest.approx(expected, rel=BENCH_TOLERANCE, abs=0)
    assert values["uncoupled_ph"] == pytest.approx(0.0, abs=1e-4 * abs(expected))


def test_bench_without_the_lines_reads_about_zero(tmp_path, coupling_text):
    uncoupled = "\n".join(line for line in coupling_text.splitlines() if not line.startswith("K"))
    values = run_bench(tmp_path, netlist.text(record()), uncoupled + "\n")
    assert abs(values["mutual_ph"]) < 1e-4 * 23.07


def test_bench_reads_a_mirrored_pair_with_its_sign(tmp_path):
    data = variant(mirrored=True)
    path, _, _ = built(tmp_path, data)
    text = couplings.text(partial.read_gds(path), "XDUT", "model")
    values = run_bench(tmp_path, netlist.text(data), text)
    first, second = placed_pair(data)
    expected = partial.mutual_h(first.segments, second.segments) * 1e12
    assert expected > 0
    assert values["mutual_ph"] == pytest.approx(expected, rel=BENCH_TOLERANCE, abs=0)


@pytest.mark.parametrize("scale, within", [(1.015, True), (1.025, False), (0.975, False), (-1.0, False)])
def test_bench_tolerance(tmp_path, coupling_text, scale, within):
    # a coupling 1.5 percent high reads inside the tolerance, 2.5 percent either way or a swapped sign outside
    line = next(line for line in coupling_text.splitlines() if line.startswith("K"))
    factor = float(line.split()[-1])
    changed = coupling_text.replace(line, line.rsplit(" ", 1)[0] + f" {factor * scale:.6g}")
    values = run_bench(tmp_path, netlist.text(record()), changed)
    first, second = placed_pair(record())
    expected = partial.mutual_h(first.segments, second.segments) * 1e12
    assert (values["mutual_ph"] == pytest.approx(expected, rel=BENCH_TOLERANCE, abs=0)) == within


def test_bench_with_a_line_on_a_missing_element_fails(tmp_path, coupling_text):
    with pytest.raises(AssertionError, match="coupling to non-existent inductor"):
        run_bench(tmp_path, netlist.text(record()), coupling_text.replace("L.XDUT.", "L.XWRONG."))
