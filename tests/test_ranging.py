"""Tests of perwa.ranging on typed-in runs of the sp bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from perwa import ranging, rf

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = np.arange(1, 201) * 0.1e9
SLOPE = 10e-12 / 1e9

# Run points of benches/ranging_delay.toml: process, passives, supply and temperature
POINTS = {"tt": ("tt", "typ", 1.2, 27.0), "ss_hot": ("ss", "wcs", 1.08, 85.0), "ss_cold": ("ss", "wcs", 1.08, -40.0),
          "ff_cold": ("ff", "bcs", 1.32, -40.0), "ff_hot": ("ff", "bcs", 1.08, 85.0)}

# Group delay at 6.5 GHz of each typed-in run. Every run's delay rises by 10 ps/GHz and its |S21|^2
# with the distance from 2.5 GHz in band, so its band delay is 7.5 ps above it.
CORNER_DELAYS = {"tt": 64.0, "ss_hot": 62.5, "ss_cold": 61.0, "ff_cold": 66.5, "ff_hot": 65.0}
SAMPLE_DELAYS = [64.0, 64.3, 63.8, 64.1, 63.6, 64.0, 64.2, 63.9, 64.0, 64.1]
COLD_DELAYS = {"tt": 63.0, "ss_hot": 61.0, "ff_cold": 66.0, "ff_hot": 66.0}
HOT_DELAYS = {"tt": 64.0, "ss_hot": 62.5, "ff_cold": 65.2, "ff_hot": 66.5}
BAND_OFFSET = 7.5


def s21(delay_ps):
    offset = FREQUENCY - 6.5e9
    phase = -2 * np.pi * (delay_ps * 1e-12 * offset + SLOPE * offset ** 2 / 2)
    return 10 * np.sqrt(np.maximum(FREQUENCY - 2.5e9, 0.5e9) / 1e9) * np.exp(1j * phase)


def write_run(folder, delay_ps, point, temperature=None, seed=1, mismatch=False):
    """The code-8 port files and the deck of one run, as signoff leaves them."""
    process, passives, supply, corner_temperature = point
    temperature = corner_temperature if temperature is None else temperature
    folder.mkdir(parents=True)
    forward = s21(delay_ps)
    reverse = 0.2 / forward
    one, zero = np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY)
    ports = {1: (one, zero, 0.5 * one, forward / 2), 2: (zero, one, reverse / 2, 0.5 * one)}
    for port, vectors in ports.items():
        lines = [" frequency" + "".join(f" {name} {name}" for name in rf.SP_VECTORS)]
        for index, point_frequency in enumerate(FREQUENCY):
            values = [point_frequency]
            for vector in vectors:
                values += [np.real(vector[index]), np.imag(vector[index])]
            lines.append(" " + " ".join(f"{value:.10e}" for value in values))
        Path(rf.sp_file(folder, 8, port)).write_text("\n".join(lines) + "\n")

    suffix = "_mismatch" if mismatch else ""
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    (folder / "run.sp").write_text("\n".join([
        f"* run at {process}, {supply:g} V, {temperature:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passives}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed} method=gear reltol=1e-4",
        f".temp {temperature:g}",
        f".param vdd={supply:g}",
        ".param vdd=1.2 bit3=1 bit2=0 bit1=0 bit0=0",
        f".param vdd={supply:g}",
        ".end",
    ]) + "\n")


def remove_run(folder):
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()


def write_record_runs(folder, corner_delays=CORNER_DELAYS, sample_delays=SAMPLE_DELAYS, cold=COLD_DELAYS,
                      hot=HOT_DELAYS, seeds=range(1, 11)):
    runs = folder / "corners" / "spec" / "sp"
    for corner, delay in corner_delays.items():
        write_run(runs / corner, delay, POINTS[corner])
    for sample, (delay, seed) in enumerate(zip(sample_delays, seeds), start=1):
        write_run(runs / f"tt_sample_{sample}", delay, POINTS["tt"], seed=seed, mismatch=True)
    runs = folder / "temperature" / "spec" / "sp"
    for corner in ranging.TEMPERATURE_CORNERS:
        write_run(runs / f"{corner}_temp_-40.0", cold[corner], POINTS[corner], temperature=-40.0)
        write_run(runs / f"{corner}_temp_85.0", hot[corner], POINTS[corner], temperature=85.0)


def table_rows(text, title):
    """Cells of the markdown table below a title line, by the first cell."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(title))
    rows = {}
    for line in lines[start + 4:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        rows[cells[0]] = cells[1:]
    return rows


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "perwa.ranging", *arguments], capture_output=True, text=True,
                          env=environment, timeout=60)


def test_typed_in_run_figures(tmp_path):
    write_run(tmp_path / "run", 64.0, POINTS["tt"])
    figures = ranging.figures(tmp_path / "run")
    assert figures["group_delay_6g5_ps"] == pytest.approx(64.0, abs=1e-3)
    assert figures["band_delay_ps"] == pytest.approx(64.0 + BAND_OFFSET, abs=0.01)


def test_corners_and_their_spread(tmp_path):
    write_record_runs(tmp_path)
    rows = table_rows(ranging.table(tmp_path), "Corners")
    assert list(rows) == [*ranging.CORNERS, "spread"]
    for corner, delay in CORNER_DELAYS.items():
        assert float(rows[corner][0]) == pytest.approx(delay, abs=0.01)
        assert float(rows[corner][1]) == pytest.approx(delay + BAND_OFFSET, abs=0.01)
        assert float(rows[corner][3]) == pytest.approx(60.0, abs=0.01)
    assert rows["spread"][:2] == ["5.50", "5.50"]


# The spread is found whichever corner holds the highest and the lowest delay
def test_corner_spread_in_the_other_order(tmp_path):
    reversed_delays = dict(zip(CORNER_DELAYS, reversed(CORNER_DELAYS.values())))
    write_record_runs(tmp_path, corner_delays=reversed_delays)
    rows = table_rows(ranging.table(tmp_path), "Corners")
    assert float(rows["tt"][0]) == pytest.approx(65.0, abs=0.01)
    assert rows["spread"][:2] == ["5.50", "5.50"]


def test_mismatch_samples(tmp_path):
    write_record_runs(tmp_path)
    text = ranging.table(tmp_path)
    assert "kit's sections mos_tt_mismatch, res_typ_mismatch and ngspice seed 1 to 10" in text
    rows = table_rows(text, "Mismatch")
    assert list(rows) == [str(sample) for sample in range(1, 11)] + ["spread", "standard deviation"]
    assert float(rows["5"][0]) == pytest.approx(63.6, abs=0.01)
    assert rows["spread"] == ["0.70", "0.70"]
    deviation = f"{np.std(SAMPLE_DELAYS, ddof=1):.2f}"
    assert rows["standard deviation"] == [deviation, deviation]


def test_temperature_change_is_hot_minus_cold(tmp_path):
    write_record_runs(tmp_path)
    rows = table_rows(ranging.table(tmp_path), "Change from -40 to 85 C")
    assert rows["tt, typical passives, 1.2 V"] == ["63.00", "64.00", "+1.00", "70.50", "71.50", "+1.00"]
    assert rows["ss, wcs passives, 1.08 V"][2] == "+1.50"
    assert rows["ff, bcs passives, 1.32 V"][2] == "-0.80"
    assert rows["ff, bcs passives, 1.08 V"][2] == "+0.50"
    assert rows["largest \\|change\\|"][2] == "1.50"


# The largest change is taken by size, whether the delay rises or falls
@pytest.mark.parametrize("cold_ff, hot_ff", [(66.0, 63.0), (63.0, 66.0)])
def test_largest_temperature_change_either_way(tmp_path, cold_ff, hot_ff):
    write_record_runs(tmp_path, cold={**COLD_DELAYS, "ff_cold": cold_ff}, hot={**HOT_DELAYS, "ff_cold": hot_ff})
    rows = table_rows(ranging.table(tmp_path), "Change from -40 to 85 C")
    assert rows["largest \\|change\\|"][2] == "3.00"
    assert rows["largest \\|change\\|"][5] == "3.00"


@pytest.mark.parametrize("run", ["corners/spec/sp/ss_cold", "corners/spec/sp/tt_sample_10",
                                 "temperature/spec/sp/ff_hot_temp_85.0"])
def test_missing_run_fails(tmp_path, run):
    write_record_runs(tmp_path)
    remove_run(tmp_path / run)
    with pytest.raises(ranging.RangingError, match=f"no run {Path(run).name}"):
        ranging.table(tmp_path)
    result = run_cli("table", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_run_fails(tmp_path):
    write_record_runs(tmp_path)
    write_run(tmp_path / "temperature" / "spec" / "sp" / "tt_temp_27.0", 64.0, POINTS["tt"])
    with pytest.raises(ranging.RangingError, match="tt_temp_27.0 is not one of this record's runs"):
        ranging.table(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_record_runs(tmp_path)
    (tmp_path / "corners" / "spec" / "sp" / "ff_cold" / "sp_code8_port2.txt").unlink()
    result = run_cli("table", str(tmp_path))
    assert result.returncode != 0
    assert "ff_cold/sp_code8_port2.txt: file not found" in result.stderr
    assert result.stdout == ""


def test_garbled_run_fails(tmp_path):
    write_record_runs(tmp_path)
    path = tmp_path / "temperature" / "spec" / "sp" / "ss_hot_temp_-40.0" / "sp_code8_port1.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[70] = lines[70].replace("e", "x", 1)
    path.write_text("".join(lines))
    result = run_cli("table", str(tmp_path))
    assert result.returncode != 0
    assert "sp_code8_port1.txt:71: not a number" in result.stderr


def test_run_at_the_wrong_temperature_fails(tmp_path):
    write_record_runs(tmp_path)
    run = tmp_path / "temperature" / "spec" / "sp" / "tt_temp_85.0"
    remove_run(run)
    write_run(run, 64.0, POINTS["tt"], temperature=27.0)
    with pytest.raises(ranging.RangingError, match="ran at 27 C and 1.2 V, expected 85 C and 1.2 V"):
        ranging.table(tmp_path)


def test_repeated_seeds_fail(tmp_path):
    write_record_runs(tmp_path, seeds=[1, 2, 3, 4, 5, 6, 7, 8, 9, 9])
    with pytest.raises(ranging.RangingError, match="which repeat"):
        ranging.table(tmp_path)


def test_sample_without_mismatch_fails(tmp_path):
    write_record_runs(tmp_path)
    run = tmp_path / "corners" / "spec" / "sp" / "tt_sample_3"
    remove_run(run)
    write_run(run, 64.0, POINTS["tt"], seed=3)
    with pytest.raises(ranging.RangingError, match="expected mos_tt_mismatch"):
        ranging.table(tmp_path)


def test_corner_with_mismatch_fails(tmp_path):
    write_record_runs(tmp_path)
    run = tmp_path / "corners" / "spec" / "sp" / "tt"
    remove_run(run)
    write_run(run, 64.0, POINTS["tt"], mismatch=True)
    with pytest.raises(ranging.RangingError, match="expected mos_tt"):
        ranging.table(tmp_path)


def test_cli_usage():
    result = run_cli("corners")
    assert result.returncode == 2
    assert "usage" in result.stderr
