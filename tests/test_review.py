import numpy as np
import pytest

from perwa import review
from perwa.spice import SimulationError

TIME = np.linspace(0, 1e-3, 11)


# Waveform figures

def test_average_over_a_window_between_points():
    assert review.average(TIME, TIME * 1e3, 0.15e-3, 0.35e-3) == pytest.approx(0.25)


def test_first_reach_interpolates():
    values = np.array([0, 0, 1, 3, 4, 4, 4, 4, 4, 4, 4], dtype=float)
    assert review.first_reach(TIME, values, 2.0) == pytest.approx(0.25e-3)
    assert review.first_reach(TIME, values, 5.0) is None


def test_settle_time_after_the_last_excursion():
    values = np.array([0, 5, 3.9, 4.2, 4, 4, 4, 4, 4, 4, 4], dtype=float)
    assert review.settle_time(TIME, values, 4.0) == pytest.approx(0.3e-3 + 0.1e-3 * 0.16 / 0.2)


def test_settle_time_of_a_run_still_moving():
    assert review.settle_time(TIME, TIME * 1e3, 0.95) is None


def test_slow_start_figures():
    time = np.linspace(0, 1e-3, 1001)
    supply = np.minimum(time / 0.8e-3, 1.0)
    current = np.minimum(supply, 0.9) * 10e-3
    waveform = {"time": time, "supply": supply, "current": current,
                "leg": np.full(time.size, 1e-9), "reference": np.full(time.size, 1e-6)}
    figures = review.slow_start(waveform)
    assert figures["current"] == pytest.approx(9e-3)
    assert figures["supply_at"] == pytest.approx([0.45, 0.891])
    assert figures["settled"] == pytest.approx(0.7128e-3)
    assert figures["leg_pct"] == pytest.approx(0.1)


# Waveform file

def write(tmp_path, text):
    path = tmp_path / review.WAVEFORM
    path.write_text(text)
    return str(path)


HEADER = " time supply current leg reference\n"


def test_waveform_columns(tmp_path):
    path = write(tmp_path, HEADER + "0 0 0 0 0\n1e-3 1.2 0.01 1e-9 2e-5\n")
    waveform = review.read_waveform(path, 1e-3)
    assert waveform["current"].tolist() == [0, 0.01]


@pytest.mark.parametrize("text, message", [
    (" time supply current leg\n0 0 0 0\n1e-3 1 1 1\n", "header"),
    (HEADER + "0 0 0 0 0\n", "rows"),
    (HEADER + "0 0 0 0 0\n1e-3 1.2 nan 0 0\n", "not finite"),
    (HEADER + "0 0 0 0 0\n0.5e-3 1.2 0.01 0 0\n", "ends at"),
    (HEADER + "0 0 0 0 0\n1e-3 1.2 x 0 0\n", "unparsed"),
])
def test_bad_waveform_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        review.read_waveform(write(tmp_path, text), 1e-3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="no waveform"):
        review.read_waveform(str(tmp_path / "none.txt"), 1e-3)


# Deck

def test_ramp_deck():
    lines = review.ramp_bench("* header", "method=gear reltol=1e-4", 1.08, 8, 10e-3).splitlines()
    assert lines[1:3] == ["* header", ".options method=gear reltol=1e-4"]
    assert "Vdd vdd 0 pwl(0 0 0.01 {vdd} 0.0102 {vdd})" in lines
    assert ["Rtrim0 trim0 0 10k", "Rtrim1 trim1 0 10k", "Rtrim2 trim2 0 10k", "Rtrim3 trim3 vdd 10k"] == \
        [line for line in lines if line.startswith("Rtrim")]
    assert "set num_threads=1" in lines
    assert "tran 1e-05 0.0102" in lines
    assert "wrdata ramp.txt supply current leg reference" in lines


def test_usage():
    assert review.main(["review", "stages", "extra"]) == 2
    assert review.main(["review"]) == 2
