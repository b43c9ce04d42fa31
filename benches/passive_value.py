"""Value of one passive array at one corner, run by signoff as a bench command.

A cap_cmim array is measured between TOP and BOTTOM as a two-port at
5.25 GHz, with VSS at ground: the series element is Z = -1 / Y12, so
capacitance_pf is -1 / (w Im Z) and q is -Im Z / Re Z, and the plates'
capacitance to VSS stays out of both. An rppd array is measured at DC with
0.1 V from A to B: resistance_ohm is 0.1 V over the current into B, and
the run fails where the current out of A differs from it, since the path
then leaks to VSS.

signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. The deck and
ngspice's output stay in SIGNOFF_DIR. A failed run, a missing figure or an
unparsed one ends with exit status 1 and prints no figure.

A coil is measured between LA and LB as a two-port at 5.25 GHz with VSS at
ground and a centre tap open: the series element is Z = -1 / Y12, so
inductance_nh is Im Z / w and q is Im Z / Re Z.

Usage: python3 benches/passive_value.py cap|rppd|coil CELL
"""
import math
import os
import re
import subprocess
import sys

FREQUENCY = 5.25e9
VOLTS = 0.1

# a cap_cmim array between TOP and BOTTOM, a coil between LA and LB with any centre tap open
TWO_PORT_DECK = """* {cell} value, two-port at {frequency:g} Hz
.include {header}
.include {netlist}
VTOP {first} 0 dc 0 ac 0
VBOTTOM {second} 0 dc 0 ac 1
VVSS VSS 0 0
XDUT {first} {second} {tap}VSS {cell}
.control
set num_threads=1
set numdgt=10
ac lin 1 {frequency:g} {frequency:g}
let y12 = -i(vtop)
print real(y12) imag(y12)
.endc
.end
"""
PORTS = {"cap": ("TOP", "BOTTOM"), "coil": ("LA", "LB")}

RPPD_DECK = """* {cell} value at DC
.include {header}
.include {netlist}
VA A 0 {volts:g}
VB B 0 0
VVSS VSS 0 0
XDUT A B VSS {cell}
.control
set num_threads=1
set numdgt=10
op
let current_a = -i(va)
let current_b = i(vb)
print current_a current_b
.endc
.end
"""

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class MeasureError(Exception):
    pass


def figure(output, name):
    """The one value ngspice printed under name."""
    found = re.findall(rf"^{re.escape(name)} = {NUMBER}\s*$", output, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name}: printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{name}: {found[0]} is not a number")
    return value


def series_impedance(output, ports):
    """The series element Z = -1 / Y12 of a two-port."""
    real, imag = figure(output, "real(y12)"), figure(output, "imag(y12)")
    if real == 0 and imag == 0:
        raise MeasureError(f"Y12 is zero: {ports} are not coupled")
    return -1 / complex(real, imag)


def lossy(impedance):
    if impedance.real <= 0:
        raise MeasureError("the element has no loss, so Q is undefined")
    return impedance


def cap_figures(output):
    impedance = series_impedance(output, "TOP and BOTTOM")
    if impedance.imag >= 0:
        raise MeasureError(f"the element is not capacitive at {FREQUENCY:g} Hz (Im Z = {impedance.imag:g})")
    lossy(impedance)
    capacitance = -1 / (2 * math.pi * FREQUENCY * impedance.imag)
    return {"capacitance_pf": capacitance * 1e12, "q": -impedance.imag / impedance.real}


def coil_figures(output):
    impedance = series_impedance(output, "LA and LB")
    if impedance.imag <= 0:
        raise MeasureError(f"the element is not inductive at {FREQUENCY:g} Hz (Im Z = {impedance.imag:g})")
    lossy(impedance)
    return {"inductance_nh": impedance.imag / (2 * math.pi * FREQUENCY) * 1e9, "q": impedance.imag / impedance.real}


# the share of the current out of A that may miss B
LEAK = 1e-6


def rppd_figures(output):
    current_a, current = figure(output, "current_a"), figure(output, "current_b")
    if current <= 0:
        raise MeasureError(f"current {current:g} A into B is not positive")
    if abs(current_a - current) > LEAK * abs(current_a):
        raise MeasureError(f"{current_a:g} A leaves A but {current:g} A reaches B")
    return {"resistance_ohm": VOLTS / current}


def signoff_paths():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, each of which must be set."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    values = [os.environ.get(name) for name in names]
    missing = [name for name, value in zip(names, values) if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return values


# lines of ngspice's output that void a run
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error", re.M)


def simulate(folder, name, text):
    """ngspice on a deck written to folder as NAME.sp, its output kept as NAME.log and returned."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w", encoding="utf-8") as handle:
        handle.write(output)
    if result.returncode != 0 or ERROR.search(output):
        raise MeasureError(f"ngspice failed on {deck}")
    return output


def run(kind, cell):
    folder, header, netlist = signoff_paths()
    if kind == "rppd":
        text = RPPD_DECK.format(cell=cell, header=header, netlist=netlist, volts=VOLTS)
    else:
        first, second = PORTS[kind]
        # a centre tap, where the cell has one, is left open through a node of its own
        tap = "LC " if kind == "coil" and tapped(netlist, cell) else ""
        text = TWO_PORT_DECK.format(cell=cell, header=header, netlist=netlist, frequency=FREQUENCY, first=first,
                                    second=second, tap=tap)
    output = simulate(folder, f"{cell}_value", text)
    return {"cap": cap_figures, "rppd": rppd_figures, "coil": coil_figures}[kind](output)


def tapped(netlist, cell):
    """True if the cell's subcircuit has an LC port."""
    with open(netlist, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return "lc" in [word.lower() for word in words[2:] if "=" not in word]
    raise MeasureError(f"{netlist}: no subcircuit {cell}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("cap", "rppd", "coil"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        figures = run(*argv)
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"passive value: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
