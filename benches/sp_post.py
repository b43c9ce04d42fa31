"""Figures of the driver's sp bench, run by signoff after each run of benches/sp.sp.

The deck writes the four-port S-parameters of each sweep with wrdata into
SIGNOFF_DIR, ports 1 to 4 being INP, INN, OUTP and OUTN at 50 ohm. Each
sweep is turned into mixed-mode parameters with scikit-rf, the pairs (INP,
INN) and (OUTP, OUTN) at 100 ohm differential and 25 ohm common mode, and
the script prints

  gain_db    least 20 log10 |Sdd21| over 5.15 to 5.35 GHz, coils at the lower Q bound
  s11_db     greatest 20 log10 |Sdd11| over the same band, coils at the upper Q bound
  k_min      least Rollett K of the differential two-port over 0.1 to 20 GHz, upper Q bound
  k_cm_min   the same for the common-mode two-port

each with the frequency at which it falls. A missing or garbled sweep, a
frequency grid other than the deck's, a value that is not finite, or a
second run that equals the first (the coils then never took the upper Q
bound) ends with exit status 1 and prints no figure.

Usage: "$PYTHON_EXE" benches/sp_post.py [FOLDER]   (SIGNOFF_DIR when no folder is given)
"""
import math
import os
import sys

import numpy as np
import skrf

PORTS = ("INP", "INN", "OUTP", "OUTN")
NAMES = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
DIFFERENTIAL_OHM = 100.0
COMMON_OHM = 25.0

BAND = 5.15e9 + 10e6 * np.arange(21)
# ngspice's dec sweep: 87 points a decade from 0.1 GHz, the last at 19.90 GHz
WIDE = 100e6 * 10 ** (np.arange(201) / 87)
END = np.array([20e9])
# each sweep's file in SIGNOFF_DIR and its grid, in the deck's order
SWEEPS = {
    "lower_band": ("sp_lower_band.txt", BAND),
    "upper_band": ("sp_upper_band.txt", BAND),
    "upper_wide": ("sp_upper_wide.txt", WIDE),
    "upper_end": ("sp_upper_end.txt", END),
}
# the sweeps over which K is taken, 0.1 to 20 GHz
STABILITY_SWEEPS = ("upper_wide", "upper_end", "upper_band")
# each figure and the name of its frequency
PRINTED = (("gain_db", "gain_ghz"), ("s11_db", "s11_ghz"), ("k_min", "k_min_ghz"), ("k_cm_min", "k_cm_min_ghz"))
# wrdata writes nine significant digits
GRID_TOLERANCE = 1e-6
# least change of any |S| in band between the two runs
BOUND_CHANGE = 1e-6


class SweepError(Exception):
    pass


def read_sweep(path, grid):
    """Frequencies and S-parameters, shape (points, 4, 4), of one wrdata file on the given grid."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    header = ["frequency"] + [name for name in NAMES for _ in range(2)]
    if not lines or lines[0] != header:
        raise SweepError(f"{path}: the header is not frequency and S_1_1 to S_4_4, real and imaginary")
    if len(lines) == 1:
        raise SweepError(f"{path}: no points")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise SweepError(f"{path}, line {number}: {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    table = np.array(rows)
    frequency = table[:, 0]
    if len(frequency) != len(grid) or not np.allclose(frequency, grid, rtol=GRID_TOLERANCE, atol=0):
        raise SweepError(f"{path}: {len(frequency)} points from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                         f"not the {len(grid)} from {grid[0]:.6g} to {grid[-1]:.6g} Hz of the deck")
    s = (table[:, 1::2] + 1j * table[:, 2::2]).reshape(-1, 4, 4)
    return frequency, s


def mixed_mode(frequency, s):
    """The differential and the common-mode two-port, each of shape (points, 2, 2).

    Ports 1 and 2 form the input pair and 3 and 4 the output pair, the first
    of each pair being its positive side.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    network.se2gmm(p=2, z0_mm=np.array([DIFFERENTIAL_OHM, DIFFERENTIAL_OHM, COMMON_OHM, COMMON_OHM]))
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]


def rollett(s):
    """Rollett's K of two-ports of shape (points, 2, 2)."""
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise SweepError("S12 S21 is zero, so K is undefined")
    return (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def extreme(values, frequency, name, greatest=False):
    """(the least or greatest value, its frequency in GHz), finite or refused."""
    if len(values) == 0:
        raise SweepError(f"{name}: no points")
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{name}: a value is not finite")
    index = int(np.argmax(values) if greatest else np.argmin(values))
    return float(values[index]), float(frequency[index]) / 1e9


def figures(sweeps):
    """The printed figures from {sweep name: (frequency, s)}, each sweep of SWEEPS."""
    missing = [name for name in SWEEPS if name not in sweeps]
    if missing:
        raise SweepError(f"no sweep {', '.join(missing)}")
    lower, upper = sweeps["lower_band"][1], sweeps["upper_band"][1]
    if np.max(np.abs(np.abs(lower) - np.abs(upper))) < BOUND_CHANGE:
        raise SweepError("the upper-Q run equals the lower-Q run, so the coils did not take the Q bound")
    modes = {name: (frequency, *mixed_mode(frequency, s)) for name, (frequency, s) in sweeps.items()}
    frequency, differential, _ = modes["lower_band"]
    gain = extreme(decibels(differential[:, 1, 0]), frequency, "gain_db")
    frequency, differential, _ = modes["upper_band"]
    reflection = extreme(decibels(differential[:, 0, 0]), frequency, "s11_db", greatest=True)
    frequency = np.concatenate([modes[name][0] for name in STABILITY_SWEEPS])
    stability = extreme(np.concatenate([rollett(modes[name][1]) for name in STABILITY_SWEEPS]), frequency, "k_min")
    common = extreme(np.concatenate([rollett(modes[name][2]) for name in STABILITY_SWEEPS]), frequency, "k_cm_min")
    result = {}
    for (name, where), (value, at) in zip(PRINTED, (gain, reflection, stability, common)):
        result[name], result[where] = value, at
    return result


def read_folder(folder):
    return {name: read_sweep(os.path.join(folder, file), grid) for name, (file, grid) in SWEEPS.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sp post: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    try:
        result = figures(read_folder(folder))
    except SweepError as error:
        print(f"sp post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
