import numpy as np
import pytest

from perwa import waveform
from perwa.spice import SimulationError

TIME = np.linspace(0, 1e-3, 11)
VECTORS = ("supply", "current", "leg", "reference")


# Waveform figures

def test_average_over_a_window_between_points():
    assert waveform.average(TIME, TIME * 1e3, 0.15e-3, 0.35e-3) == pytest.approx(0.25)


def test_first_reach_interpolates():
    values = np.array([0, 0, 1, 3, 4, 4, 4, 4, 4, 4, 4], dtype=float)
    assert waveform.first_reach(TIME, values, 2.0) == pytest.approx(0.25e-3)
    assert waveform.first_reach(TIME, values, 5.0) is None


def test_settle_time_after_the_last_excursion():
    values = np.array([0, 5, 3.9, 4.2, 4, 4, 4, 4, 4, 4, 4], dtype=float)
    assert waveform.settle_time(TIME, values, 4.0, 0.01) == pytest.approx(0.3e-3 + 0.1e-3 * 0.16 / 0.2)


def test_settle_time_of_a_run_still_moving():
    assert waveform.settle_time(TIME, TIME * 1e3, 0.95, 0.01) is None


def test_window_ends_are_interpolated():
    points, samples = waveform.window(TIME, TIME * 1e3, 0.15e-3, 0.35e-3)
    assert points.tolist() == pytest.approx([0.15e-3, 0.2e-3, 0.3e-3, 0.35e-3])
    assert samples.tolist() == pytest.approx([0.15, 0.2, 0.3, 0.35])


@pytest.mark.parametrize("values, level", [([0.0, 2.0], 0.5), ([2.0, 0.0], 1.5)])
def test_crossing_in_either_direction(values, level):
    assert waveform.crossing(np.array([1.0, 2.0]), np.array(values), level, 0) == pytest.approx(1.25)


# Waveform file

def write(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    return str(path)


HEADER = " time supply current leg reference\n"


def test_waveform_columns(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0 0 0\n1e-3 1.2 0.01 1e-9 2e-5\n")
    columns = waveform.read_waveform(path, 1e-3, VECTORS)
    assert columns["current"].tolist() == [0, 0.01]


@pytest.mark.parametrize("text, message", [
    (" time supply current leg\n0 0 0 0\n1e-3 1 1 1\n", "header"),
    (HEADER + "0 0 0 0 0\n", "rows"),
    (HEADER + "0 0 0 0 0\n1e-3 1.2 nan 0 0\n", "not finite"),
    (HEADER + "0 0 0 0 0\n0.5e-3 1.2 0.01 0 0\n", "ends at"),
    (HEADER + "0 0 0 0 0\n1e-3 1.2 x 0 0\n", "unparsed"),
])
def test_bad_waveform_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        waveform.read_waveform(write(tmp_path, text), 1e-3, VECTORS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="no waveform"):
        waveform.read_waveform(str(tmp_path / "none.txt"), 1e-3, VECTORS)


# Columns of a sweep

def test_sweep_columns_read(tmp_path):
    path = tmp_path / "stage1.txt"
    path.write_text("v-sweep i(vdd)\n0.5 -1e-3\n0.502 -1.1e-3\n")
    assert waveform.read_columns(str(path), 2)[:, 1].tolist() == [-1e-3, -1.1e-3]


@pytest.mark.parametrize("text, message", [
    ("v-sweep i(vdd)\n0.5 -1e-3\n0.502 -1.1e-3\n", "expected 41 rows"),
    ("v-sweep i(vdd)\n" + "0.5 -1e-3\n" * 40, "expected 41 rows"),
    ("v-sweep i(vdd)\n" + "0.5 one\n" * 41, "not a number"),
])
def test_short_or_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "stage1.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        waveform.read_columns(str(path), 41)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        waveform.read_columns(str(tmp_path / "stage1.txt"), 41)
