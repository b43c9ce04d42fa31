import math
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from rfprimitives.models import couplings, inductor_model, partial_inductance as partial
from rfprimitives.models.couplings import CouplingError

from test_partial_inductance import DRIVER, coil_layout

CENTRE_TAPPED = ("inductor3", 7.5, 2.1, 122.7, 4)
FREQUENCY = 1e9
LINE = re.compile(r"^(K\S+) (L\.\S+) (L\.\S+) (\S+)$", re.MULTILINE)


def two_coils(tmp_path, mirrored=False, first=DRIVER, second=DRIVER, distance=260.0, names=("XL1", "XL2")):
    trans = db.DCplxTrans(1.0, 180.0, True, distance, 0.0) if mirrored else db.DCplxTrans(distance, 0.0)
    return str(coil_layout(tmp_path / "two.gds", [(*first, db.DCplxTrans(), names[0]),
                                                  (*second, trans, names[1])]))


def lines(content):
    return LINE.findall(content)


def test_element_path():
    coil = partial.drawn_coil(*DRIVER, name="XA.XL1")
    assert couplings.element_path("", coil, "LS") == "L.XA.XL1.LS"
    assert couplings.element_path("XDUT", coil, "LS") == "L.XDUT.XA.XL1.LS"


def test_two_coils_wound_alike_and_mirrored(tmp_path):
    coils = partial.read_gds(two_coils(tmp_path))
    (alike,) = lines(couplings.text(coils, "XDUT", "segments"))
    assert alike[:3] == ("K_XL1_LS_XL2_LS", "L.XDUT.XL1.LS", "L.XDUT.XL2.LS")
    mirrored_coils = partial.read_gds(two_coils(tmp_path, mirrored=True))
    (mirrored,) = lines(couplings.text(mirrored_coils, "XDUT", "segments"))
    factor = partial.mutual_h(coils[0].segments, coils[1].segments) / partial.inductance_h(coils[0].segments)
    assert float(alike[3]) == pytest.approx(factor, rel=1e-5, abs=0)
    assert float(alike[3]) < 0 < float(mirrored[3])


def test_centre_tapped_coil_gets_a_line_for_each_half(tmp_path):
    coils = partial.read_gds(two_coils(tmp_path, second=CENTRE_TAPPED, distance=300.0))
    found = lines(couplings.text(coils, "", "segments"))
    assert [line[1:3] for line in found] == [("L.XL1.LS", "L.XL2.LSA"), ("L.XL1.LS", "L.XL2.LSB")]


def test_two_centre_tapped_coils(tmp_path):
    coils = partial.read_gds(two_coils(tmp_path, first=CENTRE_TAPPED, second=CENTRE_TAPPED, distance=320.0))
    found = lines(couplings.text(coils, "", "segments"))
    assert len(found) == 4
    assert {line[0] for line in found} == {"K_XL1_LSA_XL2_LSA", "K_XL1_LSA_XL2_LSB", "K_XL1_LSB_XL2_LSA",
                                           "K_XL1_LSB_XL2_LSB"}


def test_lone_coil_has_no_line(tmp_path):
    path = coil_layout(tmp_path / "one.gds", [(*DRIVER, db.DCplxTrans(), None)])
    content = couplings.text(partial.read_gds(str(path)), "XDUT", "segments")
    assert lines(content) == []
    assert "no pair of coils" in content


def test_coupling_just_below_and_past_one(tmp_path, monkeypatch):
    coils = partial.read_gds(two_coils(tmp_path))
    mutual = abs(partial.mutual_h(coils[0].segments, coils[1].segments))
    for factor, passes in ((0.999, True), (1.001, False)):
        monkeypatch.setattr(couplings, "element_inductances", lambda coil, source: {"LS": mutual / factor})
        if passes:
            assert couplings.couplings(coils, "segments")[0][-1] == pytest.approx(-factor, rel=1e-6, abs=0)
        else:
            with pytest.raises(CouplingError, match="not below 1"):
                couplings.couplings(coils, "segments")


def test_model_inductances(tmp_path):
    coils = partial.read_gds(two_coils(tmp_path, second=CENTRE_TAPPED, distance=300.0))
    found = couplings.couplings(coils, "model")
    driver = inductor_model.inductance_h(*DRIVER)
    half = inductor_model.halves(*CENTRE_TAPPED)[0]
    assert [entry[5:7] for entry in found] == [(driver, half), (driver, half)]
    for first, name_a, second, name_b, mutual, _, _, factor in found:
        assert mutual == pytest.approx(partial.mutual_h(first.elements[name_a], second.elements[name_b]),
                                       rel=1e-12, abs=0)
        assert factor == pytest.approx(mutual / math.sqrt(driver * half), rel=1e-12, abs=0)


def test_model_needs_the_parameter_label(tmp_path):
    coils = partial.read_gds(two_coils(tmp_path))
    coils[0].parameters = None
    with pytest.raises(CouplingError, match="no PCell parameter label"):
        couplings.couplings(coils, "model")


def test_unknown_inductance_source_fails(tmp_path):
    coils = partial.read_gds(two_coils(tmp_path))
    with pytest.raises(CouplingError, match="neither model nor segments"):
        couplings.couplings(coils, "nokit")


def test_command_writes_the_file(tmp_path):
    out = tmp_path / "couplings" / "two.spice"
    assert couplings.main([two_coils(tmp_path), "--out", str(out), "--prefix", "XDUT",
                           "--inductance", "segments"]) == 0
    assert len(lines(out.read_text())) == 1


def test_command_fails_on_a_garbled_layout(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    out = tmp_path / "out.spice"
    assert couplings.main([str(path), "--out", str(out), "--inductance", "segments"]) == 1
    assert "unreadable GDS" in capsys.readouterr().err
    assert not out.exists()


def test_command_fails_on_two_unnamed_coils(tmp_path):
    path = two_coils(tmp_path, names=(None, None))
    assert couplings.main([path, "--out", str(tmp_path / "out.spice"), "--inductance", "segments"]) == 1


# the sign through the simulator

def ngspice(tmp_path, deck):
    assert shutil.which("ngspice"), "ngspice not found"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "error" not in output.lower(), output
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE))
    return {key: float(value) for key, value in found.items()}


def stand_in(coils):
    """A plain inductor2 with its series element LS from LA to LB, as the model writes it."""
    values = {coil.name: partial.inductance_h(coil.segments) for coil in coils}
    return (".subckt inductor2 LA LB SUB l=1n\nLS LA LB {l}\n.ends inductor2\n", values)


@pytest.mark.parametrize("mirrored", [False, True])
def test_ngspice_with_the_model(tmp_path, mirrored):
    # the model's own subcircuits with the shunt branches off, instance lines as the netlist writes them
    coils = partial.read_gds(two_coils(tmp_path, mirrored=mirrored, second=CENTRE_TAPPED, distance=300.0))
    found = {(entry[1], entry[3]): entry[4] for entry in couplings.couplings(coils, "model")}
    (tmp_path / "inductors.lib").write_text(inductor_model.spice_library())
    (tmp_path / "couplings.spice").write_text(couplings.text(coils, "XDUT", "model"))
    deck = f"""two coils of the model, coupled across instances
.include inductors.lib
.subckt two_coils A1 B1 A2 B2 C2
XL1 A1 B1 0 inductor2 w=10u s=2.1u d=150u nr_r=2 shunt=0
XL2 A2 C2 B2 0 inductor3 w=7.5u s=2.1u d=122.7u nr_r=4 shunt=0
.ends two_coils
* 1 A into LA of the inductor2, the inductor3 open from LA to LC and from LC to LB; the kit orders it LA, LC, LB
I1 0 primary ac 1
RP primary 0 1e12
RA first 0 1e12
RC tap 0 1e12
XDUT primary 0 first 0 tap two_coils
.include couplings.spice
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let first_half = imag(v(first) - v(tap)) / (2 * pi * {FREQUENCY:g})
let second_half = imag(v(tap)) / (2 * pi * {FREQUENCY:g})
print first_half
print second_half
.endc
.end
"""
    values = ngspice(tmp_path, deck)
    assert values["first_half"] == pytest.approx(found[("LS", "LSA")], rel=1e-4, abs=0)
    assert values["second_half"] == pytest.approx(found[("LS", "LSB")], rel=1e-4, abs=0)
    assert (values["first_half"] > 0) == mirrored


@pytest.mark.parametrize("mirrored", [False, True])
def test_ngspice_gives_the_signed_mutual_inductance(tmp_path, mirrored):
    coils = partial.read_gds(two_coils(tmp_path, mirrored=mirrored))
    mutual = partial.mutual_h(coils[0].segments, coils[1].segments)
    (tmp_path / "couplings.spice").write_text(couplings.text(coils, "XDUT", "segments"))
    subcircuit, values = stand_in(coils)
    deck = f"""two coupled coils, open secondary and the two in series
{subcircuit}
.subckt two_coils A1 B1 A2 B2
XL1 A1 B1 0 inductor2 l={values['XL1']!r}
XL2 A2 B2 0 inductor2 l={values['XL2']!r}
.ends two_coils
* 1 A into LA of the first coil, the second coil open
I1 0 primary ac 1
RP primary 0 1e12
RS secondary 0 1e12
XDUT primary 0 secondary 0 two_coils
* the same coils in series, LB of the first into LA of the second
I2 0 series ac 1
RA series 0 1e12
XSERIES series middle middle 0 two_coils
.include couplings.spice
.include series.spice
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let mutual = imag(v(secondary)) / (2 * pi * {FREQUENCY:g})
let series = imag(v(series)) / (2 * pi * {FREQUENCY:g})
print mutual
print series
.endc
.end
"""
    (tmp_path / "series.spice").write_text(couplings.text(coils, "XSERIES", "segments").replace("K_", "KS_"))
    found = ngspice(tmp_path, deck)
    assert found["mutual"] == pytest.approx(mutual, rel=1e-4, abs=0)
    assert (found["mutual"] > 0) == mirrored
    assert found["series"] == pytest.approx(values["XL1"] + values["XL2"] + 2 * mutual, rel=1e-4, abs=0)
    assert math.copysign(1, mutual) == (1 if mirrored else -1)
