"""Tests of perwa.port on a resistor deck run in ngspice and on typed-in corner runs."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perwa import port, rf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Values of tests/cases/port_series.sp, the series resistor by case
SHUNT = 100.0
SERIES = {case: 10.0 * (index + 1) for index, case in enumerate(port.CASES)}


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
    return subprocess.run([sys.executable, "-m", "perwa.port", *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def series_figures(resistance):
    """S21, S11 and NF in dB of a series resistor into a noiseless shunt, between 50 ohm ports."""
    load = SHUNT * rf.Z0 / (SHUNT + rf.Z0)
    s11 = (resistance + load - rf.Z0) / (resistance + load + rf.Z0)
    s21 = 2 * load / (resistance + load + rf.Z0)
    return {
        "s21_min_db": 20 * np.log10(abs(s21)),
        "s11_max_db": 20 * np.log10(abs(s11)),
        "nf_max_db": 10 * np.log10(1 + resistance / rf.Z0),
    }


# Simulated deck

def test_series_deck_known_answer(tmp_path):
    run_deck("port_series.sp", tmp_path)
    results = port.figures(tmp_path)
    assert list(results) == list(port.CASES)
    for case, figures in results.items():
        expected = series_figures(SERIES[case])
        for name, value in expected.items():
            assert figures[name] == pytest.approx(value, abs=1e-3), (case, name)

    # The 50 ohm case: 3.01 dB of noise figure, and S11 of 1/4 at the package pin, where S22 is zero
    assert results["wire_1500ph"]["nf_max_db"] == pytest.approx(3.0103, abs=1e-3)
    assert results["wire_1500ph"]["s11_max_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-3)


def test_cli_prints_every_case(tmp_path):
    run_deck("port_series.sp", tmp_path)
    result = run_cli(directory=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 * len(port.CASES)
    assert "application_s21_min_db = -6.6488" in lines
    assert "wire_0ph_nf_max_db = 0.7918" in lines


def test_swapped_ports_fail(tmp_path):
    run_deck("port_series.sp", tmp_path)
    first = tmp_path / "wire_600ph_port1.txt"
    second = tmp_path / "wire_600ph_port2.txt"
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    with pytest.raises(rf.RfError, match="swapped"):
        port.figures(tmp_path)


@pytest.mark.parametrize("name", ["wire_0ph_port1.txt", "wire_1000ph_port2.txt", "application_noise.txt"])
def test_missing_file_fails(tmp_path, name):
    run_deck("port_series.sp", tmp_path)
    (tmp_path / name).unlink()
    result = run_cli(str(tmp_path))
    assert result.returncode == 1
    assert f"{name}: file not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, old, new, count, message", [
    ("wire_300ph_port1.txt", "e+09 ", "e+09x ", 1, "not a number"),
    ("wire_300ph_noise.txt", "e+09 ", "e+09 1.0 ", 1, "columns"),
    ("application_port2.txt", "v(pin)", "v(in)", 2, "expected"),
])
def test_garbled_file_fails(tmp_path, name, old, new, count, message):
    run_deck("port_series.sp", tmp_path)
    path = tmp_path / name
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))
    result = run_cli(str(tmp_path))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_band_end_missing_fails(tmp_path):
    run_deck("port_series.sp", tmp_path)
    path = tmp_path / "wire_1500ph_noise.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    with pytest.raises(rf.RfError, match="no frequency point at 9.5e"):
        port.figures(tmp_path)


def test_cli_usage():
    result = run_cli("a", "b")
    assert result.returncode == 2
    assert "usage" in result.stderr


# Record of typed-in corner runs

FREQUENCY = np.linspace(3.5e9, 9.5e9, 61)
FLAT = {"s21_min_db": 12.0, "s11_max_db": -12.0, "nf_max_db": 3.0}


def write_case(folder, case, figures):
    """Files of one case whose worst point in the band holds each figure, flat elsewhere."""
    worst = np.argmin(abs(FREQUENCY - 6e9))
    values = {}
    for name, value in figures.items():
        values[name] = np.full(FREQUENCY.size, FLAT[name])
        values[name][worst] = value
    s21 = 10 ** (values["s21_min_db"] / 20)
    s11 = 10 ** (values["s11_max_db"] / 20)
    one, zero = np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY)
    files = {
        f"{case}_port1.txt": (port.PORT_VECTORS, (one, zero, (1 + s11) / 2, s21 / 2)),
        f"{case}_port2.txt": (port.PORT_VECTORS, (zero, one, 0.01 * one, 0.5 * one)),
    }
    for name, (vectors, columns) in files.items():
        lines = [" frequency" + "".join(f" {vector} {vector}" for vector in vectors)]
        for index, point in enumerate(FREQUENCY):
            numbers = [point] + [part for column in columns for part in (column[index].real, column[index].imag)]
            lines.append(" " + " ".join(f"{number:.10e}" for number in numbers))
        (folder / name).write_text("\n".join(lines) + "\n")

    source = 4 * rf.BOLTZMANN * rf.T0 * rf.Z0
    inoise = np.sqrt((10 ** (values["nf_max_db"] / 10) - 1) * source)
    lines = [" frequency onoise_spectrum inoise_spectrum"]
    lines += [f" {point:.10e} {1e-9:.10e} {value:.10e}" for point, value in zip(FREQUENCY, inoise)]
    (folder / f"{case}_noise.txt").write_text("\n".join(lines) + "\n")


def write_runs(folder, worst_corner=None, worst=None, board="100f"):
    """A signoff sim output of the bench at the five corners, all flat but for one corner's worst figures."""
    for corner in port.CORNERS:
        run = folder / "spec" / "input_port" / corner
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run at {corner}\n.param board_capacitance=100f\n"
                                    f".param vdd=1.2\n.param board_capacitance={board}\n")
        for case in port.CASES:
            write_case(run, case, worst if corner == worst_corner else FLAT)
    return folder


def worst_row(text, label):
    rows = [line for line in text.splitlines() if line.startswith(label)]
    assert len(rows) == 1
    return [float(value) for value in rows[0][len(label):].split()]


def test_record_known_answer(tmp_path):
    runs = write_runs(tmp_path, "ss_cold", {"s21_min_db": 10.5, "s11_max_db": -9.0, "nf_max_db": 3.8})
    text = port.table(str(runs))
    blocks = text.split("\n\n")
    assert len(blocks) == len(port.CASES) + 1
    assert blocks[0].splitlines()[0] == "Wire of 0 nH, no board capacitor"
    assert blocks[5].splitlines()[0] == "Application, 1 nH of wire with 100 fF at the package pin"
    for block in blocks[:-1]:
        assert [line.split()[0] for line in block.splitlines()[2:]] == [*port.CORNERS, "worst"]
        assert worst_row(block, "ss_cold") == [10.5, -9.0, 3.8]
        assert worst_row(block, "tt") == [12.0, -12.0, 3.0]
        assert worst_row(block, "worst") == [10.5, -9.0, 3.8]
    assert worst_row(blocks[-1], "1.5 nH") == [10.5, -9.0, 3.8]
    assert worst_row(blocks[-1], "1 nH, 100 fF") == [10.5, -9.0, 3.8]


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("worst, expected", [
    ({"s21_min_db": 12.5, "s11_max_db": -13.0, "nf_max_db": 2.5}, [12.0, -12.0, 3.0]),
    ({"s21_min_db": 11.5, "s11_max_db": -11.0, "nf_max_db": 3.5}, [11.5, -11.0, 3.5]),
])
def test_record_takes_the_worst_in_either_order(tmp_path, corner, worst, expected):
    text = port.table(str(write_runs(tmp_path, corner, worst)))
    assert worst_row(text.split("\n\n")[3], "worst") == expected


def test_record_names_the_last_board_capacitance(tmp_path):
    text = port.table(str(write_runs(tmp_path, board="0.14p")))
    assert "Application, 1 nH of wire with 140 fF at the package pin" in text


@pytest.mark.parametrize("garble, message", [
    (lambda bench: shutil.rmtree(bench / "ff_cold"), "no run at ff_cold"),
    (lambda bench: shutil.copytree(bench / "tt", bench / "tt_board_capacitance_80f"), "not one run"),
    (lambda bench: shutil.copytree(bench / "tt", bench / "sf"), "not one run"),
    (lambda bench: (bench / "ss_hot" / "run.sp").write_text("* run at ss_hot\n"), "no .param board_capacitance"),
    (lambda bench: (bench / "ss_hot" / "run.sp").write_text(".param board_capacitance=big\n"), "not a number"),
    (lambda bench: (bench / "ss_hot" / "run.sp").write_text(".param board_capacitance=80f\n"), "different board"),
    (lambda bench: (bench / "ff_hot" / "application_noise.txt").unlink(), "application_noise.txt: file not found"),
])
def test_broken_record_fails(tmp_path, garble, message):
    runs = write_runs(tmp_path)
    garble(runs / "spec" / "input_port")
    result = run_cli("table", str(runs))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_record_without_runs_fails(tmp_path):
    result = run_cli("table", str(tmp_path))
    assert result.returncode == 1
    assert "no runs of input_port" in result.stderr
