import math

import numpy as np
import pytest

from perwa import wakeup
from perwa.spice import SimulationError

RISE = 100e-6
FALL = 1.1e-3
EDGE = 10e-9
RUNNING = 10e-3
LEAKAGE = 1e-6
TIME_CONSTANT = 100e-9
SUPPLY = 1.2
GATE = 0.68


def waveform(current=None, settle_release=0.3e-6, stop=FALL + 21e-6, extra_times=()):
    time = np.unique(np.concatenate([
        np.linspace(0, RISE + 20e-6, 2001),
        np.linspace(RISE - 2e-6, RISE + 2e-6, 4001),
        np.linspace(RISE + 20e-6, FALL, 2001),
        np.linspace(FALL, stop, 21001),
        extra_times,
    ]))
    drive = np.interp(time, [0, RISE, RISE + EDGE, FALL, FALL + EDGE, stop], [0, 0, SUPPLY, SUPPLY, 0, 0])
    if current is None:
        current = returning(time)
    settle = np.where((time > RISE) & (time < FALL + settle_release), SUPPLY, 0.0)
    gate = GATE * current / RUNNING
    return {"time": time, "current": current, "drive": drive, "settle": settle, "gate": gate}


def returning(time, final=RUNNING):
    after = np.clip(time - FALL - EDGE, 0, None)
    current = np.where(time < RISE + EDGE, RUNNING, LEAKAGE)
    return np.where(time > FALL + EDGE, LEAKAGE + (final - LEAKAGE) * (1 - np.exp(-after / TIME_CONSTANT)), current)


# Wake-up time

def test_wake_time_of_an_exponential_return():
    figures = wakeup.figures(waveform())

    # Within 1 % once the remaining share falls to 0.01. The current turns once the edge is over,
    # and pd counts as fallen where the edge starts.
    expected = TIME_CONSTANT * math.log((RUNNING - LEAKAGE) / (0.01 * RUNNING)) + EDGE
    assert figures["wake_time_us"] == pytest.approx(expected * 1e6, abs=2e-3)
    assert figures["running_current_ma"] == pytest.approx(10.0)
    assert figures["gate_settle_us"] == pytest.approx(figures["wake_time_us"], abs=2e-3)


def test_a_macro_that_never_returns_reads_the_whole_window():
    time = waveform()["time"]
    current = np.where((time > RISE) & (time < FALL + 1), LEAKAGE, RUNNING)
    assert wakeup.figures(waveform(current))["wake_time_us"] == pytest.approx(20.0)


def test_a_return_to_another_current_reads_the_whole_window():
    time = waveform()["time"]
    assert wakeup.figures(waveform(returning(time, 1.05 * RUNNING)))["wake_time_us"] == pytest.approx(20.0)


def test_a_late_excursion_counts():
    time = waveform()["time"]
    current = returning(time)
    glitch = (time > FALL + 5e-6) & (time < FALL + 5.2e-6)
    current[glitch] = 0.9 * RUNNING
    assert wakeup.figures(waveform(current))["wake_time_us"] == pytest.approx(5.2, abs=2e-3)


# Power-down current

@pytest.mark.parametrize("first, second", [(1.5e-6, 1.2e-6), (1.2e-6, 1.5e-6)])
def test_power_down_current_takes_the_highest_in_its_window(first, second):
    time = waveform()["time"]
    current = returning(time)
    current[np.argmin(abs(time - (RISE + 200e-6)))] = first
    current[np.argmin(abs(time - (RISE + 700e-6)))] = second
    assert wakeup.figures(waveform(current))["pd_current_ua"] == pytest.approx(1.5, rel=1e-6)


def test_current_before_the_window_is_left_out():
    time = waveform()["time"]
    current = returning(time)
    current[np.argmin(abs(time - (RISE + 5e-6)))] = 50e-6
    assert wakeup.figures(waveform(current))["pd_current_ua"] == pytest.approx(1.0, rel=1e-6)


def test_current_drawn_during_the_falling_edge_is_left_out():
    time = waveform()["time"]
    current = returning(time)
    current[(time > FALL) & (time <= FALL + EDGE)] = 50e-6
    assert wakeup.figures(waveform(current))["pd_current_ua"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("share", [0.994, 0.999])
def test_samples_at_the_ends_of_the_edges_are_left_out(share):
    # At a fine time step ngspice's first steps after each breakpoint land inside the edge, so pd
    # seems to rise late and to fall late, and the window's end reaches into the falling edge.
    offsets = EDGE * (1 - share) * np.array([0.5, 1.0])
    falling = FALL + offsets
    extra = np.concatenate([RISE + offsets, falling])
    time = waveform(extra_times=extra)["time"]
    current = returning(time)
    current[np.isin(time, falling)] = 1.5e-6
    run = waveform(current, extra_times=extra)
    assert np.min(run["drive"][np.isin(time, falling)]) == pytest.approx(share * SUPPLY)
    assert wakeup.figures(run)["pd_current_ua"] == pytest.approx(1.0, rel=1e-6)


def test_power_down_window_ends_one_millisecond_after_pd_rises():
    stop = FALL + 300e-6 + 21e-6
    run = waveform(stop=stop)
    time = run["time"]
    run["drive"] = np.interp(time, [0, RISE, RISE + EDGE, FALL + 300e-6, FALL + 300e-6 + EDGE, stop],
                             [0, 0, SUPPLY, SUPPLY, 0, 0])
    current = np.where(time < RISE + EDGE, RUNNING, LEAKAGE)
    current[(time > RISE + 1.1e-3) & (time < FALL + 300e-6)] = 1.5e-6
    run["current"] = current
    assert wakeup.figures(run)["pd_current_ua"] == pytest.approx(1.0, rel=1e-6)


# Fast-settle interval

def test_fast_settle_interval():
    figures = wakeup.figures(waveform(settle_release=0.42e-6))
    assert figures["fast_settle_us"] == pytest.approx(0.42, abs=2e-3)


# Garbled runs

def test_a_drive_that_never_rises_fails():
    run = waveform()
    run["drive"] = np.zeros_like(run["time"])
    with pytest.raises(SimulationError):
        wakeup.figures(run)


def test_a_drive_with_two_pulses_fails():
    run = waveform()
    run["drive"] = np.where((run["time"] > 500e-6) & (run["time"] < 501e-6), 0.0, run["drive"])
    with pytest.raises(SimulationError):
        wakeup.figures(run)


def test_a_run_that_stops_early_fails():
    run = waveform()
    keep = run["time"] < FALL + 10e-6
    with pytest.raises(SimulationError):
        wakeup.figures({name: values[keep] for name, values in run.items()})


def test_a_short_power_down_fails():
    run = waveform()
    run["drive"] = np.interp(run["time"], [0, RISE, RISE + EDGE, RISE + 500e-6, RISE + 500e-6 + EDGE, 1],
                             [0, 0, SUPPLY, SUPPLY, 0, 0])
    with pytest.raises(SimulationError):
        wakeup.figures(run)


def test_a_missing_or_garbled_file_fails(tmp_path, capsys):
    assert wakeup.main(["wakeup", str(tmp_path)]) == 1
    (tmp_path / wakeup.WAVEFORM).write_text("time current drive settle gate\n0 1 0 0 0\n1e-6 x 0 0 0\n")
    assert wakeup.main(["wakeup", str(tmp_path)]) == 1
    (tmp_path / wakeup.WAVEFORM).write_text("time current settle\n0 1 0\n1e-6 1 0\n")
    assert wakeup.main(["wakeup", str(tmp_path)]) == 1
    assert "perwa.wakeup" in capsys.readouterr().err
