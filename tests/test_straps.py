import pytest

from rfprimitives.layout import straps
from rfprimitives.layout.straps import StrapError
from rfprimitives.layout.technology import CURRENT_LIMITS, CUT_LIMITS_MA, PCELL_STRIPE_WIDTH

TIGHT = 1e-9


def test_table_figures():
    # SG13G2 Process Specification, section 2.15, as the library keeps them
    assert CURRENT_LIMITS["Metal1"] == {"narrow_ma": 0.36, "narrow_max_um": 0.36, "ma_per_um": 1.0}
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert CURRENT_LIMITS[metal] == {"narrow_ma": 0.6, "narrow_max_um": 0.3, "ma_per_um": 2.0}
    assert CURRENT_LIMITS["TopMetal1"]["ma_per_um"] == 15.0
    assert CUT_LIMITS_MA == {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
                             "TopVia2": 10.0}
    assert PCELL_STRIPE_WIDTH == pytest.approx(0.16, abs=TIGHT)


def test_top_metal1():
    # 15 mA/um and no narrow figure: 1.64 um, TM1.a, carries 24.6 mA
    assert straps.capacity_ma("TopMetal1", 1.64) == pytest.approx(24.6, abs=TIGHT)
    with pytest.raises(StrapError):
        straps.check_strap("plate", "TopMetal1", 1.64, 24.61)


def test_metal1_stripe_capacity():
    assert straps.capacity_ma("Metal1", 0.16) == pytest.approx(0.36, abs=TIGHT)


def test_metal1_stripe_just_past_limit():
    with pytest.raises(StrapError, match=r"carries at most 0\.360 mA, not 0\.361 mA"):
        straps.check_strap("stripe", "Metal1", 0.16, 0.361)
    assert straps.check_strap("stripe", "Metal1", 0.16, 0.36) == pytest.approx(0.36, abs=TIGHT)


@pytest.mark.parametrize(
    "metal, width, capacity",
    [
        ("Metal1", 0.36, 0.36),
        ("Metal1", 0.37, 0.37),
        ("Metal1", 1.0, 1.0),
        ("Metal2", 0.2, 0.6),
        ("Metal2", 0.3, 0.6),
        ("Metal2", 0.31, 0.62),
        ("Metal2", 1.0, 2.0),
        ("Metal2", 2.5, 5.0),
        ("Metal4", 10.0, 20.0),
    ],
)
def test_capacity(metal, width, capacity):
    assert straps.capacity_ma(metal, width) == pytest.approx(capacity, rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "width, capacity",
    [
        (0.3, 0.6),   # narrow line
        (0.31, 0.62),  # first wide width
        (1.0, 2.0),   # wide line
    ],
)
def test_metal2_just_past_limit(width, capacity):
    assert straps.check_strap("strap", "Metal2", width, capacity) == pytest.approx(capacity, rel=1e-9, abs=0)
    with pytest.raises(StrapError, match="Metal2"):
        straps.check_strap("strap", "Metal2", width, capacity + 0.001)


@pytest.mark.parametrize("width", [0.0, -0.16])
def test_width_not_positive(width):
    with pytest.raises(StrapError, match="not positive"):
        straps.capacity_ma("Metal1", width)
    with pytest.raises(StrapError, match="not positive"):
        straps.check_strap("strap", "Metal2", width, 0.1)


def test_negative_current():
    with pytest.raises(StrapError, match="negative current"):
        straps.check_strap("strap", "Metal1", 0.16, -0.1)


def test_unknown_metal():
    with pytest.raises(StrapError, match="no current limit for TopMetal9"):
        straps.capacity_ma("TopMetal9", 1.0)


def test_stripe_current():
    # one finger: both stripes carry the whole current
    assert straps.stripe_current_ma(5.0, 1) == pytest.approx(5.0, rel=1e-9, abs=0)
    # inner stripes serve two fingers
    assert straps.stripe_current_ma(5.0, 2) == pytest.approx(5.0, rel=1e-9, abs=0)
    assert straps.stripe_current_ma(5.0, 20) == pytest.approx(0.5, rel=1e-9, abs=0)
    assert straps.stripe_current_ma(5.0, 60) == pytest.approx(0.166667, rel=1e-5, abs=0)
    assert straps.stripe_current_ma(0.25, 3) == pytest.approx(0.166667, rel=1e-5, abs=0)


def test_stripe_current_no_fingers():
    with pytest.raises(StrapError):
        straps.stripe_current_ma(5.0, 0)


def test_driver_stripes():
    # design review R7: 5 mA in 20 fingers is 0.5 mA a stripe, over 0.36 mA
    assert straps.stripe_needs_metal2(5.0, 20) is True
    # 1:20 mirror output: 5 mA in 60 fingers is 2 * 5 / 60 = 0.1667 mA a stripe
    assert straps.stripe_needs_metal2(5.0, 60) is False


def test_stripe_just_past_metal1():
    # two fingers, so the stripe carries the device current
    assert straps.stripe_needs_metal2(0.36, 2) is False
    assert straps.stripe_needs_metal2(0.361, 2) is True


def test_stripe_past_metal1_and_metal2():
    # 0.16 um Metal1 at 0.110 ohm/sq is 0.6875 ohm/um, 0.2 um Metal2 at 0.088 ohm/sq is 0.44 ohm/um
    # Metal1 takes 0.44 / 1.1275 = 0.3902 of the current, so its 0.36 mA would bind at 0.9225 mA,
    # but past the stripe's end the 0.2 um Metal2 line carries it all, at most 0.6 mA
    assert straps.metal1_share(0.16, 0.2) == pytest.approx(0.3902, abs=1e-4)
    assert straps.stripe_needs_metal2(0.6, 2) is True
    with pytest.raises(StrapError, match="use more fingers"):
        straps.stripe_needs_metal2(0.601, 2)
    with pytest.raises(StrapError, match="use more fingers"):
        straps.stripe_needs_metal2(0.922, 2)
    with pytest.raises(StrapError, match="use more fingers"):
        straps.stripe_needs_metal2(5.0, 10)


def test_worked_calculation_one_device():
    # M1 of the trial budget, 5.1 mA in 60 fingers
    # stripe current 2 * 5.1 / 60 = 0.17 mA, Metal1 stripe limit 0.36 mA, no Metal2
    # the same device in 20 fingers: 2 * 5.1 / 20 = 0.51 mA, over 0.36 mA, so Metal2
    # and Via1 along each stripe, which carry up to 0.6 mA, the Metal2 line's own limit past the stripe
    assert straps.stripe_current_ma(5.1, 60) == pytest.approx(0.17, rel=1e-6, abs=0)
    assert straps.stripe_needs_metal2(5.1, 60) is False
    assert straps.stripe_current_ma(5.1, 20) == pytest.approx(0.51, rel=1e-6, abs=0)
    assert straps.stripe_needs_metal2(5.1, 20) is True
    # its source strap on Metal2 at 2 mA per um: 5.1 / 2 = 2.55 um
    assert straps.width_for("Metal2", 5.1, 0.2) == pytest.approx(2.55, rel=1e-6, abs=0)
    assert straps.check_strap("source", "Metal2", 2.55, 5.1) == pytest.approx(5.1, rel=1e-6, abs=0)
    with pytest.raises(StrapError):
        straps.check_strap("source", "Metal2", 2.54, 5.1)


@pytest.mark.parametrize(
    "metal, current, minimum, width",
    [
        ("Metal1", 0.36, 0.16, 0.16),
        ("Metal1", 0.5, 0.16, 0.5),
        ("Metal1", 0.361, 0.16, 0.37),
        ("Metal2", 0.6, 0.2, 0.2),
        ("Metal2", 0.61, 0.2, 0.31),
        ("Metal2", 0.7, 0.2, 0.35),
        ("Metal2", 0.1, 1.0, 1.0),
    ],
)
def test_width_for(metal, current, minimum, width):
    found = straps.width_for(metal, current, minimum)
    assert found == pytest.approx(width, rel=1e-9, abs=0)
    assert straps.check_strap("strap", metal, found, current) >= current - 1e-12


def test_cuts_just_past_limit():
    straps.check_cuts("via", "Via1", 1, 0.4)
    with pytest.raises(StrapError, match=r"1 Via1 carry at most 0\.400 mA, not 0\.401 mA"):
        straps.check_cuts("via", "Via1", 1, 0.401)
    straps.check_cuts("via", "Via1", 3, 1.2)
    with pytest.raises(StrapError, match=r"3 Via1 carry at most 1\.200 mA"):
        straps.check_cuts("via", "Via1", 3, 1.201)
    straps.check_cuts("contact", "Cont", 2, 0.6)
    with pytest.raises(StrapError):
        straps.check_cuts("contact", "Cont", 2, 0.601)


def test_no_cuts():
    with pytest.raises(StrapError):
        straps.check_cuts("via", "Via1", 0, 0.0)
