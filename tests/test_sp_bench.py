import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import bench_scripts

from rfprimitives.models import inductor_model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases", "sp")
STAND_IN = os.path.join(CASES, "cascode_driver.spice")
COIL_LINES = os.path.join(CASES, "coil_lines.spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
SPICEINIT = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
# MOS, rppd and cap_cmim sections, temperature and supply of the driver's corners
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
           "ff_cold_high": ("mos_ff", "res_bcs", "cap_bcs", -40.0, 1.26)}
# coil_load, as the stand-in and the coil lines place it
COIL = ("inductor2", 10.0, 2.1, 209.48, 2)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error", re.M)


post = bench_scripts.load("sp_post")


# sweeps written as the deck's wrdata writes them

def write_sweep(path, frequency, s):
    header = ["frequency"] + [name for name in post.NAMES for _ in range(2)]
    lines = [" " + " ".join(f"{word:<15}" for word in header)]
    for point, matrix in zip(frequency, s):
        values = [point]
        for number in matrix.reshape(16):
            values += [number.real, number.imag]
        lines.append(" " + " ".join(f"{value:.17e}" for value in values))
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_folder(folder, sweeps):
    folder.mkdir(parents=True, exist_ok=True)
    for name, (frequency, s) in sweeps.items():
        write_sweep(folder / post.SWEEPS[name][0], frequency, s)
    return folder


def printed(folder, capsys):
    """The figures that the script prints for a folder, or its exit status and message on failure."""
    status = post.main([str(folder)])
    output = capsys.readouterr()
    if status:
        assert output.out == ""
        return status, output.err
    values = {}
    for line in output.out.splitlines():
        name, _, number = line.partition(" = ")
        assert name not in values
        values[name] = float(number)
    return values


def two_port(s11, s21, s12, s22, points):
    s = np.zeros((points, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def single_ended(differential, common):
    """Ports INP, INN, OUTP and OUTN at 50 ohm of mixed-mode two-ports at 100 and 25 ohm without mode conversion.

    Bockelman and Eisenstadt: between the positive sides of pairs a and b S = (Sdd + Scc) / 2, and between the
    positive side of one and the negative side of the other S = (Scc - Sdd) / 2.
    """
    s = np.zeros((len(differential), 4, 4), complex)
    for a in range(2):
        for b in range(2):
            d, c = differential[:, a, b], common[:, a, b]
            s[:, 2 * a, 2 * b] = s[:, 2 * a + 1, 2 * b + 1] = (d + c) / 2
            s[:, 2 * a, 2 * b + 1] = s[:, 2 * a + 1, 2 * b] = (c - d) / 2
    return s


def rollett_k(s11, s21, s12, s22):
    """Rollett's K of one two-port, written out apart from the script's."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def grid(name):
    return post.SWEEPS[name][1]


# a driver-like default: gain and match in band, |S12| small, K above 1 everywhere
DEFAULT = {
    "lower_band": ((0.2, 4.0, 0.05, 0.3), (0.6, 0.3, 0.1, 0.6)),
    "upper_band": ((0.25, 4.5, 0.05, 0.3), (0.6, 0.35, 0.1, 0.6)),
    "upper_wide": ((0.5, 0.8, 0.05, 0.5), (0.7, 0.2, 0.1, 0.7)),
    "upper_end": ((0.5, 0.8, 0.05, 0.5), (0.7, 0.2, 0.1, 0.7)),
}


def sweeps(changes=None):
    """Sweeps of the default, with changes {sweep: (differential, common)} of arrays or numbers."""
    result = {}
    for name, (differential, common) in DEFAULT.items():
        points = len(grid(name))
        differential, common = (changes or {}).get(name, (differential, common))
        result[name] = (grid(name), single_ended(two_port(*differential, points), two_port(*common, points)))
    return result


# resistive networks by nodal analysis, ports 1 to 4 at nodes 1 to 4 and ground at node 0

def resistive(resistors, points=1):
    """The 50 ohm S-parameters of a network of resistors (node, node, ohm), reduced to nodes 1 to 4."""
    size = max(max(a, b) for a, b, _ in resistors)
    y = np.zeros((size, size))
    for a, b, ohm in resistors:
        for node, other in ((a, b), (b, a)):
            if node:
                y[node - 1, node - 1] += 1 / ohm
                if other:
                    y[node - 1, other - 1] -= 1 / ohm
    ports, inner = slice(0, 4), slice(4, size)
    reduced = y[ports, ports] - y[ports, inner] @ np.linalg.solve(y[inner, inner], y[inner, ports])
    unit = np.eye(4)
    s = (unit - 50 * reduced) @ np.linalg.inv(unit + 50 * reduced)
    return np.repeat(s[np.newaxis], points, axis=0)


def tee(first, second, ohm_in, ohm_out, ohm_shunt, middle):
    return [(first, middle, ohm_in), (middle, second, ohm_out), (middle, 0, ohm_shunt)]


def z_to_s(z11, z12, z22, reference=50.0):
    """S of a reciprocal two-port from its Z-parameters (Pozar, table 4.2)."""
    denominator = (z11 + reference) * (z22 + reference) - z12 * z12
    return ((z11 - reference) * (z22 + reference) - z12 * z12) / denominator, \
        2 * z12 * reference / denominator, \
        ((z11 + reference) * (z22 - reference) - z12 * z12) / denominator


# the tee of the closed forms: 10 ohm in, 20 ohm out, 200 ohm shunt; 300 ohm across a pair
IN, OUT, SHUNT, ACROSS = 10.0, 20.0, 200.0, 300.0


def tee_z(across=None):
    """Z11, Z12, Z22 of the tee, with a shunt across its input where given (the half of a resistor across a pair)."""
    if across is None:
        return IN + SHUNT, SHUNT, OUT + SHUNT
    loop = across + IN + SHUNT
    return across * (IN + SHUNT) / loop, SHUNT * across / loop, OUT + SHUNT * (IN + across) / loop


def tee_k(across=None):
    """K from the Z-parameters, (2 Re Z11 Re Z22 - Re Z12 Z21) / |Z12 Z21|, all real here."""
    z11, z12, z22 = tee_z(across)
    return (2 * z11 * z22 - z12 * z12) / (z12 * z12)


# K against a hand calculation

def test_tee_k_by_hand():
    # Z11 = 210, Z22 = 220, Z12 = 200: K = (2 * 210 * 220 - 200^2) / 200^2 = 52400 / 40000
    assert tee_k() == pytest.approx(1.31, abs=1e-12)
    # with 150 ohm across the input: Z11 = 150 * 210 / 360, Z12 = 200 * 150 / 360, Z22 = 20 + 200 * 160 / 360
    assert tee_k(150.0) == pytest.approx((2 * 87.5 * (20 + 800 / 9) - (250 / 3) ** 2) / (250 / 3) ** 2, rel=1e-12)


def test_rollett_against_the_z_parameters():
    s11, s21, s22 = z_to_s(*tee_z())
    s = two_port(s11, s21, s21, s22, 1)
    assert post.rollett(s)[0] == pytest.approx(1.31, rel=1e-9)
    # the ports taken the other way round keep K, and a swapped port or a factor of 2 does not
    assert post.rollett(s[:, ::-1, ::-1])[0] == pytest.approx(1.31, rel=1e-9)
    assert abs(post.rollett(two_port(s21, s11, s22, s21, 1))[0] - 1.31) > 0.1
    assert abs(rollett_k(s11, s21, s21, s22) / 2 - 1.31) > 0.1


def test_k_of_two_tees_against_the_hand_calculation(tmp_path, capsys):
    # INP to OUTP and INN to OUTN through equal tees, 300 ohm across INP and INN: the differential half
    # circuit holds 150 ohm across the tee's input, the common-mode half circuit the tee alone
    network = tee(1, 3, IN, OUT, SHUNT, 5) + tee(2, 4, IN, OUT, SHUNT, 6) + [(1, 2, ACROSS)]
    data = {name: (grid(name), resistive(network, len(grid(name)))) for name in post.SWEEPS}
    # the lower run apart from the upper by a shade, as coils at the other bound would be
    data["lower_band"] = (grid("lower_band"), data["lower_band"][1] * 0.999)
    values = printed(write_folder(tmp_path, data), capsys)
    # six digits printed
    assert values["k_min"] == pytest.approx(tee_k(ACROSS / 2), rel=1e-5)
    assert values["k_cm_min"] == pytest.approx(tee_k(), rel=1e-5)
    assert abs(tee_k(ACROSS / 2) / tee_k() - 1) > 0.05


# the mixed-mode conversion against closed forms

def check_two_port(found, s11, s21, s12, s22):
    assert found[0] == pytest.approx(np.array([[s11, s12], [s21, s22]]), abs=1e-12)


def convert(network):
    return post.mixed_mode(np.array([5.25e9]), resistive(network))


def test_two_equal_lines():
    s11, s21, s22 = z_to_s(*tee_z())
    differential, common = convert(tee(1, 3, IN, OUT, SHUNT, 5) + tee(2, 4, IN, OUT, SHUNT, 6))
    check_two_port(differential, s11, s21, s21, s22)
    check_two_port(common, s11, s21, s21, s22)


def test_lines_crossed_between_the_pairs():
    # INP to OUTN and INN to OUTP: the differential transmission changes sign, the common mode keeps it
    s11, s21, s22 = z_to_s(*tee_z())
    differential, common = convert(tee(1, 4, IN, OUT, SHUNT, 5) + tee(2, 3, IN, OUT, SHUNT, 6))
    check_two_port(differential, s11, -s21, -s21, s22)
    check_two_port(common, s11, s21, s21, s22)


@pytest.mark.parametrize("pair", ["input", "output"])
def test_resistor_across_one_pair(pair):
    # the differential half circuit sees half the resistor at that pair at 50 ohm (100 ohm differential),
    # the common mode none of it at 50 ohm (25 ohm for the pair)
    s11, s21, s22 = z_to_s(*tee_z(ACROSS / 2))
    plain = z_to_s(*tee_z())
    if pair == "input":
        network = tee(1, 3, IN, OUT, SHUNT, 5) + tee(2, 4, IN, OUT, SHUNT, 6) + [(1, 2, ACROSS)]
        differential, common = convert(network)
        check_two_port(differential, s11, s21, s21, s22)
        check_two_port(common, plain[0], plain[1], plain[1], plain[2])
    else:
        # the same network with its pairs the other way round: ports 1 and 2 at the tees' outputs
        network = tee(3, 1, IN, OUT, SHUNT, 5) + tee(4, 2, IN, OUT, SHUNT, 6) + [(3, 4, ACROSS)]
        differential, common = convert(network)
        check_two_port(differential, s22, s21, s21, s11)
        check_two_port(common, plain[2], plain[1], plain[1], plain[0])


def test_sides_of_the_input_pair_swapped():
    # INN read as the positive side of the input: Sdd21 changes sign, Sdd11 and the common mode stay
    s11, s21, s22 = z_to_s(*tee_z(ACROSS / 2))
    s = resistive(tee(1, 3, IN, OUT, SHUNT, 5) + tee(2, 4, IN, OUT, SHUNT, 6) + [(1, 2, ACROSS)])
    order = [1, 0, 2, 3]
    differential, common = post.mixed_mode(np.array([5.25e9]), s[:, order][:, :, order])
    check_two_port(differential, s11, -s21, -s21, s22)
    plain = z_to_s(*tee_z())
    check_two_port(common, plain[0], plain[1], plain[1], plain[2])


def test_any_mixed_mode_pair_comes_back():
    generator = np.random.default_rng(7)
    shape = (5, 2, 2)
    differential = 0.5 * (generator.standard_normal(shape) + 1j * generator.standard_normal(shape))
    common = 0.5 * (generator.standard_normal(shape) + 1j * generator.standard_normal(shape))
    found = post.mixed_mode(np.linspace(1e9, 5e9, 5), single_ended(differential, common))
    assert found[0] == pytest.approx(differential, abs=1e-12)
    assert found[1] == pytest.approx(common, abs=1e-12)


# each figure at its least or greatest, from its run

def band_dip(index, value, other):
    values = np.full(21, other)
    values[index] = value
    return values


@pytest.mark.parametrize("index", [0, 20])
def test_gain_least_at_either_end(tmp_path, capsys, index):
    gain = band_dip(index, 3.0, 4.0)
    # the upper run's gain is lower still, and is not the gain's run
    values = printed(write_folder(tmp_path, sweeps({
        "lower_band": ((0.2, gain, 0.05, 0.3), DEFAULT["lower_band"][1]),
        "upper_band": ((0.25, 2.0, 0.05, 0.3), DEFAULT["upper_band"][1])})), capsys)
    assert values["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-5)
    assert values["gain_ghz"] == pytest.approx(grid("lower_band")[index] / 1e9)


@pytest.mark.parametrize("index", [0, 20])
def test_reflection_greatest_at_either_end(tmp_path, capsys, index):
    reflection = band_dip(index, 0.4, 0.25)
    # the lower run reflects more, and is not the reflection's run
    values = printed(write_folder(tmp_path, sweeps({
        "lower_band": ((0.6, 4.0, 0.05, 0.3), DEFAULT["lower_band"][1]),
        "upper_band": ((reflection, 4.5, 0.05, 0.3), DEFAULT["upper_band"][1])})), capsys)
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-5)
    assert values["s11_ghz"] == pytest.approx(grid("upper_band")[index] / 1e9)


def wide_changes(mode, where):
    """K of the chosen mode dipping at 0.1 GHz, at 20 GHz or in band, |S12| raised to 0.3 at that point."""
    changes = {}
    for name, index in (("upper_wide", 0), ("upper_end", 0), ("upper_band", 10)):
        differential, common = DEFAULT[name]
        if name == where:
            chosen = differential if mode == "differential" else common
            feedback = np.full(len(grid(name)), chosen[2])
            feedback[index] = 0.3
            chosen = (chosen[0], chosen[1], feedback, chosen[3])
            differential, common = (chosen, common) if mode == "differential" else (differential, chosen)
        changes[name] = (differential, common)
    return changes


def least_k(mode):
    """The least K of a mode over the default's stability sweeps, 0 differential and 1 common."""
    return min(rollett_k(*DEFAULT[name][mode]) for name in post.STABILITY_SWEEPS)


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("where, index", [("upper_wide", 0), ("upper_end", 0), ("upper_band", 10)])
def test_k_least_at_either_end_and_in_band(tmp_path, capsys, mode, where, index):
    values = printed(write_folder(tmp_path, sweeps(wide_changes(("differential", "common")[mode], where))), capsys)
    reflection, transmission, _, output = DEFAULT[where][mode]
    dip = rollett_k(reflection, transmission, 0.3, output)
    assert dip < 0.9 * least_k(mode)
    figure, other = (("k_min", "k_cm_min"), ("k_cm_min", "k_min"))[mode]
    assert values[figure] == pytest.approx(dip, rel=1e-5)
    assert values[figure + "_ghz"] == pytest.approx(grid(where)[index] / 1e9)
    # the other mode keeps its own least
    assert values[other] == pytest.approx(least_k(1 - mode), rel=1e-5)


def test_k_of_the_lower_run_is_not_taken(tmp_path, capsys):
    values = printed(write_folder(tmp_path, sweeps({
        "lower_band": ((0.2, 4.0, 0.3, 0.3), (0.6, 0.3, 0.3, 0.6))})), capsys)
    assert rollett_k(0.2, 4.0, 0.3, 0.3) < 0.9 * least_k(0) and rollett_k(0.6, 0.3, 0.3, 0.6) < 0.9 * least_k(1)
    assert values["k_min"] == pytest.approx(least_k(0), rel=1e-5)
    assert values["k_cm_min"] == pytest.approx(least_k(1), rel=1e-5)


# missing and garbled sweeps

def rewrite(path, change):
    path.write_text(change(path.read_text(encoding="utf-8")), encoding="utf-8")


def drop_last_row(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


def garble_value(value):
    def change(text):
        lines = text.splitlines()
        words = lines[5].split()
        words[7] = value
        lines[5] = " ".join(words)
        return "\n".join(lines) + "\n"
    return change


@pytest.mark.parametrize("sweep, change, reason", [
    ("lower_band", None, "No such file"),
    ("upper_band", None, "No such file"),
    ("upper_wide", None, "No such file"),
    ("upper_end", None, "No such file"),
    ("lower_band", lambda text: "", "the header is not"),
    ("upper_band", lambda text: text.splitlines()[0] + "\n", "no points"),
    ("upper_band", lambda text: text.replace("S_1_2", "S_2_1", 2), "the header is not"),
    ("upper_wide", lambda text: text.replace("S_4_4", "", 2), "the header is not"),
    ("lower_band", garble_value("1.0e-01x"), "line 6: not a number"),
    ("upper_band", garble_value("nan"), "line 6: a value is not finite"),
    ("upper_wide", garble_value("-inf"), "line 6: a value is not finite"),
    ("upper_end", lambda text: text.rstrip("\n").rsplit(" ", 1)[0] + "\n", "line 2: 32 columns, not 33"),
    ("lower_band", drop_last_row, "20 points from 5.15e+09 to 5.34e+09 Hz, not the 21"),
    ("upper_band", lambda text: text + text.splitlines()[-1] + "\n", "22 points"),
    ("lower_band", lambda text: "\x00\xff" + text, "the header is not"),
])
def test_missing_or_garbled_sweep_fails(tmp_path, capsys, sweep, change, reason):
    folder = write_folder(tmp_path, sweeps())
    path = folder / post.SWEEPS[sweep][0]
    if change is None:
        path.unlink()
    else:
        rewrite(path, change)
    status, message = printed(folder, capsys)
    assert status == 1
    assert reason in message and post.SWEEPS[sweep][0] in message


def test_unreadable_bytes_fail(tmp_path, capsys):
    folder = write_folder(tmp_path, sweeps())
    (folder / post.SWEEPS["upper_end"][0]).write_bytes(b"\xff\xfe frequency\n")
    status, message = printed(folder, capsys)
    assert status == 1 and "sp_upper_end.txt" in message


@pytest.mark.parametrize("sweep, frequency", [
    ("lower_band", 5.15e9 + 10e6 * np.arange(21) + 1e6),
    ("upper_band", np.linspace(5.1e9, 5.4e9, 21)),
    ("upper_wide", 100e6 * 10 ** (np.arange(201) / 86)),
    ("upper_wide", np.geomspace(100e6, 20e9, 201)),
    ("upper_end", np.array([19.9e9])),
])
def test_another_grid_fails(tmp_path, capsys, sweep, frequency):
    data = sweeps()
    data[sweep] = (frequency, data[sweep][1][:len(frequency)])
    status, message = printed(write_folder(tmp_path, data), capsys)
    assert status == 1 and "not the" in message and post.SWEEPS[sweep][0] in message


@pytest.mark.parametrize("shift, fails", [(0.5e-6, False), (2e-6, True), (-2e-6, True)])
def test_grid_tolerance(tmp_path, capsys, shift, fails):
    data = sweeps()
    data["upper_wide"] = (grid("upper_wide") * (1 + shift), data["upper_wide"][1])
    result = printed(write_folder(tmp_path, data), capsys)
    assert isinstance(result, tuple) is fails


@pytest.mark.parametrize("change, fails", [(0.0, True), (0.5e-6, True), (2e-6, False)])
def test_runs_at_the_two_bounds_must_differ(tmp_path, capsys, change, fails):
    data = sweeps()
    frequency, upper = data["upper_band"]
    lower = upper.copy()
    lower[7, 2, 0] = upper[7, 2, 0] * (1 + change / abs(upper[7, 2, 0]))
    data["lower_band"] = (frequency, lower)
    result = printed(write_folder(tmp_path, data), capsys)
    if fails:
        assert result[0] == 1 and "the upper-Q run equals the lower-Q run" in result[1]
    else:
        assert "gain_db" in result


def test_zero_feedback_fails(tmp_path, capsys):
    status, message = printed(write_folder(tmp_path, sweeps({"upper_end": (DEFAULT["upper_end"][0],
                                                                           (0.7, 0.0, 0.0, 0.7))})), capsys)
    assert status == 1 and "K is undefined" in message


def test_no_transmission_fails(tmp_path, capsys):
    # a gain of minus infinity dB is no figure
    status, message = printed(write_folder(tmp_path, sweeps({"lower_band": ((0.2, 0.0, 0.05, 0.3),
                                                                           DEFAULT["lower_band"][1])})), capsys)
    assert status == 1 and "gain_db: a value is not finite" in message


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main([]) == 1
    assert "SIGNOFF_DIR not set" in capsys.readouterr().err
    assert post.main(["a", "b"]) == 2


def test_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_folder(tmp_path, sweeps())))
    assert post.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain_db", "gain_ghz", "s11_db", "s11_ghz", "k_min", "k_min_ghz", "k_cm_min", "k_cm_min_ghz"]


# the deck and the script agree

def deck_lines(name="sp.sp"):
    with open(os.path.join(BENCHES, name), encoding="utf-8") as handle:
        return [line.strip() for line in handle]


def ngspice_grid(words):
    """The frequencies of an ngspice lin or dec sweep."""
    kind, count, start, stop = words[0], int(words[1]), float(words[2]), float(words[3])
    if kind == "lin":
        return np.linspace(start, stop, count) if count > 1 else np.array([start])
    points = int(math.floor(count * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(points) / count)


def test_deck_writes_the_sweeps_that_the_script_reads():
    lines = deck_lines()
    sweeps_run, written, bound = [], [], None
    for line in lines:
        words = line.split()
        if line.startswith("alterparam inductor2 upper_q="):
            bound = "upper" if line.endswith("=1") else "lower"
        elif words[:1] == ["sp"]:
            sweeps_run.append((bound, ngspice_grid(words[1:])))
        elif words[:1] == ["wrdata"]:
            assert words[2:] == post.NAMES
            written.append(words[1])
    assert len(sweeps_run) == len(written) == len(post.SWEEPS)
    for (bound, frequencies), file, (name, (expected_file, expected)) in zip(sweeps_run, written,
                                                                             post.SWEEPS.items()):
        assert (file, bound) == (expected_file, name.split("_")[0])
        assert frequencies == pytest.approx(expected, rel=1e-12)
    # 0.1 to 20 GHz, 201 log points, the end, and 21 in band
    assert grid("upper_wide")[[0, -1]] == pytest.approx([100e6, 19.899e9], rel=1e-4)
    assert grid("lower_band")[[0, -1]] == pytest.approx([5.15e9, 5.35e9], rel=1e-12)


def test_deck_ports_supply_and_reference():
    lines = deck_lines()
    assert not lines[0].startswith("*") and not lines[0].startswith(".")
    assert "XDUT INP INN OUTP OUTN IBIAS VDD VSS cascode_driver" in lines
    assert "VVDD VDD 0 {vdd}" in lines and "IREF VDD IBIAS {ibias}" in lines and ".param ibias=0.25m" in lines
    for number, pin in enumerate(post.PORTS, 1):
        assert f"V{pin} {pin} 0 dc 0 ac 1 portnum {number} z0 50" in lines
    assert ".include $ROOT/build/couplings/cascode_driver.spice" in lines
    assert "set num_threads=1" in lines
    # both coil cells switched before each run
    assert [line for line in lines if line.startswith("alterparam")] == [
        "alterparam inductor2 upper_q=0", "alterparam inductor3 upper_q=0",
        "alterparam inductor2 upper_q=1", "alterparam inductor3 upper_q=1"]


# ngspice runs of the decks, as signoff runs them

def run_deck(folder, deck, netlist, corner="tt", couplings=""):
    """The deck after a corner's header, the coil models and the netlist, with $ROOT at a scratch root."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    if not os.path.isdir(MODELS):
        raise AssertionError(f"{MODELS}: kit models not found")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    root = folder / "root"
    (root / "build" / "couplings").mkdir(parents=True, exist_ok=True)
    (root / "build" / "couplings" / "cascode_driver.spice").write_text("* test coupling lines\n" + couplings,
                                                                       encoding="utf-8")
    (folder / "inductors.lib").write_text(inductor_model.spice_library(), encoding="utf-8")
    mos, res, cap, temperature, vdd = CORNERS[corner]
    with open(os.path.join(BENCHES, deck), encoding="utf-8") as handle:
        title, body = handle.read().split("\n", 1)
    header = [title, f".lib {MODELS}/cornerMOSlv.lib {mos}", f".lib {MODELS}/cornerRES.lib {res}",
              f".lib {MODELS}/cornerCAP.lib {cap}", f".temp {temperature}", f".param vdd={vdd}",
              ".include inductors.lib", f".include {netlist}"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body.replace("$ROOT", str(root)), encoding="utf-8")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output, encoding="utf-8")
    assert result.returncode == 0 and not ERROR.search(output), output
    return output


def scalars(output):
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.fixture(scope="module")
def stand_in_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in_tt")
    run_deck(folder, "sp.sp", STAND_IN)
    return folder


def test_stand_in_is_an_amplifier(stand_in_tt, capsys):
    values = printed(stand_in_tt, capsys)
    assert 10 < values["gain_db"] < 20 and values["s11_db"] < -10 and values["k_min"] > 1
    assert values["k_cm_min"] > 1


@pytest.fixture(scope="module")
def ac_tt(tmp_path_factory):
    return scalars(run_deck(tmp_path_factory.mktemp("ac_tt"), "sp_ac.sp", STAND_IN))


@pytest.mark.parametrize("bound", ["lower", "upper"])
def test_ac_deck_against_sp_deck(stand_in_tt, ac_tt, bound):
    ac = ac_tt
    frequency, s = post.read_sweep(str(stand_in_tt / post.SWEEPS[f"{bound}_band"][0]), post.BAND)
    differential, _ = post.mixed_mode(frequency, s)
    index = int(np.argmin(np.abs(frequency - 5.25e9)))
    assert frequency[index] == 5.25e9
    for name, found in (("sdd21", differential[index, 1, 0]), ("sdd11", differential[index, 0, 0])):
        expected = complex(ac[f"{name}_{bound}_real"], ac[f"{name}_{bound}_imag"])
        assert abs(20 * math.log10(abs(found) / abs(expected))) < 0.1
        assert abs(math.degrees(cmath.phase(found / expected))) < 1.0


def series_impedance(two_port_s):
    """Z of a series element between 50 ohm ports of each half circuit, from S21 = 100 / (100 + Z)."""
    return 100 * (1 - two_port_s[:, 1, 0]) / two_port_s[:, 1, 0]


@pytest.mark.parametrize("corner", ["tt", "ff_cold_high"])
@pytest.mark.parametrize("given", ["", " upper_q=0", " upper_q=1"])
def test_each_run_takes_its_q_bound(tmp_path, corner, given):
    # the coils' resistance in each run is the model's at that bound and temperature, whatever the instance gives
    netlist = tmp_path / "coils.spice"
    with open(COIL_LINES, encoding="utf-8") as handle:
        netlist.write_text(handle.read().replace("shunt=0", "shunt=0" + given), encoding="utf-8")
    run_deck(tmp_path, "sp.sp", netlist, corner)
    temperature = CORNERS[corner][3]
    for bound in ("lower", "upper"):
        frequency, s = post.read_sweep(str(tmp_path / post.SWEEPS[f"{bound}_band"][0]), post.BAND)
        resistance = series_impedance(post.mixed_mode(frequency, s)[0]).real
        expected = inductor_model.resistance_ohm(*COIL, temperature_c=temperature, q_bound=bound)
        assert resistance == pytest.approx(np.full(21, expected), rel=1e-4)
    lower = inductor_model.resistance_ohm(*COIL, temperature_c=temperature, q_bound="lower")
    assert expected < 0.8 * lower


def test_coupling_lines_reach_the_coils(tmp_path):
    # k = 0.1 from LA to LB of both coils: the differential half circuit sees L - M, the common mode L + M
    run_deck(tmp_path, "sp.sp", COIL_LINES, couplings="K_XLP_XLN L.XDUT.XLP.LS L.XDUT.XLN.LS 0.1\n")
    frequency, s = post.read_sweep(str(tmp_path / post.SWEEPS["lower_band"][0]), post.BAND)
    differential, common = post.mixed_mode(frequency, s)
    inductance = inductor_model.inductance_h(*COIL)
    omega = 2 * math.pi * frequency
    assert series_impedance(differential).imag / omega == pytest.approx(np.full(21, 0.9 * inductance), rel=1e-4)
    assert series_impedance(common).imag / omega == pytest.approx(np.full(21, 1.1 * inductance), rel=1e-4)


# the bench in signoff, on a scratch project whose schematic is the stand-in

SCRATCH_CONFIG = """include = "signoff/cascode_driver.limits.toml"
name = "scratch"

[library]
cells = ["cascode_driver"]
layout = ""
schematic = "standin/{cell}.spice"

[[cell]]
name = "cascode_driver"
ports = "INP INN OUTP OUTN IBIAS VDD VSS"

[spice]
include = ["build/models/inductors.lib"]

[[bench]]
name = "sp"
deck = "benches/sp.sp"
post = "\\"$PYTHON_EXE\\" benches/sp_post.py"
"""


def signoff_sim(project, netlist, corner=None):
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not installed")
    for folder in ("signoff", "benches", "standin", "build/models", "build/couplings"):
        (project / folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "signoff", "cascode_driver.limits.toml"), project / "signoff")
    (project / "signoff" / "scratch.toml").write_text(SCRATCH_CONFIG, encoding="utf-8")
    for name in ("sp.sp", "sp_post.py"):
        shutil.copy(os.path.join(BENCHES, name), project / "benches")
    shutil.copy(netlist, project / "standin" / "cascode_driver.spice")
    (project / "build" / "models" / "inductors.lib").write_text(inductor_model.spice_library(), encoding="utf-8")
    (project / "build" / "couplings" / "cascode_driver.spice").write_text("* no coupling lines\n", encoding="utf-8")
    command = ["signoff", "sim", "signoff/scratch.toml", "sp", "--schematic"] + (["--corner", corner] if corner else [])
    environment = dict(os.environ, PYTHON_EXE=sys.executable)
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600, env=environment)
    return result.returncode, result.stdout + result.stderr


def test_bench_in_signoff(tmp_path, stand_in_tt, capsys):
    status, output = signoff_sim(tmp_path, STAND_IN)
    assert status == 0, output
    runs = dict(re.findall(r"^sp (\w+): (.*)$", output, re.M))
    assert sorted(runs) == ["ff_cold_high", "ss_hot_low", "tt"], output
    values = {corner: dict((name, float(number)) for name, number in re.findall(r"(\w+)=(\S+?)(?:,|$)", text))
              for corner, text in runs.items()}
    # the figures at tt are the direct run's, which signoff prints to five digits
    direct = printed(stand_in_tt, capsys)
    for name in ("gain_db", "s11_db", "k_min", "k_cm_min"):
        assert values["tt"][name] == pytest.approx(direct[name], rel=1e-4)
    # the cold corner with the cold upper-Q coils reflects most and is least stable
    assert max(values, key=lambda corner: values[corner]["s11_db"]) == "ff_cold_high"
    assert min(values, key=lambda corner: values[corner]["k_min"]) == "ff_cold_high"
    for row in ("gain", "s11", "stability_k", "stability_k_common_mode"):
        assert re.search(rf"^row {row}, met on the schematic", output, re.M), output


def test_bench_in_signoff_without_coils_fails(tmp_path):
    # a netlist whose coils are not the model's gives equal runs, which the script refuses
    netlist = tmp_path / "bare.spice"
    with open(STAND_IN, encoding="utf-8") as handle:
        netlist.write_text(re.sub(r"inductor2 w=\S+ s=\S+ d=\S+ nr_r=2", "bare_coil", handle.read())
                           + ".subckt bare_coil LA LB SUB\nL1 LA LB 1.5n\n.ends bare_coil\n", encoding="utf-8")
    status, output = signoff_sim(tmp_path / "project", netlist, "tt")
    assert status != 0
    assert "the upper-Q run equals the lower-Q run" in output, output
    assert not re.search(r"^row gain, met", output, re.M), output
