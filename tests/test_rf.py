"""Tests of perwa.rf on small resistor decks run in ngspice."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perwa import rf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Pad values as written in the decks
SERIES = 50 / 3
SHUNT = 200 / 3
LOAD_CAPACITANCE = 100e-15

# Delay and series resistor of tests/cases/rf_delay_line.sp
LINE_DELAY_PS = 150.0
LINE_SERIES = 10.0


def run_deck(name, directory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    shutil.copy(CASES / name, directory)
    result = subprocess.run([ngspice, "-b", name], cwd=directory, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def run_cli(*arguments, directory=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", "perwa.rf", *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def printed_figures(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def pad_abcd(frequency, load_capacitance=0.0):
    """ABCD matrix of the T pad, with an optional capacitor at the output."""
    series = np.array([[1, SERIES], [0, 1]])
    shunt = np.array([[1, 0], [1 / SHUNT, 1]])
    load = np.array([[1, 0], [2j * np.pi * frequency * load_capacitance, 1]])
    return series @ shunt @ series @ load


def pad_s21(frequency, load_capacitance=0.0):
    (a, b), (c, d) = pad_abcd(frequency, load_capacitance)
    return 2 / (a + b / rf.Z0 + c * rf.Z0 + d)


def pad_s11(frequency, load_capacitance=0.0):
    (a, b), (c, d) = pad_abcd(frequency, load_capacitance)
    return (a + b / rf.Z0 - c * rf.Z0 - d) / (a + b / rf.Z0 + c * rf.Z0 + d)


def code8(directory):
    port1 = rf.read_table(rf.sp_file(directory, 8, 1), rf.SP_VECTORS, complex_values=True)
    port2 = rf.read_table(rf.sp_file(directory, 8, 2), rf.SP_VECTORS, complex_values=True)
    return port1, port2


def drop_line(path, prefix):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [prefix]]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))


# Simulated decks

def test_termination_is_matched(tmp_path):
    run_deck("rf_termination.sp", tmp_path)
    s = rf.s_parameters(*code8(tmp_path))
    assert np.max(rf.db(s[:, 0, 0])) < -40


def test_pad_s21_matches_resistors(tmp_path):
    run_deck("rf_pad.sp", tmp_path)
    s = rf.s_parameters(*code8(tmp_path))
    expected = rf.db(pad_s21(1e9))
    assert abs(expected + 6.0206) < 1e-3
    assert np.max(np.abs(rf.db(s[:, 1, 0]) - expected)) < 0.01
    assert np.max(np.abs(rf.db(s[:, 0, 1]) - expected)) < 0.01


def test_pad_stability_matches_hand_values(tmp_path):
    run_deck("rf_pad.sp", tmp_path)
    k, delta = rf.stability(rf.s_parameters(*code8(tmp_path)))
    assert np.allclose(k, 2.125, rtol=1e-6)
    assert np.allclose(delta, 0.25, rtol=1e-6)


def test_pad_noise_figure(tmp_path):
    run_deck("rf_pad_noise.sp", tmp_path)
    table = rf.read_table(tmp_path / rf.NOISE_FILE, rf.NOISE_VECTORS, complex_values=False)
    nf = rf.noise_figure_db(table.vectors["inoise_spectrum"])
    assert np.max(np.abs(nf - 6.02)) < 0.01
    assert np.max(np.abs(nf + rf.db(pad_s21(1e9)))) < 0.01

    result = run_cli("noise", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(printed_figures(result.stdout)["nf_max_db"] - 6.02) < 0.01


def test_cli_sp_figures(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    result = run_cli("sp", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert list(figures) == ["s21_min_db", "s21_6g5_db", "s11_max_db", "s22_max_db",
                             "s12_max_db", "k_min", "delta_max", "s21_ripple_db",
                             "group_delay_6g5_ps", "group_delay_variation_ps", "band_delay_ps"]
    expected = rf.db(pad_s21(6.5e9, LOAD_CAPACITANCE))
    assert abs(figures["s21_6g5_db"] - expected) < 0.01
    assert abs(figures["s21_min_db"] - rf.db(pad_s21(9.5e9, LOAD_CAPACITANCE))) < 0.01


def test_cli_refuses_infinite_figure(tmp_path):
    run_deck("rf_pad.sp", tmp_path)
    result = run_cli("sp", directory=tmp_path)
    assert result.returncode != 0
    assert "s11_max_db is not a finite number" in result.stderr
    assert result.stdout == ""


# One code of an sp run

def test_code_figures_of_loaded_pad(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    figures = rf.code_figures(tmp_path, 15)
    port1, _ = code8(tmp_path)
    band = rf.in_band(port1.frequency, *rf.BAND)
    expected_s11 = max(rf.db(pad_s11(frequency, LOAD_CAPACITANCE)) for frequency in port1.frequency[band])
    assert abs(figures["s21_min_db"] - rf.db(pad_s21(9.5e9, LOAD_CAPACITANCE))) < 0.01
    assert abs(figures["s11_max_db"] - expected_s11) < 0.01


def test_code_figures_stability_of_pad(tmp_path):
    run_deck("rf_pad.sp", tmp_path)
    figures = rf.code_figures(tmp_path, 0)
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-6)


def test_code_figures_need_both_ports_of_their_code(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    (tmp_path / "sp_code15_port2.txt").unlink()
    assert rf.code_figures(tmp_path, 0)["k_min"] > 1
    with pytest.raises(rf.RfError, match="sp_code15_port2.txt: file not found"):
        rf.code_figures(tmp_path, 15)
    with pytest.raises(rf.RfError, match="sp_code4_port1.txt: file not found"):
        rf.code_figures(tmp_path, 4)


# Bad data

def test_swapped_ports(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    port1 = tmp_path / "sp_code8_port1.txt"
    port2 = tmp_path / "sp_code8_port2.txt"
    data1 = port1.read_text()
    port1.write_text(port2.read_text())
    port2.write_text(data1)

    with pytest.raises(rf.RfError, match="swapped"):
        rf.s_parameters(*code8(tmp_path))
    result = run_cli("sp", str(tmp_path))
    assert result.returncode != 0
    assert "swapped" in result.stderr


def test_undriven_port(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    port1, port2 = code8(tmp_path)
    port2.vectors["v(p2)"] = np.zeros_like(port2.vectors["v(p2)"])
    with pytest.raises(rf.RfError, match="undriven"):
        rf.s_parameters(port1, port2)


def test_missing_run_file(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    (tmp_path / "sp_code15_port2.txt").unlink()

    with pytest.raises(rf.RfError, match="not found"):
        rf.read_table(rf.sp_file(tmp_path, 15, 2), rf.SP_VECTORS, complex_values=True)
    result = run_cli("sp", str(tmp_path))
    assert result.returncode != 0
    assert "sp_code15_port2.txt: file not found" in result.stderr
    assert result.stdout == ""


def test_missing_frequency_point(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    for port in (1, 2):
        drop_line(tmp_path / f"sp_code8_port{port}.txt", "6.50000000e+09")
    port1, port2 = code8(tmp_path)
    with pytest.raises(rf.RfError, match="no frequency point at 6.5e"):
        rf.point_index(port1.frequency, 6.5e9)

    result = run_cli("sp", str(tmp_path))
    assert result.returncode != 0
    assert "sp_code8_port1.txt: no frequency point at 6.5e+09 Hz" in result.stderr


def test_missing_band_end_in_noise(tmp_path):
    run_deck("rf_pad_noise.sp", tmp_path)
    drop_line(tmp_path / rf.NOISE_FILE, "9.50000000e+09")
    result = run_cli("noise", str(tmp_path))
    assert result.returncode != 0
    assert "noise.txt: no frequency point at 9.5e+09 Hz" in result.stderr


def test_mismatched_frequency_lists(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    port1, port2 = code8(tmp_path)
    port2.frequency = port2.frequency * (1 + 1e-3)
    with pytest.raises(rf.RfError, match="frequency lists differ"):
        rf.s_parameters(port1, port2)


@pytest.mark.parametrize("old, new, message", [
    ("2.50000000e-01", "2.5000000oe-01", "not a number"),
    ("2.50000000e-01", "2.50000000e-01 0.0", "columns"),
    ("2.50000000e-01", "", "columns"),
    ("2.50000000e-01", "nan", "NaN"),
])
def test_garbled_line(tmp_path, old, new, message):
    run_deck("rf_pad.sp", tmp_path)
    path = tmp_path / "sp_code0_port2.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace(old, new, 1)
    path.write_text("".join(lines))

    with pytest.raises(rf.RfError, match=message):
        rf.read_table(path, rf.SP_VECTORS, complex_values=True)
    result = run_cli("sp", str(tmp_path))
    assert result.returncode != 0
    assert "sp_code0_port2.txt:41: " in result.stderr


@pytest.mark.parametrize("header, message", [
    (" frequency v(p1) v(p1) v(p2) v(p2) v(in) v(in) v(outp) v(outp)", "expected"),
    (" frequency v(p1) v(p1) v(p2) v(p2) v(in) v(in)", "expected"),
    (" v(p1) v(p1) v(p2) v(p2) v(in) v(in) v(out) v(out)", "frequency"),
    (" frequency v(p1) v(p1) v(p2) v(p2) v(in) v(out) v(in) v(out)", "complex"),
])
def test_wrong_header(tmp_path, header, message):
    path = tmp_path / "table.txt"
    path.write_text(header + "\n 1.0e9" + " 1.0" * (len(header.split()) - 1) + "\n")
    with pytest.raises(rf.RfError, match=message):
        rf.read_table(path, rf.SP_VECTORS, complex_values=True)


# Worst over a band

BAND_FREQUENCY = np.array([3.4e9, 3.5e9, 5.0e9, 6.5e9, 8.0e9, 9.5e9, 9.6e9])


@pytest.mark.parametrize("values", [
    [-50.0, 14.0, 12.0, 13.0, 13.5, 15.0, -50.0],
    [-50.0, 15.0, 13.5, 13.0, 13.0, 12.0, -50.0],
    [-50.0, 12.0, 14.0, 13.0, 13.5, 15.0, -50.0],
    [-50.0, 15.0, 13.5, 13.0, 12.0, 14.0, -50.0],
])
def test_band_min(values):
    assert rf.band_min(BAND_FREQUENCY, np.array(values), *rf.BAND) == 12.0


@pytest.mark.parametrize("values", [
    [20.0, -9.0, -7.0, -12.0, -11.0, -10.0, 20.0],
    [20.0, -10.0, -11.0, -12.0, -7.0, -9.0, 20.0],
    [20.0, -7.0, -11.0, -12.0, -8.0, -9.0, 20.0],
    [20.0, -9.0, -11.0, -12.0, -8.0, -7.0, 20.0],
])
def test_band_max(values):
    assert rf.band_max(BAND_FREQUENCY, np.array(values), *rf.BAND) == -7.0


def test_band_end_within_tolerance():
    frequency = np.array([3.4999999e9, 6.5e9, 9.5000001e9])
    assert rf.band_max(frequency, np.array([1.0, 2.0, 3.0]), *rf.BAND) == 3.0


def test_band_end_missing():
    frequency = np.array([3.5e9, 6.5e9, 9.4e9])
    with pytest.raises(rf.RfError, match="9.5e"):
        rf.band_max(frequency, np.array([1.0, 2.0, 3.0]), *rf.BAND)


# Stability and noise known answers

def test_stability_of_matched_pad():
    a = 0.3
    s = np.array([[[0, a], [a, 0]]], dtype=complex)
    k, delta = rf.stability(s)
    assert k[0] == pytest.approx((1 + a ** 4) / (2 * a ** 2))
    assert delta[0] == pytest.approx(a ** 2)


def test_stability_at_unit_k():
    s = np.array([[[0.5, 0.5], [0.5, 0.5]]], dtype=complex)
    k, delta = rf.stability(s)
    assert k[0] == pytest.approx(1.0)
    assert delta[0] == pytest.approx(0.0)


def test_stability_needs_reverse_and_forward_gain():
    s = np.array([[[0.1, 0.0], [3.0, 0.2]]], dtype=complex)
    with pytest.raises(rf.RfError, match="undefined"):
        rf.stability(s)


def test_noise_figure_of_noiseless_and_doubled_noise():
    thermal = np.sqrt(4 * rf.BOLTZMANN * rf.T0 * rf.Z0)
    nf = rf.noise_figure_db(np.array([0.0, thermal]))
    assert nf[0] == 0.0
    assert nf[1] == pytest.approx(10 * np.log10(2))


def test_cli_usage():
    result = run_cli("gain")
    assert result.returncode != 0
    assert "usage" in result.stderr


# Package bench, from S-parameters written as the bench writes them

PACKAGE_FREQUENCY = np.linspace(0.1e9, 20e9, 200)
IN_BAND_S21 = 14.0
OUT_OF_BAND_S11 = -2.0


def write_sp_run(directory, run, code, s21_min_db, s11_max_db, loop=0.2):
    """Both port files of one code: S21 and S11 flat in band but for one worst point, S22 zero
    and S12 set so that |S12 S21| is loop."""
    frequency = PACKAGE_FREQUENCY
    band = (frequency >= 3.5e9) & (frequency <= 9.5e9)
    s21_db = np.where(band, IN_BAND_S21, 0.0)
    s21_db[np.argmin(abs(frequency - 5e9))] = s21_min_db
    s11_db = np.where(band, -12.0, OUT_OF_BAND_S11)
    s11_db[np.argmin(abs(frequency - 8e9))] = s11_max_db
    phase = np.exp(-2j * np.pi * frequency * 100e-12)
    s21 = 10 ** (s21_db / 20) * phase
    s11 = 10 ** (s11_db / 20) * phase
    s12 = loop / s21

    one, zero = np.ones_like(frequency), np.zeros_like(frequency)
    ports = {1: (one, zero, (1 + s11) / 2, s21 / 2), 2: (zero, one, s12 / 2, 0.5 * one)}
    for port, vectors in ports.items():
        header = " frequency" + "".join(f" {name} {name}" for name in rf.SP_VECTORS)
        lines = [header]
        for index, point in enumerate(frequency):
            values = [point]
            for vector in vectors:
                values += [np.real(vector[index]), np.imag(vector[index])]
            lines.append(" " + " ".join(f"{value:.10e}" for value in values))
        Path(rf.sp_file(directory, code, port, run)).write_text("\n".join(lines) + "\n")


def write_package(directory, bump=(11.0, -9.0), wire=(11.2, -9.3), ideal=(11.4, -9.7),
                  bump_loops=(0.2, 0.2, 0.2), wire_loops=(0.2, 0.2, 0.2)):
    """Codes 0, 8 and 15 of both supply connections, with their S21 and S11 at code 8, and the
    ideal supply at code 8."""
    for supply, middle, loops in (("bump", bump, bump_loops), ("wire", wire, wire_loops)):
        for code, loop in zip(rf.CODES, loops):
            write_sp_run(directory, f"sp_{supply}", code, *(middle if code == 8 else (13.0, -11.0)),
                         loop=loop)
    write_sp_run(directory, "sp_ideal", 8, *ideal)


def package_k(loop):
    return (1 - 10 ** (OUT_OF_BAND_S11 / 10) + loop ** 2) / (2 * loop)


def test_package_figures_known_answer(tmp_path):
    write_package(tmp_path)
    figures = rf.package_figures(tmp_path)
    expected = {"s21_min_db": 11.0, "s11_max_db": -9.0, "s21_change_db": 0.4, "s11_change_db": 0.7,
                "s21_min_db_bump": 11.0, "s11_max_db_bump": -9.0, "s21_change_db_bump": 0.4,
                "s11_change_db_bump": 0.7, "s21_min_db_wire": 11.2, "s11_max_db_wire": -9.3,
                "s21_change_db_wire": 0.2, "s11_change_db_wire": 0.4}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    for supply in ("", "_bump", "_wire"):
        assert figures[f"k_min{supply}"] == pytest.approx(package_k(0.2), rel=1e-6)
        assert figures[f"delta_max{supply}"] == pytest.approx(0.2, rel=1e-6)


# Each figure takes its own worse supply: the bump changes more from the ideal supply, while the
# wire has the lower S21 and the higher S11.
@pytest.mark.parametrize("bump_first", [True, False])
def test_package_takes_the_worse_supply_of_each_figure(tmp_path, bump_first):
    changed, lower = (11.8, -10.4), (11.2, -9.5)
    bump, wire = (changed, lower) if bump_first else (lower, changed)
    write_package(tmp_path, bump=bump, wire=wire)
    figures = rf.package_figures(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(11.2, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-9.5, abs=1e-6)
    assert figures["s21_change_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["s11_change_db"] == pytest.approx(0.7, abs=1e-6)
    changed_supply = "bump" if bump_first else "wire"
    assert figures[f"s11_change_db_{changed_supply}"] == pytest.approx(0.7, abs=1e-6)
    assert figures[f"s21_min_db_{changed_supply}"] == pytest.approx(11.8, abs=1e-6)


@pytest.mark.parametrize("package, ideal", [((11.0, -9.0), (11.4, -9.7)), ((11.4, -9.7), (11.0, -9.0))])
def test_package_changes_in_both_directions(tmp_path, package, ideal):
    write_package(tmp_path, bump=package, wire=(ideal[0] + 0.1, ideal[1] - 0.1), ideal=ideal)
    figures = rf.package_figures(tmp_path)
    assert figures["s21_change_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["s11_change_db"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("loops", [(0.4, 0.1, 0.2), (0.1, 0.2, 0.4), (0.2, 0.4, 0.1)])
@pytest.mark.parametrize("supply", ["bump", "wire"])
def test_package_stability_takes_the_worst_code_and_supply(tmp_path, loops, supply):
    write_package(tmp_path, **{f"{supply}_loops": loops})
    figures = rf.package_figures(tmp_path)
    assert figures["k_min"] == pytest.approx(package_k(0.4), rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.4, rel=1e-6)
    other = "wire" if supply == "bump" else "bump"
    assert figures[f"k_min_{other}"] == pytest.approx(package_k(0.2), rel=1e-6)


def test_cli_package_figures(tmp_path):
    write_package(tmp_path)
    result = run_cli("package", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    judged = ["s21_min_db", "s11_max_db", "k_min", "delta_max", "s21_change_db", "s11_change_db"]
    assert list(figures) == judged + [f"{name}_{supply}" for supply in ("bump", "wire") for name in judged]
    assert figures["s11_change_db"] == pytest.approx(0.7, abs=1e-4)
    assert figures["s11_change_db_wire"] == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("name", ["sp_ideal_code8_port2.txt", "sp_bump_code0_port1.txt",
                                  "sp_bump_code8_port2.txt", "sp_wire_code15_port1.txt",
                                  "sp_wire_code8_port2.txt"])
def test_package_missing_run_file(tmp_path, name):
    write_package(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(rf.RfError, match=f"{name}: file not found"):
        rf.package_figures(tmp_path)
    result = run_cli("package", str(tmp_path))
    assert result.returncode != 0
    assert f"{name}: file not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["sp_ideal_code8_port1.txt", "sp_wire_code8_port1.txt"])
def test_package_garbled_run(tmp_path, name):
    write_package(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines(keepends=True)
    lines[60] = lines[60].replace("e", "x", 1)
    path.write_text("".join(lines))
    result = run_cli("package", str(tmp_path))
    assert result.returncode != 0
    assert f"{name}:61: not a number" in result.stderr


@pytest.mark.parametrize("supply", ["bump", "wire"])
def test_package_ideal_run_equal_to_a_supply_run_fails(tmp_path, supply):
    write_package(tmp_path, **{supply: (11.4, -9.7)})
    result = run_cli("package", str(tmp_path))
    assert result.returncode != 0
    assert f"equals the {supply} run, so the supply connection never changed" in result.stderr
    assert result.stdout == ""


def test_package_bump_equal_to_the_wire_fails(tmp_path):
    write_package(tmp_path, bump=(11.0, -9.0), wire=(11.0, -9.0))
    result = run_cli("package", str(tmp_path))
    assert result.returncode != 0
    assert "bump and bond wire runs at code 8 are equal" in result.stderr
    assert result.stdout == ""


# Gain ripple, group delay and band delay

FREQUENCY = np.arange(1, 201) * 0.1e9
OMEGA = 2 * np.pi * FREQUENCY
DELAY_BAND = rf.in_band(FREQUENCY, *rf.BAND)


def pure_delay(delay):
    return np.exp(-1j * OMEGA * delay)


def one_pole(frequency):
    return 1 / (1 + 1j * FREQUENCY / frequency)


def one_pole_delay(frequency):
    time = 1 / (2 * np.pi * frequency)
    return time / (1 + (OMEGA * time) ** 2)


def second_order(frequency, quality):
    omega0 = 2 * np.pi * frequency
    return omega0 ** 2 / (omega0 ** 2 - OMEGA ** 2 + 1j * OMEGA * omega0 / quality)


def second_order_delay(frequency, quality):
    omega0 = 2 * np.pi * frequency
    return (omega0 / quality) * (omega0 ** 2 + OMEGA ** 2) / (
        (omega0 ** 2 - OMEGA ** 2) ** 2 + (OMEGA * omega0 / quality) ** 2)


def tilted(low_db, high_db):
    """|S21| in dB linear from low_db at 3.5 GHz to high_db at 9.5 GHz, and far off outside the band."""
    gain = low_db + (high_db - low_db) * (FREQUENCY - 3.5e9) / 6e9
    gain = np.where(DELAY_BAND, gain, np.where(FREQUENCY < 3.5e9, -40.0, 30.0))
    return 10 ** (gain / 20) * pure_delay(100e-12)


def test_delay_line_deck_is_a_pure_delay(tmp_path):
    run_deck("rf_delay_line.sp", tmp_path)
    result = run_cli("sp", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["group_delay_6g5_ps"] == pytest.approx(LINE_DELAY_PS, abs=0.01)
    assert figures["band_delay_ps"] == pytest.approx(LINE_DELAY_PS, abs=0.01)
    assert figures["group_delay_variation_ps"] < 0.01
    assert figures["s21_ripple_db"] < 1e-3
    assert figures["s21_6g5_db"] == pytest.approx(20 * np.log10(2 * rf.Z0 / (2 * rf.Z0 + LINE_SERIES)), abs=1e-3)


# The pad's load capacitor is a pole at 25 ohm and 100 fF, 2.5 ps: the central difference over
# 100 MHz steps reads it within 0.1 %.
def test_loaded_pad_deck_has_one_pole_delay(tmp_path):
    run_deck("rf_pad_load.sp", tmp_path)
    frequency, s = rf.code_run(tmp_path, 8)
    points, delay = rf.group_delay(frequency, s[:, 1, 0], *rf.BAND)

    time = 25 * LOAD_CAPACITANCE
    denominator = 2 / pad_s21(6.5e9, LOAD_CAPACITANCE)
    assert denominator.imag / (2 * np.pi * 6.5e9 * denominator.real) == pytest.approx(time, rel=1e-9)
    expected = time / (1 + (2 * np.pi * points * time) ** 2)
    assert np.max(np.abs(delay - expected)) < 0.003e-12

    figures = rf.delay_figures(frequency, s[:, 1, 0])
    assert figures["group_delay_6g5_ps"] == pytest.approx(2.474, abs=0.003)
    assert figures["s21_ripple_db"] == pytest.approx(
        rf.db(pad_s21(3.5e9, LOAD_CAPACITANCE)) - rf.db(pad_s21(9.5e9, LOAD_CAPACITANCE)), abs=1e-3)


@pytest.mark.parametrize("delay", [50e-12, 150e-12, 900e-12])
def test_pure_delay(delay):
    figures = rf.delay_figures(FREQUENCY, 3.0 * pure_delay(delay))
    assert figures["group_delay_6g5_ps"] == pytest.approx(delay / 1e-12, abs=1e-6)
    assert figures["band_delay_ps"] == pytest.approx(delay / 1e-12, abs=1e-6)
    assert figures["group_delay_variation_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["s21_ripple_db"] == pytest.approx(0, abs=1e-9)


# A second-order section at 12 GHz with Q of 0.6, a pole at 5 GHz and 50 ps of line: their group
# delays add, 21.75, 11.83 and 50 ps at 6.5 GHz by hand, and the central difference is held within
# 0.01 ps of the sum.
def test_two_sections_give_their_analytic_delay():
    s21 = second_order(12e9, 0.6) * one_pole(5e9) * pure_delay(50e-12)
    expected = second_order_delay(12e9, 0.6) + one_pole_delay(5e9) + 50e-12
    points, delay = rf.group_delay(FREQUENCY, s21, *rf.BAND)
    assert np.array_equal(points, FREQUENCY[DELAY_BAND])
    assert np.max(np.abs(delay - expected[DELAY_BAND])) < 0.01e-12

    figures = rf.delay_figures(FREQUENCY, s21)
    middle = rf.point_index(FREQUENCY, 6.5e9)
    assert figures["group_delay_6g5_ps"] == pytest.approx(expected[middle] / 1e-12, abs=0.01)
    assert expected[middle] / 1e-12 == pytest.approx(83.59, abs=0.01)
    band = expected[DELAY_BAND]
    assert figures["group_delay_variation_ps"] == pytest.approx((band.max() - band.min()) / 1e-12, abs=0.01)


@pytest.mark.parametrize("low_db, high_db", [(15.0, 12.0), (12.0, 15.0)])
def test_tilt_gives_its_ripple(low_db, high_db):
    figures = rf.delay_figures(FREQUENCY, tilted(low_db, high_db))
    assert figures["s21_ripple_db"] == pytest.approx(3.0, abs=1e-9)
    assert figures["group_delay_variation_ps"] == pytest.approx(0, abs=1e-6)


def test_ripple_of_a_dip_inside_the_band():
    s21 = tilted(14.0, 14.0)
    s21[rf.point_index(FREQUENCY, 7.2e9)] *= 10 ** (-2.5 / 20)
    assert rf.ripple_db(FREQUENCY, s21, *rf.BAND) == pytest.approx(2.5, abs=1e-9)


# The group delay rises from 70 ps at 3.5 GHz to 130 ps at 9.5 GHz. With |S21|^2 rising or falling
# as the distance from 2.5 or 10.5 GHz, the band delay is 107.5 or 92.5 ps, and 100 ps when flat.
DELAY_SLOPE = 10e-12 / 1e9


def rising_delay(power):
    phase = -2 * np.pi * (100e-12 * (FREQUENCY - 6.5e9) + DELAY_SLOPE * (FREQUENCY - 6.5e9) ** 2 / 2)
    return np.sqrt(power) * np.exp(1j * phase)


@pytest.mark.parametrize("power, expected", [
    (FREQUENCY - 2.5e9, 107.5),
    (10.5e9 - FREQUENCY, 92.5),
    (np.ones_like(FREQUENCY), 100.0),
])
def test_band_delay_follows_the_weight(power, expected):
    s21 = rising_delay(np.abs(power))
    points, delay = rf.group_delay(FREQUENCY, s21, *rf.BAND)
    assert delay[0] == pytest.approx(70e-12, abs=1e-17)
    assert delay[-1] == pytest.approx(130e-12, abs=1e-17)
    assert rf.band_delay(FREQUENCY, s21, *rf.BAND) / 1e-12 == pytest.approx(expected, abs=0.01)


def test_delay_needs_points_beyond_the_band():
    frequency = FREQUENCY[DELAY_BAND]
    with pytest.raises(rf.RfError, match="no AC point outside"):
        rf.group_delay(frequency, pure_delay(100e-12)[DELAY_BAND], *rf.BAND)


def test_delay_needs_even_steps():
    kept = FREQUENCY != 5.0e9
    with pytest.raises(rf.RfError, match="not evenly spaced"):
        rf.group_delay(FREQUENCY[kept], pure_delay(100e-12)[kept], *rf.BAND)


def test_delay_refuses_too_coarse_a_sweep():
    with pytest.raises(rf.RfError, match="more than 90 degrees"):
        rf.group_delay(FREQUENCY, pure_delay(1.5e-9), *rf.BAND)


def test_delay_refuses_zero_gain():
    s21 = pure_delay(100e-12)
    s21[rf.point_index(FREQUENCY, 8.0e9)] = 0
    with pytest.raises(rf.RfError, match="S21 is zero"):
        rf.group_delay(FREQUENCY, s21, *rf.BAND)


def test_cli_refuses_a_missing_point_inside_the_band(tmp_path):
    run_deck("rf_delay_line.sp", tmp_path)
    for code in rf.CODES:
        for port in (1, 2):
            drop_line(tmp_path / f"sp_code{code}_port{port}.txt", "5.00000000e+09")
    result = run_cli("sp", str(tmp_path))
    assert result.returncode != 0
    assert "not evenly spaced" in result.stderr
    assert result.stdout == ""


def test_cli_refuses_a_garbled_phase(tmp_path):
    run_deck("rf_delay_line.sp", tmp_path)
    path = tmp_path / "sp_code8_port1.txt"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[65].split()
    fields[-1] = fields[-1].replace("e", "q", 1)
    lines[65] = " " + " ".join(fields) + "\n"
    path.write_text("".join(lines))
    result = run_cli("sp", str(tmp_path))
    assert result.returncode != 0
    assert "sp_code8_port1.txt:66: not a number" in result.stderr
    assert result.stdout == ""
