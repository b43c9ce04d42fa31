import pytest

from rfprimitives.extraction import net_capacitance
from rfprimitives.extraction.net_capacitance import CapacitanceError

# hand calculation: GA 1 + 2 + 0.5 = 3.5 fF, GB 2 + 1.5 = 3.5 fF
HAND = """* hand netlist
.subckt cell GA GB DA DB VSS
C0 GA VSS 1f
C1 GA GB 2e-15
Cw2 GA DA 0.5fF
C3 GB DB 1.5f
XM DA GA VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 DA DB 10
.ends cell
"""


def netlist(first, second):
    return f"C1 A VSS {first}f\nC2 B VSS {second}f\n"


def test_hand_totals():
    found = net_capacitance.totals(HAND)
    assert found["GA"] == pytest.approx(3.5e-15, rel=1e-6, abs=0)
    assert found["GB"] == pytest.approx(3.5e-15, rel=1e-6, abs=0)
    assert found["DA"] == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert found["DB"] == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert found["VSS"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert net_capacitance.check(HAND, [("GA", "GB")]) == []


@pytest.mark.parametrize("text", ["1f", "1e-15", "1fF", "0.001p", "1E-15"])
def test_values(text):
    assert net_capacitance.value(text) == pytest.approx(1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["abc", "-1f", "1x", "", "1meg", "nan", "inf"])
def test_garbled_value_fails(text):
    with pytest.raises(CapacitanceError):
        net_capacitance.value(text)


def test_just_inside_and_past_the_limit():
    # 2 percent of the larger value
    assert net_capacitance.check(netlist(100, 98.01), [("A", "B")]) == []
    assert net_capacitance.check(netlist(100, 98.0), [("A", "B")]) == []
    assert len(net_capacitance.check(netlist(100, 97.99), [("A", "B")])) == 1


@pytest.mark.parametrize("first, second", [(100, 90), (90, 100)])
def test_either_side_larger_fails(first, second):
    findings = net_capacitance.check(netlist(first, second), [("A", "B")])
    assert len(findings) == 1 and "10.00 percent" in findings[0]
    assert net_capacitance.imbalance_pct(net_capacitance.totals(netlist(first, second)), "A", "B") == pytest.approx(10, rel=1e-6, abs=0)


def test_missing_net_fails():
    with pytest.raises(CapacitanceError, match="net B"):
        net_capacitance.check("C1 A VSS 1f\n", [("A", "B")])


def test_no_capacitor_fails():
    with pytest.raises(CapacitanceError, match="no capacitor"):
        net_capacitance.totals("* empty\nXM D G S B sg13_lv_nmos\n")


def test_short_capacitor_line_fails():
    with pytest.raises(CapacitanceError, match="line 2"):
        net_capacitance.totals("C1 A VSS 1f\nC2 A 1f\n")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(netlist(100, 90))
    assert net_capacitance.main([str(path), "A:B"]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert net_capacitance.main([str(path), "A:B", "--limit", "11"]) == 0
    assert net_capacitance.main([str(tmp_path / "absent.spice"), "A:B"]) == 1
    assert net_capacitance.main([str(path), "AB"]) == 1
