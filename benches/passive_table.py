"""Table of the passive arrays' values beside their records' targets.

Reads the logs that `make values` copies out of signoff's sim folders,
RUNS/VIEW/value_CELL/CORNER/command.log, and the records, and writes
RUNS/table.rst. The cells are those given, in their order, or else every
value_CELL run in the folder, and each cell's record names its kind. A
coil's target column holds the model's L and its Q at 27 C from the lower
to the upper bound. The schematic is read at tt and the extracted netlist
at the three corners. A missing log or record, a kind without a value
bench, a missing or garbled figure, or one printed twice with two values,
is an error, and the exit status is 1.

Usage: python3 benches/passive_table.py RUNS [CELL ...] [--records records]
"""
import argparse
import os
import sys

from characterise import CORNERS, CharacteriseError, cells_in, given, load, read_figures

# the coils' hand figures come from the library's model
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from rfprimitives.models import inductor_model  # noqa: E402

# figure, its words in the table, decimals
CAP_FIGURES = (("capacitance_pf", "C at 5.25 GHz (pF)", 4), ("q", "Q at 5.25 GHz", 0))
RESISTOR_FIGURES = (("resistance_ohm", "R at DC (ohm)", 1),)
COIL_FIGURES = (("inductance_nh", "L at 5.25 GHz (nH)", 3), ("q", "Q at 5.25 GHz", 1))
VIEWS = ("schematic", "extracted")


def run_log(runs, view, cell, corner):
    return os.path.join(runs, view, f"value_{cell}", corner, "command.log")


def coil_targets(records, cell):
    """The model's L in nH and its Q at 27 C, lower to upper bound, for a coil record."""
    data = load(records, cell)
    try:
        sizes = (data["pcell"], data["width"], data["spacing"], data["inner_diameter"], data["turns"])
        inductance = inductor_model.inductance_h(*sizes) * 1e9
        low, high = (inductor_model.q_factor(*sizes, q_bound=bound) for bound in ("lower", "upper"))
    except (KeyError, TypeError, inductor_model.ModelError) as error:
        raise CharacteriseError(f"{cell}: no model figures ({error})") from None
    return {"inductance_nh": f"{inductance:.3f}", "q": f"{low:.1f} to {high:.1f}"}


def target(records, cell):
    path = os.path.join(records, cell + ".yaml")
    value = load(records, cell).get("target")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CharacteriseError(f"{path}: target {value!r} is not a positive number")
    return value


def planned_targets(records, cell):
    """The record's target in the table's units, for a capacitor or a resistor array."""
    planned = target(records, cell)
    return {"capacitance_pf": f"{planned * 1e12:g}", "resistance_ohm": f"{planned:g}"}


# the figures and the targets of each kind that has a value bench
KINDS = {
    "cap_cmim_array": (CAP_FIGURES, planned_targets),
    "rppd_array": (RESISTOR_FIGURES, planned_targets),
    "spiral_inductor": (COIL_FIGURES, coil_targets),
}


def rows(runs, records, cells):
    """Each row of the table: cell, figure words, target, schematic tt and the extracted corners."""
    found = []
    for cell in cells:
        kind = load(records, cell).get("kind")
        if kind not in KINDS:
            raise CharacteriseError(f"{cell}: kind {kind} has no value bench, only {', '.join(KINDS)}")
        figures, targets = KINDS[kind]
        names = [name for name, _, _ in figures]
        schematic = read_figures(run_log(runs, "schematic", cell, "tt"), names)
        extracted = {corner: read_figures(run_log(runs, "extracted", cell, corner), names) for corner in CORNERS}
        goals = targets(records, cell)
        for name, words, decimals in figures:
            values = [schematic[name]] + [extracted[corner][name] for corner in CORNERS]
            found.append([cell, words, goals.get(name, ""), *[f"{value:.{decimals}f}" for value in values]])
    return found


def table(found):
    header = ["cell", "figure", "target", "schematic, tt", "tt", "ss_hot_low", "ff_cold_high"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 22 10 14 12 12 12", ""]
    for row in [header] + found:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the copied run logs")
    parser.add_argument("cells", nargs="*", help="cells in the table's order; by default every value_CELL run")
    parser.add_argument("--records", default="records")
    arguments = parser.parse_args(argv)
    out = os.path.join(arguments.runs, "table.rst")
    if os.path.exists(out):
        os.remove(out)
    try:
        cells = given(arguments.cells) if arguments.cells else cells_in(arguments.runs, VIEWS, "value_")
        text = table(rows(arguments.runs, arguments.records, cells))
    except CharacteriseError as error:
        print(f"passive values: {error}", file=sys.stderr)
        return 1
    with open(out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
