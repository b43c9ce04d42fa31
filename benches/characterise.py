"""Characterisation table and model cross-check of transistor cells.

Reads the logs that `make characterise` copies out of signoff's sim
folders, RUNS/VIEW/char_CELL/CORNER/command.log, and writes RUNS/table.rst.
The cells are those given, or else every char_CELL run in the folder, and
each cell's record names its kind. Then compares each cell's admittance
figures of the schematic tt run with the kit model's operating-point
values in RUNS/model/char_model_CELL/tt/command.log, and the devices that
run summed with those of side A in the cell's schematic netlist.

A missing log or record, a kind that is not characterised, a missing,
repeated or garbled figure, or a check past its tolerance is an error,
and the exit status is 1.

Usage: python3 benches/characterise.py RUNS [CELL ...] [--views schematic extracted]
       [--records records] [--netlists build/netlist]
"""

import argparse
import math
import os
import re
import sys

import yaml

VIEWS = ("schematic", "extracted")
CORNERS = ("tt", "ss_hot_low", "ff_cold_high")

# the device as the table names it, and the schematic instances that the model run sums
KINDS = {
    "common_centroid_pair": ("{cell} side A", r"XMA\d+"),
    "output_device": ("{cell}", r"XM"),
}

# figure, its words in the table, decimals
FIGURES = (
    ("gate_v", "gate voltage (V)", 4),
    ("gm_ms", "gm (mS)", 2),
    ("gds_ms", "gds (mS)", 3),
    ("cgs_ff", "Cgs (fF)", 1),
    ("cgd_ff", "Cgd (fF)", 1),
    ("cdrain_ff", "drain total (fF)", 1),
)

CHECKED = ("gm_ms", "gds_ms", "cgs_ff", "cgd_ff", "cdrain_ff")

# the two ways share model and bias, and at tt they agreed within 2 %, the
# drain total being the furthest apart; a factor of two is 50 % or 100 %
TOLERANCE_PCT = 5.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class CharacteriseError(Exception):
    pass


def read_figures(path, names):
    """The named figures of one run log, each printed once as a positive number."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: missing")
    values = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise CharacteriseError(f"{path}:{number}: {name}: not a number: {text!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise CharacteriseError(f"{path}:{number}: {name}: not a positive number: {text!r}")
            if name in values and values[name] != value:
                raise CharacteriseError(f"{path}:{number}: {name}: printed twice, {values[name]} and {value}")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{path}: no figure {', '.join(missing)}")
    return values


def run_log(runs, view, bench, corner):
    return os.path.join(runs, view, bench, corner, "command.log")


def bench(cell):
    return "char_" + cell


def model_bench(cell):
    return "char_model_" + cell


def load(records, cell):
    """A cell's record as read from records/CELL.yaml."""
    path = os.path.join(records, cell + ".yaml")
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: missing")
    with open(path, encoding="utf-8") as handle:
        try:
            data = yaml.safe_load(handle)
        except yaml.YAMLError as error:
            raise CharacteriseError(f"{path}: not a record ({error})") from None
    if not isinstance(data, dict):
        raise CharacteriseError(f"{path}: not a record")
    return data


def given(cells):
    """The cells in their order, each once."""
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise CharacteriseError(f"{', '.join(repeated)} given twice")
    return list(cells)


def cells_in(runs, views, prefix):
    """The cells of the runs folder's benches named PREFIX + CELL, by name."""
    found = set()
    for view in views:
        folder = os.path.join(runs, view)
        if os.path.isdir(folder):
            found.update(name[len(prefix):] for name in os.listdir(folder)
                         if name.startswith(prefix) and os.path.isdir(os.path.join(folder, name)))
    if not found:
        raise CharacteriseError(f"{runs}: no cell given and no {prefix}CELL run found")
    return sorted(found)


def devices(records, cells):
    """Each cell with its device as the table names it and the pattern of its summed instances."""
    found = []
    for cell in cells:
        kind = load(records, cell).get("kind")
        if kind not in KINDS:
            raise CharacteriseError(f"{cell}: kind {kind} is not characterised, only {' and '.join(KINDS)}")
        words, pattern = KINDS[kind]
        found.append((cell, words.format(cell=cell), pattern))
    return found


def read_runs(runs, cells, views):
    """Figures by (cell, view, corner) for the views that were run."""
    names = [name for name, _, _ in FIGURES]
    results = {}
    errors = []
    for cell in cells:
        for view in views:
            for corner in CORNERS:
                try:
                    results[cell, view, corner] = read_figures(run_log(runs, view, bench(cell), corner), names)
                except CharacteriseError as error:
                    errors.append(str(error))
    if errors:
        raise CharacteriseError("\n".join(errors))
    return results


def table(results, named):
    """A list-table of every figure of each (cell, device) in named, with a column for each view."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 16 20 14 14",
        "",
        "   * - device",
        "     - corner",
        "     - figure",
        "     - schematic",
        "     - extracted",
    ]
    for cell, device in named:
        for corner in CORNERS:
            for name, words, decimals in FIGURES:
                cells = [device, corner, words]
                for view in VIEWS:
                    values = results.get((cell, view, corner))
                    cells.append(f"{values[name]:.{decimals}f}" if values else "not run")
                lines.append(f"   * - {cells[0]}")
                lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def disagreement_pct(admittance, model):
    return abs(admittance - model) / model * 100


def instances(path, pattern):
    """Instances of the schematic netlist whose whole names match pattern."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        found = [line for line in handle if re.match(rf"{pattern}\s", line)]
    if not found:
        raise CharacteriseError(f"{path}: no instance {pattern}")
    return len(found)


def cross_check(runs, cell, device, schematic_devices):
    """Lines of one cell's comparison at tt on the schematic, and whether all agree.

    schematic_devices is the number of devices of the schematic that the
    model run must have found and summed.
    """
    model = read_figures(run_log(runs, "model", model_bench(cell), "tt"), ["devices", *CHECKED])
    if model["devices"] != schematic_devices:
        raise CharacteriseError(f"{model_bench(cell)} summed {model['devices']:g} devices of {device}, "
                                f"the schematic has {schematic_devices}")
    admittance = read_figures(run_log(runs, "schematic", bench(cell), "tt"), CHECKED)
    lines = []
    agree = True
    for name in CHECKED:
        difference = disagreement_pct(admittance[name], model[name])
        verdict = "agrees" if difference <= TOLERANCE_PCT else "DISAGREES"
        agree = agree and difference <= TOLERANCE_PCT
        lines.append(
            f"{device} {name}: admittance {admittance[name]:.6g}, model {model[name]:.6g},"
            f" {difference:.2f} % apart, {verdict} within {TOLERANCE_PCT:g} %"
        )
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the copied run logs")
    parser.add_argument("cells", nargs="*", help="cells in the table's order; by default every char_CELL run")
    parser.add_argument("--views", nargs="+", choices=VIEWS, default=list(VIEWS))
    parser.add_argument("--records", default="records")
    parser.add_argument("--netlists", default=os.path.join("build", "netlist"),
                        help="folder of the schematic netlists, whose devices each model run sums")
    arguments = parser.parse_args(argv)
    out = os.path.join(arguments.runs, "table.rst")
    if os.path.exists(out):
        os.remove(out)
    lines = []
    agree = True
    try:
        cells = given(arguments.cells) if arguments.cells else cells_in(arguments.runs, arguments.views, "char_")
        named = devices(arguments.records, cells)
        results = read_runs(arguments.runs, cells, arguments.views)
        with open(out, "w", encoding="utf-8") as handle:
            handle.write(table(results, [(cell, device) for cell, device, _ in named]))
        print(f"wrote {out}")
        for cell, device, pattern in named:
            count = instances(os.path.join(arguments.netlists, cell + ".spice"), pattern)
            cell_lines, cell_agrees = cross_check(arguments.runs, cell, device, count)
            lines += cell_lines
            agree = agree and cell_agrees
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if not agree:
        print("characterise: admittance and model disagree", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
