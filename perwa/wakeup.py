"""Power-down current, wake-up time, fast-settle interval and M1's gate from the wakeup bench's waveform."""

import os
import sys

import numpy as np

from perwa.spice import SimulationError
from perwa.waveform import average, crossing, read_waveform, settle_time, window

WAVEFORM = "wakeup.txt"
VECTORS = ("current", "drive", "settle", "gate")

# Power-down current is judged from 10 us to 1 ms after pd rises, wake-up over 20 us after it falls.
DOWN_START = 10e-6
DOWN_STOP = 1e-3
WINDOW = 20e-6
BEFORE = 1e-6
TOLERANCE = 0.01

# Share of the swing within which the drive sits at a level. The drive is an exact PWL source.
LEVEL_TOLERANCE = 1e-5


def edges(time, drive):
    """Times at which the pd drive leaves low and leaves high: the last samples at its levels.

    A sample counts as at a level only within LEVEL_TOLERANCE of the swing. At a fine time step
    ngspice's first sample after an edge's breakpoint lies tens of picoseconds into the edge, where
    the drive still reads over 99 % of its swing but the current has already moved. So the
    power-down window ends before the falling edge moves anything at any time step, and the
    wake-up time includes the whole edge.
    """
    swing = np.max(drive)
    if swing <= 0:
        raise SimulationError("the pd drive never rises")
    above = drive > 0.5 * swing
    changes = np.flatnonzero(np.diff(above.astype(int)))
    if len(changes) != 2 or above[changes[0]] or not above[changes[1]]:
        raise SimulationError(f"the pd drive crosses half its swing {len(changes)} times, not once up and once down")
    low = np.flatnonzero(drive[:changes[0] + 1] <= LEVEL_TOLERANCE * swing)
    high = np.flatnonzero(drive[:changes[1] + 1] >= (1 - LEVEL_TOLERANCE) * swing)
    if not low.size or not high.size:
        raise SimulationError("the pd drive does not start low")
    return float(time[low[-1]]), float(time[high[-1]])


def figures(waveform):
    time, current = waveform["time"], waveform["current"]
    rise, fall = edges(time, waveform["drive"])
    if fall - rise < DOWN_STOP * (1 - 1e-6):
        raise SimulationError(f"pd is high for {(fall - rise) * 1e6:g} us, less than {DOWN_STOP * 1e6:g} us")
    if time[0] > rise - BEFORE or time[-1] < fall + WINDOW * (1 - 1e-9):
        raise SimulationError("the run does not cover the microsecond before pd rises and the window after it falls")

    before = average(time, current, rise - BEFORE, rise)
    _, down = window(time, current, rise + DOWN_START, min(rise + DOWN_STOP, fall))

    # A signal that has not returned by the end of the window reads the whole window.
    def return_time(values, target):
        points, samples = window(time, values, fall, fall + WINDOW)
        settled = settle_time(points, samples, target, TOLERANCE)
        return WINDOW if settled is None else settled - fall

    wake = return_time(current, before)
    gate = return_time(waveform["gate"], average(time, waveform["gate"], rise - BEFORE, rise))

    # Fast-settle interval, until the switch's control falls through half the swing
    half = 0.5 * np.max(waveform["drive"])
    points, settle = window(time, waveform["settle"], fall, fall + WINDOW)
    below = np.flatnonzero(settle < half)
    if not below.size:
        release = WINDOW
    elif below[0] == 0:
        release = 0.0
    else:
        release = crossing(points, settle, half, below[0] - 1) - fall

    return {
        "pd_current_ua": float(np.max(down)) * 1e6,
        "wake_time_us": wake * 1e6,
        "fast_settle_us": release * 1e6,
        "gate_settle_us": gate * 1e6,
        "running_current_ma": before * 1e3,
    }


def read(folder):
    return read_waveform(os.path.join(folder, WAVEFORM), 0, VECTORS)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        for name, value in figures(read(folder)).items():
            print(f"{name} = {value:.4f}")
    except (SimulationError, OSError) as error:
        print(f"perwa.wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
