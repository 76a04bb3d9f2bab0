import os
import shutil

import numpy as np
import pytest

from perwa import spice, trim

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "trim_table.csv")


def test_known_table_reads():
    rows, typical = trim.read_table(KNOWN)
    assert typical == 15.0
    assert len(rows) == 16


@pytest.mark.parametrize("reading, code", [
    (4.0, 8), (3.88, 8), (4.12, 8), (3.86, 9), (4.13, 7),
    (2.376, 14), (2.374, 15), (5.874, 1), (5.876, 0),
])
def test_lookup_maps_readings_to_codes(reading, code):
    rows, _ = trim.read_table(KNOWN)
    assert trim.lookup(rows, reading)[0] == code


@pytest.mark.parametrize("reading, code", [(0.5, 15), (9.0, 0)])
def test_lookup_outside_range_takes_nearest_end_and_says_so(reading, code):
    rows, _ = trim.read_table(KNOWN)
    found, note = trim.lookup(rows, reading)
    assert found == code
    assert "end of the table" in note


def test_lookup_inside_range_says_nothing():
    rows, _ = trim.read_table(KNOWN)
    assert trim.lookup(rows, 4.0)[1] == ""


def test_fit_and_rows_reproduce_known_table(tmp_path):
    readings = [2.5, 3.0, 4.0, 5.0, 5.5]
    codes = [24 - 4 * reading for reading in readings]
    slope, intercept = trim.fit(readings, codes)
    assert slope == pytest.approx(-4)
    assert intercept == pytest.approx(24)
    path = tmp_path / "table.csv"
    trim.write_table(str(path), trim.table_rows(slope, intercept), 15.0)
    built, _ = trim.read_table(str(path))
    known, _ = trim.read_table(KNOWN)
    assert [code for _, _, code in built] == [code for _, _, code in known]
    assert np.allclose([low for low, _, _ in built[1:]], [low for low, _, _ in known[1:]])


def test_rising_fit_keeps_end_codes_outward(tmp_path):
    slope, intercept = trim.fit([1.0, 2.0], [2.0, 12.0])
    rows = trim.table_rows(slope, intercept)
    assert rows[0][2] == 0 and np.isinf(rows[0][0])
    assert rows[-1][2] == 15 and np.isinf(rows[-1][1])
    assert trim.lookup(rows, 1.5)[0] == 7


def test_duplicate_readings_are_fitted():
    slope, intercept = trim.fit([3.0, 3.0, 4.0, 5.0], [11.0, 13.0, 8.0, 4.0])
    assert slope == pytest.approx(-4.0)
    assert intercept == pytest.approx(24.0)


def test_readings_that_do_not_spread_fail():
    with pytest.raises(trim.TrimError):
        trim.fit([4.0, 4.0, 4.0], [7.0, 8.0, 9.0])


@pytest.mark.parametrize("gains, target, code", [
    ([10, 11, 12, 13], 12.2, 2),
    ([13, 12, 11, 10], 12.2, 1),
])
def test_best_code_in_both_orders(gains, target, code):
    assert trim.best_code(gains, target) == code


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no trim table"):
        trim.read_table(str(tmp_path / "table.csv"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("3.875,4.125,8", "3.875,four,8"),
    lambda text: text.replace("3.875,4.125,8\n", ""),
    lambda text: text.replace("3.875,4.125,8", "3.9,4.125,8"),
    lambda text: text.replace("# typical_s21_db = 15.00\n", ""),
    lambda text: text.replace("reading_min_ma", "reading_ma"),
    lambda text: text.replace("3.875,4.125,8", "3.875,4.125,16"),
])
def test_garbled_table_fails(tmp_path, damage):
    path = tmp_path / "table.csv"
    path.write_text(damage(open(KNOWN).read()))
    with pytest.raises(trim.TrimError):
        trim.read_table(str(path))


def test_cli_fails_without_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "TABLE", str(tmp_path / "missing.csv"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim.main(["trim", "check"]) == 1
    assert "no trim table" in capsys.readouterr().err
    assert not (tmp_path / "trim.sp").exists()


def test_cli_fails_when_simulation_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "TABLE", KNOWN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    (tmp_path / "cells.spice").write_text(".subckt perwa_lna rfin rfout\nR1 rfin rfout 1k\n.ends perwa_lna\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim.main(["trim", "check"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_cli_fails_without_the_macro(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "TABLE", KNOWN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim.main(["trim", "check"]) == 1
    assert "no such netlist" in capsys.readouterr().err


@pytest.mark.parametrize("flat, nodeset", [
    (True, ".nodeset v(xdut.xbias_pbias)=0.65 v(xdut.xbias_nbias)=0.55"),
    (False, ".nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55"),
])
def test_deck_names_the_reference_as_its_netlist_does(flat, nodeset):
    lines = trim.deck("* header", flat).splitlines()
    assert nodeset in lines
    assert [line for line in lines if line.startswith(".include")] == [f".include {spice.ROOT}/circuits/coils.spice"]


def test_deck_places_the_pad_at_rfin():
    lines = trim.deck("* header", True).splitlines()
    assert lines.index("Cpad in 0 {pad_capacitance}") < lines.index("Rport1 p1 in 50")
    assert f".param pad_capacitance={spice.PAD_CAPACITANCE * 1e15:g}f" in lines


def test_simulation_error_fails():
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.parse_figures("Error: unknown subckt\nreading_ma = 1.0\n", 0, "here")


def test_unparsed_figure_fails():
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.parse_figures("reading_ma = 1.0.0\n", 0, "here")
