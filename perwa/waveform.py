"""Waveforms that ngspice writes with wrdata, and the times and averages read from them."""

import os

import numpy as np

from perwa.spice import SimulationError


def read_waveform(path, stop, vectors):
    """Time and the vectors of one wrdata file; a short, garbled or unfinished run fails."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no waveform written")
    with open(path) as file:
        header = file.readline().split()
        try:
            data = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: unparsed waveform: {error}") from None
    if header != ["time", *vectors]:
        raise SimulationError(f"{path}: header {header}, expected time and {list(vectors)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: value not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{path}: the transient ends at {time[-1]:g} s, not {stop:g} s")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_columns(path, count):
    """Rows of a real wrdata file: a header line, then count rows of numbers."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: file not found")
    with open(path) as file:
        lines = [line for line in file.read().splitlines()[1:] if line.strip()]
    try:
        rows = np.array([[float(token) for token in line.split()] for line in lines])
    except ValueError:
        raise SimulationError(f"{path}: not a number in a data row") from None
    if rows.ndim != 2 or rows.shape[0] != count or rows.shape[1] < 2 or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: expected {count} rows of finite numbers")
    return rows


def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def average(time, values, start, stop):
    points, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, points) / (stop - start))


def crossing(time, values, level, index):
    """Time at which values pass level between samples index and index + 1."""
    pair = values[index:index + 2]
    order = np.argsort(pair)
    return float(np.interp(level, pair[order], time[index:index + 2][order]))


def first_reach(time, values, level):
    """Time at which values first reach level, or None."""
    above = np.flatnonzero(values >= level)
    if not above.size:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    return float(np.interp(level, values[index - 1:index + 1], time[index - 1:index + 1]))


def settle_time(time, values, final, tolerance):
    """Time after which values stay within tolerance of final, or None if the last point is outside."""
    outside = np.flatnonzero(np.abs(values - final) > tolerance * abs(final))
    if not outside.size:
        return float(time[0])
    index = outside[-1]
    if index == len(values) - 1:
        return None
    edge = final * (1 + tolerance if values[index] > final else 1 - tolerance)
    return crossing(time, values, edge, index)
