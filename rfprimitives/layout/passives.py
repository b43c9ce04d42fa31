"""Nominal values of the kit's passive units, from the process specification."""
from rfprimitives.layout.technology import (CMIM_AREA_F_PER_UM2, CMIM_PERIMETER_F_PER_UM, RPPD_END, RPPD_SHEET,
                                            RPPD_WIDTH_DELTA)

def cmim_unit_f(width, length):
    """Capacitance of one cap_cmim of width and length in um: area and perimeter terms."""
    return CMIM_AREA_F_PER_UM2 * width * length + CMIM_PERIMETER_F_PER_UM * 2 * (width + length)


def rppd_unit_ohm(width, length):
    """Resistance of one straight rppd of width and length in um: body and both ends."""
    return RPPD_SHEET * length / (width + RPPD_WIDTH_DELTA) + 2 * RPPD_END / width


def cap_array_f(record):
    return record["rows"] * record["columns"] * cmim_unit_f(record["unit"]["width"], record["unit"]["length"])


def rppd_array_ohm(record):
    unit = rppd_unit_ohm(record["unit"]["width"], record["unit"]["length"])
    return unit * record["series"] / record["parallel"]
