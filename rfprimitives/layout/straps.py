"""Current capacity of straps, PCell stripes and cuts.

Limits are the maximum current densities of the SG13G2 Process Specification,
Rev. 1.2, section 2.15, kept in technology.CURRENT_LIMITS.
"""
import math

from rfprimitives.layout.technology import (CURRENT_LIMITS, CURRENT_SOURCE, CUT_LIMITS_MA, PCELL_STRIPE_WIDTH,
                                            SHEET_RESISTANCE)

class StrapError(Exception):
    pass


def capacity_ma(metal, width_um):
    """Largest DC current a line of this width may carry."""
    if metal not in CURRENT_LIMITS:
        raise StrapError(f"no current limit for {metal}")
    limits = CURRENT_LIMITS[metal]
    if width_um <= 0:
        raise StrapError(f"{metal} width {width_um} um is not positive")
    if width_um <= limits["narrow_max_um"] + 1e-9:
        return limits["narrow_ma"]
    return limits["ma_per_um"] * width_um


def check_strap(name, metal, width_um, current_ma):
    """Raise unless the strap carries its current."""
    if current_ma < 0:
        raise StrapError(f"{name}: negative current {current_ma} mA")
    capacity = capacity_ma(metal, width_um)
    if current_ma > capacity + 1e-12:
        raise StrapError(
            f"{name}: {metal} {width_um:.3f} um carries at most {capacity:.3f} mA, "
            f"not {current_ma:.3f} mA ({CURRENT_SOURCE})")
    return capacity


def width_for(metal, current_ma, minimum_um, grid_um=0.01):
    """Least width at or above minimum, on the grid, that carries the current."""
    if metal not in CURRENT_LIMITS:
        raise StrapError(f"no current limit for {metal}")
    if current_ma < 0:
        raise StrapError(f"negative current {current_ma} mA")
    limits = CURRENT_LIMITS[metal]
    if current_ma <= limits["narrow_ma"] and minimum_um <= limits["narrow_max_um"]:
        return minimum_um
    width = max(minimum_um, limits["narrow_max_um"] + grid_um, current_ma / limits["ma_per_um"])
    return math.ceil(width / grid_um - 1e-6) * grid_um


def stripe_current_ma(device_current_ma, fingers):
    """Current in the busiest source or drain stripe of a multi-finger device.

    An inner stripe serves two fingers, so it carries 2I/ng; a single finger's
    stripes carry all of I.
    """
    if fingers < 1:
        raise StrapError(f"{fingers} fingers")
    if device_current_ma < 0:
        raise StrapError(f"negative device current {device_current_ma} mA")
    return device_current_ma if fingers == 1 else 2 * device_current_ma / fingers


def stripe_needs_metal2(device_current_ma, fingers):
    """True when the PCell's Metal1 stripes alone cannot carry the device current.

    With a minimum Metal2 line along the stripe the two share the current in
    inverse proportion to their resistance per length, so each must hold its
    own share. Past the stripe's end the Metal2 line carries the whole stripe
    current alone. Raises when that line or the pair cannot carry it.
    """
    current = stripe_current_ma(device_current_ma, fingers)
    metal1 = capacity_ma("Metal1", PCELL_STRIPE_WIDTH)
    if current <= metal1 + 1e-12:
        return False
    share = metal1_share(PCELL_STRIPE_WIDTH, 0.2)
    if current * share > metal1 + 1e-12 or current > capacity_ma("Metal2", 0.2) + 1e-12:
        raise StrapError(
            f"stripe carries {current:.3f} mA, more than Metal1 and Metal2 along it "
            f"({CURRENT_SOURCE}); use more fingers")
    return True


def metal1_share(metal1_width_um, metal2_width_um):
    """Part of a stripe's current that Metal1 takes beside a Metal2 line."""
    metal1 = SHEET_RESISTANCE["Metal1"] / metal1_width_um
    metal2 = SHEET_RESISTANCE["Metal2"] / metal2_width_um
    return metal2 / (metal1 + metal2)


def check_cuts(name, cut, count, current_ma):
    if current_ma < 0:
        raise StrapError(f"{name}: negative current {current_ma} mA")
    limit = CUT_LIMITS_MA[cut]
    if count < 1 or current_ma > count * limit + 1e-12:
        raise StrapError(f"{name}: {count} {cut} carry at most {count * limit:.3f} mA, not {current_ma:.3f} mA ({CURRENT_SOURCE})")
