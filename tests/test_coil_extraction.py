import os
import re
import shutil
import stat
import subprocess

import klayout.db as db
import pytest
import yaml

from rfprimitives.cells import spiral
from rfprimitives.extraction import coil_extraction
from rfprimitives.extraction.coil_extraction import ExtractionError
from rfprimitives.models import inductor_model

# a made-up coil cell, in um: the coil is a TopMetal2 bar between two stubs that leave
# the IND marker at its lower edge, inside a Metal1 shield ring cut once and labelled VSS
MARKER = (0, 0, 60, 60)
STUBS = {"LA": 12.5, "LB": 47.5, "LC": 30.0}
STUB_WIDTH = 5.0
RING = (-10, -25, 70, 70)
RING_WIDTH = 2.0
GAP = (28, 32)
TM2, TM2_PIN, TM2_TEXT = (134, 0), (134, 2), (134, 25)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
TOP_METAL1, TOP_VIA2 = (126, 0), (133, 0)


def record(pcell="inductor2"):
    return {"cell": "coil_test", "kind": "spiral_inductor", "kit": "ihp-sg13g2", "pcell": pcell, "turns": 2,
            "width": 5.0, "spacing": 2.1, "inner_diameter": 60.0, "current": 0.01}


def pcell_label(width=5.0, spacing=2.1, diameter=60.0, turns=2):
    return f"  width={width:.1f}\n  space={spacing:.1f}\n  diameter={diameter:.2f}\n  turns={turns:d}"


def draw(path, pcell="inductor2", marker=True, terminal_labels=None, port_labels=None, label_size=None,
         extra=None, stubs=None):
    """The made-up coil cell; port_labels maps a stub to the text on it, or to None for none."""
    terminals = ("LA", "LB", "LC") if pcell == "inductor3" else ("LA", "LB")
    stubs = stubs or terminals
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("coil_test")
    coil = layout.create_cell(pcell + "_made_up")

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def text(cell, layer, string, x, y):
        cell.shapes(layout.layer(*layer)).insert(db.DText(string, db.DTrans(x, y)))

    # the PCell's part: marker, coil metal, its terminal names on the marker's edge, its label
    if marker:
        box(coil, (27, 0), *MARKER)
    box(coil, TM2, 10, 40, 50, 45)
    for name in stubs:
        x = STUBS[name]
        box(coil, TM2, x - STUB_WIDTH / 2, -1, x + STUB_WIDTH / 2, 45)
    for name in terminal_labels or terminals:
        text(coil, (27, 25), name, STUBS.get(name, 20.0), 0)
    text(coil, (63, 0), pcell, 30, 30)
    text(coil, (63, 0), label_size or pcell_label(), 0, 30)
    top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans()))
    # the cell's part: stubs out to their labels, shield ring, VSS label
    labels = {name: name for name in terminals}
    labels.update(port_labels or {})
    for name in stubs:
        x = STUBS[name]
        box(top, TM2, x - STUB_WIDTH / 2, -15, x + STUB_WIDTH / 2, 0)
        if labels[name]:
            box(top, TM2_PIN, x - STUB_WIDTH / 2, -15, x + STUB_WIDTH / 2, -10)
            text(top, TM2_TEXT, labels[name], x, -12.5)
    x0, y0, x1, y1 = RING
    box(top, METAL1, x0, y0, x0 + RING_WIDTH, y1)
    box(top, METAL1, x1 - RING_WIDTH, y0, x1, y1)
    box(top, METAL1, x0, y0, x1, y0 + RING_WIDTH)
    box(top, METAL1, x0, y1 - RING_WIDTH, GAP[0], y1)
    box(top, METAL1, GAP[1], y1 - RING_WIDTH, x1, y1)
    box(top, METAL1_PIN, x0, 20, x0 + RING_WIDTH, 22)
    text(top, METAL1_TEXT, "VSS", x0 + RING_WIDTH / 2, 21)
    if extra:
        extra(layout, top, box, text)
    layout.write(str(path))
    return path


def extract(tmp_path, gds, spec=None, **options):
    out = tmp_path / "coil_test.spice"
    coil_extraction.extract(str(gds), spec or record(), str(out), str(tmp_path / "run"), **options)
    return out.read_text()


def subcircuit(text):
    """Top-level element lines of the one subcircuit, and its header."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")
    return lines[0].split(), lines[1:-1]


def test_inductor2_goes_back_between_its_stubs(tmp_path):
    header, lines = subcircuit(extract(tmp_path, draw(tmp_path / "coil.gds")))
    assert header == [".subckt", "coil_test", "LA", "LB", "VSS"]
    coils = [line for line in lines if line.startswith("X")]
    assert coils == ["XL1 LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=2 shunt=0"]
    # signoff takes kit devices, resistors and capacitors only
    assert all(line[0] in "XRC" for line in lines)
    # Magic's capacitance of each stub is kept
    magic = [line.split() for line in lines if re.match(r"C\d", line)]
    assert {"LA", "LB"} <= {node for words in magic for node in words[1:3]}


def test_inductor3_goes_back_with_its_centre_tap(tmp_path):
    header, lines = subcircuit(extract(tmp_path, draw(tmp_path / "coil.gds", "inductor3"), record("inductor3")))
    assert header == [".subckt", "coil_test", "LA", "LB", "LC", "VSS"]
    assert [line for line in lines if line.startswith("X")] == [
        "XL1 LA LC LB VSS inductor3 w=5u s=2.1u d=60u nr_r=2 shunt=0"]


def ptap(layout, top, box, text):
    """A substrate tap under the ring's left side."""
    x, y = RING[0] + RING_WIDTH / 2, 30
    box(top, (1, 0), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box(top, (14, 0), x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    box(top, (6, 0), x - 0.08, y - 0.08, x + 0.08, y + 0.08)


@pytest.mark.parametrize("tap, bulk", [(None, "substrate"), (ptap, "VSS")])
def test_shunt_network_at_top_level(tmp_path, tap, bulk):
    text = extract(tmp_path, draw(tmp_path / "coil.gds", "inductor3", extra=tap), record("inductor3"))
    assert text.count(".subckt") == 1
    _, lines = subcircuit(text)
    network = inductor_model.shunt_network("inductor3", 5.0, 2.1, 60.0, 2)
    for terminal, (oxide, ohms, farads) in network.items():
        inner = f"L1_{terminal}_substrate"
        assert f"CL1_{terminal}_oxide {terminal} {inner} {oxide:.6g}" in lines
        assert f"RL1_{terminal}_substrate {inner} {bulk} {ohms:.6g}" in lines
        assert f"CL1_{terminal}_substrate {inner} {bulk} {farads:.6g}" in lines
    magic = [line.split() for line in lines if re.match(r"C\d", line)]
    if tap:
        assert "Rsubstrate substrate VSS 1m" not in lines
        assert not any("substrate" in words for words in magic)
    else:
        # the untied substrate is tied to VSS, and the ring's capacitance to it is kept
        assert "Rsubstrate substrate VSS 1m" in lines
        assert any(sorted(words[1:3]) == ["VSS", "substrate"] for words in magic)


def test_mirrored_coil_takes_the_nets_of_its_own_terminals(tmp_path):
    # mirrored, the PCell's LA terminal leaves at the right stub, which must then carry LA
    def mirrored(layout, top, box, text):
        instance = next(top.each_inst())
        instance.dcplx_trans = db.DCplxTrans(1, 0, True, 0, 0) * db.DCplxTrans(1, 180, False, 60, 0)

    gds = draw(tmp_path / "coil.gds", port_labels={"LA": "LB", "LB": "LA"}, extra=mirrored)
    _, lines = subcircuit(extract(tmp_path, gds))
    assert "XL1 LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=2 shunt=0" in lines
    with pytest.raises(ExtractionError, match="stub is labelled LB, where the record wants LA"):
        extract(tmp_path, draw(tmp_path / "plain.gds", extra=mirrored))


def test_copy_holds_nothing_inside_the_marker(tmp_path):
    extract(tmp_path, draw(tmp_path / "coil.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / "run" / "coil_test.gds"))
    cell = layout.top_cell()
    assert len(list(layout.each_cell())) == 1
    inside = db.Region(db.Box(*(round(value * 1000) for value in MARKER))).sized(-1)
    for index in layout.layer_indexes():
        assert db.Region(cell.shapes(index)).interacting(inside).is_empty(), layout.get_info(index)
        assert db.Texts(cell.shapes(index)).interacting(inside).is_empty()
    stubs = db.Region(cell.shapes(layout.layer(*TM2)))
    assert stubs.count() == 2 and stubs.bbox().top == 0
    texts = {text.string for index in layout.layer_indexes() for text in db.Texts(cell.shapes(index)).each()}
    assert {"LA", "LB", "VSS"} <= texts


def test_missing_marker_stops(tmp_path):
    with pytest.raises(ExtractionError, match="no IND marker"):
        extract(tmp_path, draw(tmp_path / "coil.gds", marker=False))


def test_second_marker_stops(tmp_path):
    def second(layout, top, box, text):
        box(top, (27, 0), 100, 0, 120, 20)

    with pytest.raises(ExtractionError, match="2 IND markers for 1 coils"):
        extract(tmp_path, draw(tmp_path / "coil.gds", extra=second))


@pytest.mark.parametrize("stub", ["LA", "LB"])
def test_missing_port_label_stops(tmp_path, stub):
    with pytest.raises(ExtractionError, match=f"terminal {stub}'s stub carries no net label"):
        extract(tmp_path, draw(tmp_path / "coil.gds", port_labels={stub: None}))


def test_swapped_labels_stop(tmp_path):
    with pytest.raises(ExtractionError, match="stub is labelled LB, where the record wants LA"):
        extract(tmp_path, draw(tmp_path / "coil.gds", port_labels={"LA": "LB", "LB": "LA"}))


def test_label_on_the_ring_stops(tmp_path):
    def on_ring(layout, top, box, text):
        text(top, METAL1_TEXT, "LA", RING[0] + RING_WIDTH / 2, 40)

    # the only LA label lies on the ring
    with pytest.raises(ExtractionError, match="terminal LA's stub carries no net label"):
        extract(tmp_path, draw(tmp_path / "coil.gds", port_labels={"LA": None}, extra=on_ring))
    # a second LA label on the ring besides the one on the stub
    with pytest.raises(ExtractionError, match=r"label LA at \(-9, 40\) um lies off terminal LA's stub"):
        extract(tmp_path, draw(tmp_path / "second.gds", extra=on_ring))


def test_label_inside_the_marker_stops(tmp_path):
    def inside(layout, top, box, text):
        text(top, TM2_TEXT, "LB", STUBS["LB"], 20)

    # the label on the coil metal goes with it, so the stub has none
    with pytest.raises(ExtractionError, match="terminal LB's stub carries no net label"):
        extract(tmp_path, draw(tmp_path / "coil.gds", port_labels={"LB": None}, extra=inside))


def test_stub_with_two_labels_stops(tmp_path):
    def second(layout, top, box, text):
        text(top, TM2_TEXT, "OTHER", STUBS["LA"], -5)

    with pytest.raises(ExtractionError, match="terminal LA's stub carries labels LA, OTHER"):
        extract(tmp_path, draw(tmp_path / "coil.gds", extra=second))


def test_missing_terminal_label_of_the_pcell_stops(tmp_path):
    with pytest.raises(ExtractionError, match="the marker holds no LB terminal label"):
        extract(tmp_path, draw(tmp_path / "coil.gds", terminal_labels=("LA",)))


def test_centre_tap_without_its_stub_stops(tmp_path):
    # the LC terminal label on the marker's edge where no metal leaves
    gds = draw(tmp_path / "coil.gds", "inductor3", stubs=("LA", "LB"))
    with pytest.raises(ExtractionError, match="no stub leaves the IND marker at terminal LC"):
        extract(tmp_path, gds, record("inductor3"))


def test_pcell_of_another_size_stops(tmp_path):
    with pytest.raises(ExtractionError, match="the drawn PCell has width 5.1, the record 5"):
        extract(tmp_path, draw(tmp_path / "coil.gds", label_size=pcell_label(width=5.1)))
    # the PCell writes the width to 0.1 um, so 5.05 um in the record reads as 5.0 or 5.1
    spec = dict(record(), width=5.05)
    assert "w=5.05u" in extract(tmp_path, draw(tmp_path / "near.gds"), spec)


def test_coil_that_the_model_refuses_stops(tmp_path):
    # under the PCell's least inner diameter of 50.585 um for 5 um width, 2.1 um spacing and two turns
    spec = dict(record(), inner_diameter=50.0)
    gds = draw(tmp_path / "coil.gds", label_size=pcell_label(diameter=50.0))
    with pytest.raises(ExtractionError, match="the inductor model refuses it"):
        extract(tmp_path, gds, spec)


def test_other_pcell_stops(tmp_path):
    with pytest.raises(ExtractionError, match="no inductor3 PCell label"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), record("inductor3"))


def test_shorted_stubs_stop(tmp_path):
    # a TopMetal1 bar under both stubs, joined to each by a TopVia2 cut
    def through_vias(layout, top, box, text):
        box(top, TOP_METAL1, STUBS["LA"] - 2, -9, STUBS["LB"] + 2, -6)
        for name in ("LA", "LB"):
            box(top, TOP_VIA2, STUBS[name] - 0.45, -8, STUBS[name] + 0.45, -7.1)

    with pytest.raises(ExtractionError, match="ports LA and LB are one net in Magic's extraction"):
        extract(tmp_path, draw(tmp_path / "coil.gds", extra=through_vias))

    # on the stubs' own layer
    def bar(layout, top, box, text):
        box(top, TM2, STUBS["LA"], -15, STUBS["LB"], -13)

    with pytest.raises(ExtractionError, match="terminal LA's stub carries labels LA, LB"):
        extract(tmp_path, draw(tmp_path / "bar.gds", extra=bar))


def test_missing_vss_label_stops(tmp_path):
    def unlabel(layout, top, box, text):
        top.shapes(layout.layer(*METAL1_TEXT)).clear()

    with pytest.raises(ExtractionError, match="port VSS is no net"):
        extract(tmp_path, draw(tmp_path / "coil.gds", extra=unlabel))


def test_record_without_a_coil_stops(tmp_path):
    spec = dict(record(), kind="rppd_array")
    with pytest.raises(ExtractionError, match="holds no coil"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), spec)


def test_missing_layout_stops(tmp_path):
    with pytest.raises(ExtractionError, match="file not found"):
        extract(tmp_path, tmp_path / "none.gds")


def fake_magic(tmp_path, body):
    """An executable that stands in for Magic and runs body in the run folder."""
    path = tmp_path / "magic"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_magic_failure_stops(tmp_path):
    magic = fake_magic(tmp_path, 'echo "Error: no such cell"\nexit 1\n')
    with pytest.raises(ExtractionError, match="Magic failed: Error: no such cell"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic)


def test_magic_stopped_early_stops(tmp_path):
    magic = fake_magic(tmp_path, 'echo "Extracting coil_test"\n')
    with pytest.raises(ExtractionError, match="script not finished"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic)


def test_missing_magic_stops(tmp_path):
    with pytest.raises(ExtractionError, match="Magic did not start"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=str(tmp_path / "no_magic"))


EXT = 'tech ihp-sg13g2\nnode "LA" 0 1 0 0 m7\nnode "LB" 0 1 0 0 m7\nnode "VSS" 0 1 0 0 m1\nsubstrate "sub!" 0 0\n'


def test_magic_without_netlist_stops(tmp_path):
    magic = fake_magic(tmp_path, f"printf '{EXT}' > coil_test.ext\necho 'SCRIPT FINISHED'\n")
    with pytest.raises(ExtractionError, match="Magic wrote no coil_test.magic.spice"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic)


@pytest.mark.parametrize("netlist_text, reason", [
    (".subckt coil_test\nL0 LA LB 1n\n.ends\n", "cannot read L0 LA LB 1n"),
    (".subckt coil_test\nC0 LA VSS\n.ends\n", "cannot read C0 LA VSS"),
    (".subckt coil_test\nC0 LA VSS one\n.ends\n", "no value in C0 LA VSS one"),
    (".subckt coil_test\nX0 LA rppd\n.ends\n", "cannot read X0 LA rppd"),
    (".subckt coil_test\nC0 LA VSS 1f\n", "holds no .subckt coil_test"),
    (".subckt other\nC0 LA VSS 1f\n.ends\n", "unexpected .subckt other"),
    ("C0 LA VSS 1f\n", "outside the subcircuit"),
    ("+ LA VSS 1f\n", "a continuation with nothing before it"),
])
def test_garbled_magic_netlist_stops(tmp_path, netlist_text, reason):
    with pytest.raises(ExtractionError, match=re.escape(reason)):
        coil_extraction.parse_magic(netlist_text, "coil_test")


def test_magic_netlist_with_continuation_and_floating_mark():
    text = ("* NGSPICE file created from coil_test.ext - technology: ihp-sg13g2\n\n.subckt coil_test LA\n"
            "X0 LA VSS\n+ VSS rppd l=2u w=1u\nC1 LA sub 1.5f $ **FLOATING\n.ends\n")
    elements = coil_extraction.parse_magic(text, "coil_test")
    assert [(element.name, element.nodes, element.model) for element in elements] == [
        ("X0", ["LA", "VSS", "VSS"], "rppd"), ("C1", ["LA", "sub"], "")]


def test_wrong_technology_stops(tmp_path):
    spice = ".subckt coil_test\nC0 LA sub 1f\nC1 LB sub 1f\n.ends\n"
    magic = fake_magic(tmp_path, f"printf '{EXT.replace('ihp-sg13g2', 'nokit')}' > coil_test.ext\n"
                                 f"printf '{spice}' > coil_test.magic.spice\necho 'SCRIPT FINISHED'\n")
    with pytest.raises(ExtractionError, match="technology nokit, not ihp-sg13g2"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic)


@pytest.mark.parametrize("ext, reason", [
    (EXT.replace("tech ihp-sg13g2\n", ""), "names no technology"),
    (EXT.replace('substrate "sub!" 0 0\n', ""), "names no substrate"),
])
def test_garbled_ext_file_stops(tmp_path, ext, reason):
    spice = ".subckt coil_test\nC0 LA VSS 1f\nC1 LB VSS 1f\n.ends\n"
    magic = fake_magic(tmp_path, f"printf '{ext}' > coil_test.ext\n"
                                 f"printf '{spice}' > coil_test.magic.spice\necho 'SCRIPT FINISHED'\n")
    with pytest.raises(ExtractionError, match=reason):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic)


def test_lost_device_stops(tmp_path):
    spice = ".subckt coil_test\nC0 LA sub 1f\nC1 LB sub 1f\n.ends\n"
    ext = EXT + "device msubckt rppd 0 0 1 1\n"
    magic = fake_magic(tmp_path, f"printf '{ext}' > coil_test.ext\n"
                                 f"printf '{spice}' > coil_test.magic.spice\necho 'SCRIPT FINISHED'\n")
    with pytest.raises(ExtractionError, match="holds 0 devices of the 1 that it found"):
        extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic)


def test_fake_magic_output_is_used(tmp_path):
    # the same fake with a readable netlist passes, so the cases above fail for their own reason
    spice = ".subckt coil_test\nC0 LA sub 1f\nC1 LB sub 2f\nC2 LA n1 3f\n.ends\n"
    magic = fake_magic(tmp_path, f"printf '{EXT}' > coil_test.ext\n"
                                 f"printf '{spice}' > coil_test.magic.spice\necho 'SCRIPT FINISHED'\n")
    _, lines = subcircuit(extract(tmp_path, draw(tmp_path / "coil.gds"), magic=magic))
    assert lines[:3] == ["C0 LA substrate 1f", "C1 LB substrate 2f", "C2 LA n1 3f"]
    assert "Rsubstrate substrate VSS 1m" in lines
    # metal that only capacitors reach gets a DC path
    assert "Rfloat0 n1 VSS 1e15" in lines


def draw_kit_coil(path, pcell, width, spacing, diameter, turns):
    """The kit's PCell with its stubs drawn on out of the marker and labelled, inside the made-up ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("coil_test")
    coil = spiral.coil(layout, pcell, width, spacing, diameter, turns)
    top.insert(db.DCellInstArray(coil.cell_index(), db.DTrans()))
    names = {round(text.x): text.string for text in db.Texts(coil.shapes(layout.layer(27, 25))).each()}
    for number in (126, 134):
        for pin in db.Region(coil.shapes(layout.layer(number, 2))).each():
            box = pin.bbox().to_dtype(layout.dbu)
            top.shapes(layout.layer(number, 0)).insert(db.DBox(box.left, -20, box.right, 0))
            top.shapes(layout.layer(number, 2)).insert(db.DBox(box.left, -20, box.right, -15))
            name = names[pin.bbox().center().x]
            top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(box.center().x, -17.5)))
    marker = db.Region(coil.shapes(layout.layer(27, 0))).bbox().to_dtype(layout.dbu)
    left, bottom, right, top_edge = marker.left - 6, -30, marker.right + 6, marker.top + 6
    metal1 = top.shapes(layout.layer(*METAL1))
    # the ring cut once above the coil
    for box in ((left, bottom, left + 2, top_edge), (right - 2, bottom, right, top_edge),
                (left, bottom, right, bottom + 2), (left, top_edge - 2, -2.5, top_edge), (2.5, top_edge - 2, right, top_edge)):
        metal1.insert(db.DBox(*box))
    top.shapes(layout.layer(*METAL1_PIN)).insert(db.DBox(left, 0, left + 2, 2))
    top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("VSS", db.DTrans(left + 1, 1)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("pcell, width, diameter, turns", [("inductor2", 10.0, 150.0, 2), ("inductor3", 8.0, 150.0, 4),
                                                          ("inductor2", 2.0, 45.54, 36)])
def test_kit_pcell_goes_back_between_its_stubs(tmp_path, pcell, width, diameter, turns):
    # the kit writes inductor3's sizes just off its octagon at four turns, and those of 36 turns round
    # 45.54 um above the marker
    gds = draw_kit_coil(tmp_path / "coil.gds", pcell, width, 2.1, diameter, turns)
    spec = dict(record(pcell), width=width, inner_diameter=diameter, turns=turns)
    _, lines = subcircuit(extract(tmp_path, gds, spec))
    terminals = "LA LC LB" if pcell == "inductor3" else "LA LB"
    assert f"XL1 {terminals} VSS {pcell} w={width:g}u s=2.1u d={diameter:g}u nr_r={turns} shunt=0" in lines
    magic = {node for line in lines if re.match(r"C\d", line) for node in line.split()[1:3]}
    assert set(terminals.split()) <= magic


def test_command_writes_the_netlist(tmp_path, capsys):
    path = tmp_path / "coil_test.yaml"
    path.write_text(yaml.safe_dump(record()))
    out = tmp_path / "extracted" / "coil_test.spice"
    assert coil_extraction.main([str(draw(tmp_path / "coil.gds")), "--record", str(path), "--out", str(out),
                                 "--run", str(tmp_path / "run")]) == 0
    assert "coil extraction: wrote" in capsys.readouterr().out
    assert "XL1 LA LB VSS inductor2 w=5u s=2.1u d=60u nr_r=2 shunt=0" in out.read_text()


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    out = tmp_path / "coil_test.spice"
    assert coil_extraction.main([str(draw(tmp_path / "coil.gds")), "--record", str(tmp_path / "none.yaml"),
                                 "--out", str(out), "--run", str(tmp_path / "run")]) == 1
    assert "coil extraction: FAIL" in capsys.readouterr().out
    assert not out.exists()


SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


def admittance(folder, cell_text, nodes):
    """Y11 and Y21 at 5.25 GHz of the cell from its first port, the second port and the rest at ground."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    folder.mkdir()
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "inductors.lib").write_text(inductor_model.spice_library())
    (folder / "deck.sp").write_text(
        f"* own extraction against the model\n.include inductors.lib\n{cell_text}\n"
        f"VA a 0 dc 0 ac 1\nVB b 0 dc 0\nX1 {nodes} coil_test\n"
        ".control\nset num_threads=1\nac lin 1 5.25e9 5.25e9\nlet y11 = -i(va)\nlet y21 = -i(vb)\n"
        "let y11_re = real(y11)\nlet y11_im = imag(y11)\nlet y21_re = real(y21)\nlet y21_im = imag(y21)\n"
        "print y11_re y11_im y21_re y21_im\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output
    values = dict(re.findall(r"^(y\w+) = (\S+)$", result.stdout, re.M))
    assert len(values) == 4, output
    return complex(float(values["y11_re"]), float(values["y11_im"])), complex(float(values["y21_re"]),
                                                                              float(values["y21_im"]))


@pytest.mark.parametrize("pcell, nodes", [("inductor2", "a b 0"), ("inductor3", "a b 0 0")])
def test_network_at_top_level_equals_the_model_with_its_shunt_on(tmp_path, pcell, nodes):
    own = extract(tmp_path, draw(tmp_path / "coil.gds", pcell), record(pcell))
    # the same cell with the branches back inside the model
    inside = "\n".join(line.replace(" shunt=0", " shunt=1") for line in own.splitlines()
                       if not re.match(r"[RC]L1_", line))
    assert inside.count("shunt=1") == 1 and inside != own
    own_y = admittance(tmp_path / "own", own, nodes)
    model_y = admittance(tmp_path / "model", inside, nodes)
    for found, wanted in zip(own_y, model_y):
        assert abs(found - wanted) <= 1e-6 * abs(wanted)
    # without the branches Y11 moves by a hundred times that tolerance or more, 3e-4 of it on the
    # small made-up inductor3
    bare = "\n".join(line for line in own.splitlines() if not re.match(r"[RC]L1_", line))
    assert abs(admittance(tmp_path / "bare", bare, nodes)[0] - model_y[0]) > 1e-4 * abs(model_y[0])


def test_garbled_layout_stops(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(ExtractionError, match="unreadable GDS"):
        extract(tmp_path, path)
