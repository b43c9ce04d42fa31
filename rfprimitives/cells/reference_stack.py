"""The reference stack of the driver's 1:20 cascode mirror, inside an isolated NMOS well.

M_ref under M_refcas with the bias rppd from VCAS to TOP, drawn by the
cascode mirror generator with no output halves. The driver's M1 pair and
M2 devices are the mirror's output stack and are cells of their own, so
this cell holds only the reference column between its dummies. IBIAS is
the VCAS node where the reference current enters, and TOP is M_ref's gate
and M_refcas's drain, which biases the M1 gates.
"""
from rfprimitives.cells import mirror
from rfprimitives.layout.devices import new_cell

KIND = "reference_stack"
PORTS = ("IBIAS", "TOP", "VDD", "VSS")
# the cascode mirror's fields without its ratio, which the block's output stack sets
FIELDS = {key: rule for key, rule in mirror.FIELDS.items() if key != "ratio"}


def check(path, record):
    """Each drawn device is one PCell."""
    mirror.check_pcells(path, record, {"reference": record["reference_units"], "dummies": record["dummies"]})


def ports(record):
    return PORTS


def build(record):
    """The stack's layout as a klayout.db cell in a new layout."""
    return new_cell(record, ReferenceStackDrawing)


class ReferenceStackDrawing(mirror.MirrorDrawing):

    PORTS = PORTS

    def half_units(self):
        return 0

    def output_ma(self):
        return 0.0
