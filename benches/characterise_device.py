"""Small-signal admittance of one transistor cell at one corner, run by signoff as a bench command.

Reads the cell's record, records/CELL.yaml, for the kind, the drain current,
the port order and the devices of side A. A common_centroid_pair is
measured on side A and an output_device on its one device, each drain held
at its bias and each gate found by a Newton search to the record's current.
Two ac runs at 100 MHz give the admittance from gate and drain, and the run
prints gate_v, gm_ms, gds_ms, cgs_ff, cgd_ff and cdrain_ff.

With --model the drains take the record's current from ideal sources, a
bounded high-gain loop sets each gate, and the run prints the kit model's
operating-point values behind the same figures, summed over the devices,
with devices, the number it found, gate_v and drain_v. The probes name
schematic devices, so this runs on the schematic only.

signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. The deck and
ngspice's output stay in SIGNOFF_DIR. A failed run, a search that did not
converge, or a missing or unparsed figure ends with exit status 1 and
prints no figure.

Usage: python3 benches/characterise_device.py [--model] CELL
"""
import argparse
import os
import subprocess
import sys

from passive_value import MeasureError, figure, signoff_paths, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from rfprimitives import netlist, records  # noqa: E402
from rfprimitives.cells import kinds  # noqa: E402

RECORDS = os.path.join(ROOT, "records")

FIGURES = ("gate_v", "gm_ms", "gds_ms", "cgs_ff", "cgd_ff", "cdrain_ff")
MODEL_FIGURES = ("devices", "gate_v", "drain_v", "gm_ms", "gds_ms", "cgs_ff", "cgd_ff", "cdrain_ff")

# the driver's bias: each drain at 1.2 V, and M2's source at 0.4 V
DRAIN_V = 1.2
OUTPUT_SOURCE_V = 0.4
# the search's first gate to source voltage
GATE_START_V = 0.6
# the model deck's first guess of the gate to source voltage
NODESET_GATE_V = {"common_centroid_pair": 0.55, "output_device": 0.65}
# the netlist writes every output device as an NMOS
OUTPUT_MODEL = "sg13_lv_nmos"


class Bias:
    """What a deck needs of a record: device, polarity, current, ports, sides, voltages and summed devices.

    A pair's source sits at its body's rail, VSS for an NMOS and VDD for a
    PMOS. An NMOS drain is held at 1.2 V, and a PMOS drain 1.2 V below
    VDD, which follows the corner's supply.
    """

    def __init__(self, record):
        self.cell, self.kind = record["cell"], record["kind"]
        if self.kind == "common_centroid_pair":
            self.model, self.current, self.sides = record["device"], record["side_current"], ("A", "B")
            self.summed = [f"XMA{index}" for index in range(1, len(netlist.pair_cells(record)) + 1)]
            source = 0.0
        elif self.kind == "output_device":
            self.model, self.current, self.sides = OUTPUT_MODEL, record["drain_current"], ("",)
            self.summed = ["XM"]
            source = OUTPUT_SOURCE_V
        else:
            raise MeasureError(f"{self.cell}: kind {self.kind} is not characterised, "
                               "only common_centroid_pair and output_device")
        self.ports = netlist.ports(record)
        self.pmos = self.model == "sg13_lv_pmos"
        if self.pmos:
            self.source = "{vdd}"
            self.drain = f"{{vdd - {DRAIN_V:g}}}"
            self.gate_start = f"{{vdd - {GATE_START_V:g}}}"
            self.gate_nodeset = f"{{vdd - {NODESET_GATE_V[self.kind]:g}}}"
            self.drain_words = f"{DRAIN_V:g} V below VDD"
        else:
            self.source = f"{source:g}"
            self.drain = f"{DRAIN_V:g}"
            self.gate_start = f"{source + GATE_START_V:g}"
            self.gate_nodeset = f"{source + NODESET_GATE_V[self.kind]:g}"
            self.drain_words = f"at {DRAIN_V:g} V"

    def suffix(self, side):
        return "_" + side.lower() if side else ""

    def search_start(self):
        """The first value of the search's variable, the gate voltage or for a PMOS the source to gate."""
        return f"{GATE_START_V:g}" if self.pmos else self.gate_start

    def gate(self, variable):
        """The gate voltage for a value of the search's variable, as a control-block expression."""
        return f"vsource - {variable}" if self.pmos else variable

    def error(self, side):
        """The search's error, which rises with its variable."""
        sign = "" if self.pmos else "-"
        return f"{sign}i(vd{side.lower()}) - idrain"

    def each(self, name):
        return f"each {name}" if len(self.sides) > 1 else f"the {name}"

    def title(self, what):
        side = " side A" if len(self.sides) > 1 else ""
        return f"{self.cell}{side} {what}, at {self.current * 1e3:g} mA{' a side' if side else ''}"

    def supplies(self):
        lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0"]
        if "S" in self.ports:
            lines.append("VS S 0 {vsource}")
        return lines

    def instance(self):
        return f"XDUT {' '.join(self.ports)} {self.cell}"

    def parameters(self, idrain):
        return [idrain, f".param vdrain={self.drain}", f".param vsource={self.source}",
                f".csparam vsource={self.source}"]


def admittance_deck(record, header, netlist_path):
    """The deck of the small-signal admittance at the record's current."""
    bias = Bias(record)
    sides = bias.sides
    first = sides[0]
    suffixes = [bias.suffix(side) for side in sides]
    lines = [
        bias.title("small-signal admittance at 100 MHz")
        + f", found by a Newton search on {bias.each('gate voltage')} with alter",
        f".include {header}",
        f".include {netlist_path}",
        *bias.parameters(f".csparam idrain={bias.current!r}"),
        *bias.supplies(),
        f"* port 1 is G{first} and port 2 is D{first}, each driven by an ideal source",
    ]
    for side in sides:
        ac = " ac 0" if side == first else ""
        dc = "dc " if side == first else ""
        lines.append(f"VG{side} G{side} 0 {dc}{bias.gate_start}{ac}")
    lines.append(f"* {bias.each('drain')} held {bias.drain_words} at every corner")
    for side in sides:
        ac = " ac 0" if side == first else ""
        dc = "dc " if side == first else ""
        lines.append(f"VD{side} D{side} 0 {dc}{{vdrain}}{ac}")
    lines += [bias.instance(), "", ".control", "set num_threads=1", "set numdgt=10", "option reltol=1e-6",
              "* the search state and the figures live in the constants plot, so they outlive each analysis"]
    for name, value in (("gate", bias.search_start()), ("error", "0"), ("last_gate", "0"), ("last_error", "0"),
                        ("next", "0")):
        lines += [f"let {name}{suffix} = {value}" for suffix in suffixes]
    lines += [f"let {name} = 0" for name in ("iteration", "converged", "omega", "y11_imag", "y21_real", "y12_imag",
                                             "y22_real", "y22_imag")]
    if bias.pmos:
        lines.append("* a PMOS searches its source to gate voltage against the current out of its drain")
    lines.append("while (iteration < 40) and (converged = 0)")
    lines += [f"  alter vg{side.lower()} = {bias.gate('gate' + suffix)}" for side, suffix in zip(sides, suffixes)]
    lines.append("  op")
    lines += [f"  let error{suffix} = {bias.error(side)}" for side, suffix in zip(sides, suffixes)]
    lines.append("  destroy all")
    if len(sides) > 1:
        lines.append("  if " + " and ".join(f"(abs(error{suffix}) < 1e-9)" for suffix in suffixes))
    else:
        lines.append("  if abs(error) < 1e-9")
    lines += ["    let converged = 1", "  else"]
    if len(sides) > 1:
        lines.append("    * a side within 1 nA stays put")
    lines.append("    * a flat or falling current, as below threshold, takes a full step toward the target")
    for suffix in suffixes:
        lines += search_step(suffix)
    for name in ("last_gate", "last_error", "gate"):
        value = {"last_gate": "gate", "last_error": "error", "gate": "next"}[name]
        lines += [f"    let {name}{suffix} = {value}{suffix}" for suffix in suffixes]
    lines += ["  end", "  let iteration = iteration + 1", "end", ""]
    gate, drain = f"vg{first.lower()}", f"vd{first.lower()}"
    lines += [
        "if converged = 1",
        "  * currents into the cell are -i(source)",
        f"  alter @{gate}[acmag] = 1",
        f"  alter @{drain}[acmag] = 0",
        "  ac lin 1 100meg 100meg",
        "  let omega = 2 * pi * real(frequency)",
        f"  let y11_imag = imag(-i({gate}))",
        f"  let y21_real = real(-i({drain}))",
        "  destroy all",
        f"  alter @{gate}[acmag] = 0",
        f"  alter @{drain}[acmag] = 1",
        "  ac lin 1 100meg 100meg",
        f"  let y12_imag = imag(-i({gate}))",
        f"  let y22_real = real(-i({drain}))",
        f"  let y22_imag = imag(-i({drain}))",
        "  destroy all",
        "",
        f"  let gate_v = {bias.gate('gate' + suffixes[0])}",
        "  let gm_ms = y21_real * 1e3",
        "  let gds_ms = y22_real * 1e3",
        "  let cgd_ff = -y12_imag / omega * 1e15",
        "  * source and body are both ac ground, so this holds the gate to body capacitance too",
        "  let cgs_ff = y11_imag / omega * 1e15 - cgd_ff",
        "  let cdrain_ff = y22_imag / omega * 1e15",
        *[f"  print {name}" for name in FIGURES],
        "else",
        f'  echo "{bias.cell}: the gate search did not converge in 40 steps"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_step(suffix):
    """One side's next gate: the secant step, or a full step where the current is flat or falling."""
    gate, error, next_gate = "gate" + suffix, "error" + suffix, "next" + suffix
    last_gate, last_error = "last_gate" + suffix, "last_error" + suffix
    return [
        f"    let {next_gate} = {gate}",
        f"    if abs({error}) >= 1e-9",
        "      if iteration = 0",
        f"        let {next_gate} = {gate} + 0.01",
        "      else",
        f"        if ({error} - {last_error}) * ({gate} - {last_gate}) > 1e-6 * ({gate} - {last_gate}) * ({gate} - {last_gate})",
        f"          let {next_gate} = {gate} - {error} * ({gate} - {last_gate}) / ({error} - {last_error})",
        "        else",
        f"          let {next_gate} = {gate} - 0.1 * {error} / abs({error})",
        "        end",
        "      end",
        "      * steps limited to 0.1 V",
        f"      if abs({next_gate} - {gate}) > 0.1",
        f"        let {next_gate} = {gate} + 0.1 * ({next_gate} - {gate}) / abs({next_gate} - {gate})",
        "      end",
        "    end",
    ]


def model_deck(record, header, netlist_path):
    """The deck of the kit model's operating-point values, summed over the devices of side A."""
    bias = Bias(record)
    device = f"@n.xdut.{{$device}}.n{bias.model}"
    lines = [
        bias.title("operating-point values of the kit model summed over its devices")
        + f", {bias.each('gate')} set by a high-gain loop",
        "* schematic only, since extraction renumbers the devices that the probes name",
        f".include {header}",
        f".include {netlist_path}",
        *bias.parameters(f".param idrain={bias.current!r}"),
        *bias.supplies(),
        "VDRAIN DRAIN_REFERENCE 0 {vdrain}",
        f"* {bias.each('drain')} takes {bias.current * 1e3:g} mA from an ideal source, and its gate moves until the drain "
        f"sits {bias.drain_words}",
        "* the gates are bounded, since an unbounded loop also settles with a gate a megavolt below ground",
    ]
    for side in bias.sides:
        # a PMOS drain gives its current to the source, an NMOS drain takes it
        ends = f"D{side} 0" if bias.pmos else f"0 D{side}"
        lines.append(f"ID{side} {ends} {{idrain}}")
    centre = f"{{vsource - {GATE_START_V:g}}}" if bias.pmos else bias.gate_start
    for side in bias.sides:
        lines.append(f"BG{side} G{side} 0 v = {centre} + {GATE_START_V:g} * tanh(1e5 * (v(D{side}) - v(DRAIN_REFERENCE)))")
    guesses = [f"v(G{side})={bias.gate_nodeset}" for side in bias.sides]
    guesses += [f"v(D{side})={bias.drain}" for side in bias.sides]
    lines.append(".nodeset " + " ".join(guesses))
    lines += [
        bias.instance(),
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "option reltol=1e-6",
        "op",
        f"let gate_v = v(g{bias.sides[0].lower()})",
        f"let drain_v = v(d{bias.sides[0].lower()})",
        "* a probe of a device that is not there is an error, and each device with a current is counted",
        "let devices = 0",
        *[f"let {name} = 0" for name in FIGURES[1:]],
        "foreach device " + " ".join(name.lower() for name in bias.summed),
        f"  let gm_device = {device}[gm]",
        "  let devices = devices + (gm_device gt 0)",
        "  let gm_ms = gm_ms + gm_device * 1e3",
        f"  let gds_ms = gds_ms + {device}[gds] * 1e3",
        f"  let cgd_ff = cgd_ff + ({device}[cgd] + {device}[cgdol]) * 1e15",
        f"  let cgs_ff = cgs_ff + ({device}[cgs] + {device}[cgsol] + {device}[cgb]) * 1e15",
        f"  let cdrain_ff = cdrain_ff + ({device}[cdd] + {device}[cgdol] + {device}[cjd]) * 1e15",
        "end",
        "print " + " ".join(MODEL_FIGURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_record(cell, folder=RECORDS):
    path = os.path.join(folder, cell + ".yaml")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        return kinds.read(path)
    except records.RecordError as error:
        raise MeasureError(str(error)) from None


def run(cell, model=False, folder=RECORDS):
    """The figures of one cell at the corner that signoff set."""
    record = read_record(cell, folder)
    # a kind that is not characterised fails before any run
    Bias(record)
    run_folder, header, netlist_path = signoff_paths()
    writer, names, name = ((model_deck, MODEL_FIGURES, f"{cell}_model") if model else
                           (admittance_deck, FIGURES, f"{cell}_admittance"))
    output = simulate(run_folder, name, writer(record, header, netlist_path))
    if "did not converge" in output:
        raise MeasureError(f"{cell}: the gate search did not converge in 40 steps")
    return {figure_name: figure(output, figure_name) for figure_name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", action="store_true", help="the kit model's operating-point values")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.cell, arguments.model)
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"characterise device: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
