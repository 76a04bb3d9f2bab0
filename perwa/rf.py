"""S-parameters, stability and noise figure from ngspice AC and noise output."""

import os
import sys
from dataclasses import dataclass

import numpy as np

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
TOLERANCE = 1e-6

BAND = (3.5e9, 9.5e9)
STABILITY_BAND = (0.1e9, 20e9)
S21_FREQUENCY = 6.5e9
PICOSECOND = 1e-12

# Largest turn of S21 between the two neighbours of a point whose group delay is taken
DELAY_TURN_MAX = np.pi / 2
# Evenness of the AC steps that the central difference assumes, as a share of one step
STEP_TOLERANCE = 1e-4
CODES = (0, 8, 15)

SP_VECTORS = ("v(p1)", "v(p2)", "v(in)", "v(out)")
NOISE_VECTORS = ("onoise_spectrum", "inoise_spectrum")
NOISE_FILE = "noise.txt"

# Drive levels of a valid run
DRIVE_MIN = 1e-3
IDLE_RATIO = 1e-9


class RfError(ValueError):
    pass


@dataclass
class Table:
    path: str
    frequency: np.ndarray
    vectors: dict


def sp_file(directory, code, port, run="sp"):
    return os.path.join(directory, f"{run}_code{code}_port{port}.txt")


def read_table(path, vectors, complex_values):
    """Read one file of ngspice wrdata with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise RfError(f"{path}: file not found")
    try:
        with open(path, encoding="ascii") as file:
            lines = file.read().splitlines()
    except UnicodeDecodeError:
        raise RfError(f"{path}: not a text file") from None
    if not lines:
        raise RfError(f"{path}: empty file")

    # Header
    header = lines[0].split()
    if not header or header[0] != "frequency":
        raise RfError(f"{path}: header must begin with 'frequency'")
    width = 2 if complex_values else 1
    columns = {}
    position = 1
    while position < len(header):
        name = header[position]
        if name in columns:
            raise RfError(f"{path}: vector {name} appears twice in the header")
        if header[position:position + width] != [name] * width:
            kind = "complex" if complex_values else "real"
            raise RfError(f"{path}: vector {name} is not written as {kind}")
        columns[name] = position
        position += width
    if set(columns) != set(vectors):
        raise RfError(f"{path}: header has vectors {sorted(columns)}, "
                      f"expected {sorted(vectors)}")

    # Data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(header):
            raise RfError(f"{path}:{number}: {len(tokens)} columns, "
                          f"header names {len(header)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise RfError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(row)):
            raise RfError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise RfError(f"{path}: no data rows")
    data = np.array(rows)

    # Frequency list
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RfError(f"{path}: frequencies must be positive and increasing")

    table = {}
    for name, column in columns.items():
        if complex_values:
            table[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            table[name] = data[:, column]
    return Table(path, frequency, table)


def point_index(frequency, target):
    matches = np.flatnonzero(np.abs(frequency - target) <= TOLERANCE * target)
    if matches.size != 1:
        raise RfError(f"no frequency point at {target:g} Hz")
    return int(matches[0])


def check_points(table, targets):
    for target in targets:
        try:
            point_index(table.frequency, target)
        except RfError as error:
            raise RfError(f"{table.path}: {error}") from None


def in_band(frequency, low, high):
    point_index(frequency, low)
    point_index(frequency, high)
    return (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))


def band_min(frequency, values, low, high):
    return float(np.min(values[in_band(frequency, low, high)]))


def band_max(frequency, values, low, high):
    return float(np.max(values[in_band(frequency, low, high)]))


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def ripple_db(frequency, s21, low, high):
    """Highest minus lowest |S21| from low to high, in dB."""
    gain = db(s21)
    return band_max(frequency, gain, low, high) - band_min(frequency, gain, low, high)


def group_delay(frequency, s21, low, high):
    """Frequencies from low to high and the group delay of S21 at each, in seconds."""
    band = np.flatnonzero(in_band(frequency, low, high))
    first, last = band[0], band[-1]
    if first == 0 or last == frequency.size - 1:
        raise RfError(f"no AC point outside {low:g} to {high:g} Hz, which the band ends' group delay needs")
    steps = np.diff(frequency[first - 1:last + 2])
    if np.max(np.abs(steps - steps[0])) > STEP_TOLERANCE * steps[0]:
        raise RfError(f"AC points from {low:g} to {high:g} Hz are not evenly spaced")
    if np.any(s21[first - 1:last + 2] == 0):
        raise RfError("S21 is zero in band, so its phase is undefined")

    # Group delay is taken at each AC point as the central difference of S21's phase over its two
    # neighbours. The phase change is the angle of their ratio, which needs no unwrapping as long as
    # S21 turns by less than 90 degrees over the two steps (1.25 ns of delay at 100 MHz steps).
    turn = np.angle(s21[first + 1:last + 2] / s21[first - 1:last])
    if np.max(np.abs(turn)) > DELAY_TURN_MAX:
        worst = frequency[first + int(np.argmax(np.abs(turn)))]
        raise RfError(f"S21 turns by more than 90 degrees over two AC steps at {worst:g} Hz, "
                      "too coarse a sweep for its group delay")
    span = 2 * np.pi * (frequency[first + 1:last + 2] - frequency[first - 1:last])
    return frequency[band], -turn / span


def band_delay(frequency, s21, low, high):
    """Group delay from low to high, weighted by |S21|^2, in seconds."""
    points, delay = group_delay(frequency, s21, low, high)
    power = np.abs(s21[in_band(frequency, low, high)]) ** 2
    return trapezoid(delay * power, points) / trapezoid(power, points)


def trapezoid(values, points):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def delay_figures(frequency, s21):
    """Gain ripple, and group delay at 6.5 GHz, its variation and the band delay in ps."""
    points, delay = group_delay(frequency, s21, *BAND)
    return {
        "s21_ripple_db": ripple_db(frequency, s21, *BAND),
        "group_delay_6g5_ps": float(delay[point_index(points, S21_FREQUENCY)]) / PICOSECOND,
        "group_delay_variation_ps": float(np.max(delay) - np.min(delay)) / PICOSECOND,
        "band_delay_ps": band_delay(frequency, s21, *BAND) / PICOSECOND,
    }


def check_drive(table, driven, idle):
    drive = np.abs(table.vectors[driven])
    rest = np.abs(table.vectors[idle])
    if np.min(drive) < DRIVE_MIN or np.max(rest / drive) > IDLE_RATIO:
        raise RfError(f"{table.path}: ports swapped or undriven, "
                      f"expected {driven} driven and {idle} at zero")


def s_parameters(port1, port2, input_vector="v(in)"):
    """S-matrix per frequency from the runs with port 1 and port 2 driven, port 1 at input_vector."""
    if not np.array_equal(port1.frequency, port2.frequency):
        raise RfError(f"{port1.path} and {port2.path}: frequency lists differ")
    check_drive(port1, "v(p1)", "v(p2)")
    check_drive(port2, "v(p2)", "v(p1)")

    # S_jk = (2 V_j - delta_jk E_k) / E_k
    drive1 = port1.vectors["v(p1)"]
    drive2 = port2.vectors["v(p2)"]
    s = np.empty((port1.frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (2 * port1.vectors[input_vector] - drive1) / drive1
    s[:, 1, 0] = 2 * port1.vectors["v(out)"] / drive1
    s[:, 0, 1] = 2 * port2.vectors[input_vector] / drive2
    s[:, 1, 1] = (2 * port2.vectors["v(out)"] - drive2) / drive2
    return s


def stability(s):
    """Rollett K and |delta| per frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise RfError("S12 S21 is zero at some frequency, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def noise_figure_db(inoise, source_resistance=Z0):
    """IEEE noise figure from the input-referred noise of a noiseless source."""
    # The source noise is taken at 290 K whatever temperature the simulation ran at.
    factor = 1 + inoise ** 2 / (4 * BOLTZMANN * T0 * source_resistance)
    return 10 * np.log10(factor)


def code_run(directory, code, run="sp"):
    """Frequency and S-matrix of one code of an sp run."""
    port1 = read_table(sp_file(directory, code, 1, run), SP_VECTORS, complex_values=True)
    port2 = read_table(sp_file(directory, code, 2, run), SP_VECTORS, complex_values=True)
    check_points(port1, (*BAND, S21_FREQUENCY, *STABILITY_BAND))
    return port1.frequency, s_parameters(port1, port2)


def sp_figures(directory):
    results = {code: code_run(directory, code) for code in CODES}

    # Gain and match at the middle code
    frequency, s = results[8]
    figures = {
        "s21_min_db": band_min(frequency, db(s[:, 1, 0]), *BAND),
        "s21_6g5_db": float(db(s[point_index(frequency, S21_FREQUENCY), 1, 0])),
        "s11_max_db": band_max(frequency, db(s[:, 0, 0]), *BAND),
        "s22_max_db": band_max(frequency, db(s[:, 1, 1]), *BAND),
        "s12_max_db": band_max(frequency, db(s[:, 0, 1]), *BAND),
    }

    # Stability over all codes
    k_values = []
    delta_values = []
    for frequency, s in results.values():
        k, delta = stability(s)
        k_values.append(band_min(frequency, k, *STABILITY_BAND))
        delta_values.append(band_max(frequency, delta, *STABILITY_BAND))
    figures["k_min"] = min(k_values)
    figures["delta_max"] = max(delta_values)

    # Ripple and delay at the middle code
    frequency, s = results[8]
    figures.update(delay_figures(frequency, s[:, 1, 0]))
    return figures


def run_figures(frequency, s):
    k, delta = stability(s)
    return {
        "s21_min_db": band_min(frequency, db(s[:, 1, 0]), *BAND),
        "s11_max_db": band_max(frequency, db(s[:, 0, 0]), *BAND),
        "k_min": band_min(frequency, k, *STABILITY_BAND),
        "delta_max": band_max(frequency, delta, *STABILITY_BAND),
    }


def code_figures(directory, code, run="sp"):
    """Gain, match and stability at one code of an sp run."""
    return run_figures(*code_run(directory, code, run))


# Supply connections of the package bench: a 0.3 nH flip-chip bump and a 2 nH bond wire
SUPPLIES = ("bump", "wire")

# The worse of the supplies for each figure that the package rows judge
WORSE = {"s21_min_db": min, "s11_max_db": max, "k_min": min, "delta_max": max,
         "s21_change_db": max, "s11_change_db": max}


def package_figures(directory):
    """The sp figures with each supply connection on vdd and their change from the ideal supply at
    code 8, the worse of the two first and then each supply's own."""
    ideal_run = code_run(directory, 8, run="sp_ideal")
    ideal = run_figures(*ideal_run)

    each = {}
    middles = {}
    for supply in SUPPLIES:
        runs = {code: code_run(directory, code, run=f"sp_{supply}") for code in CODES}
        if np.array_equal(runs[8][1], ideal_run[1]):
            raise RfError(f"the ideal-supply run at code 8 equals the {supply} run, "
                          "so the supply connection never changed")
        middles[supply] = runs[8][1]

        package = {code: run_figures(*run) for code, run in runs.items()}
        middle = package[8]
        each[supply] = {
            "s21_min_db": middle["s21_min_db"],
            "s11_max_db": middle["s11_max_db"],
            "k_min": min(figures["k_min"] for figures in package.values()),
            "delta_max": max(figures["delta_max"] for figures in package.values()),
            "s21_change_db": abs(middle["s21_min_db"] - ideal["s21_min_db"]),
            "s11_change_db": abs(middle["s11_max_db"] - ideal["s11_max_db"]),
        }
    if np.array_equal(*middles.values()):
        raise RfError("the bump and bond wire runs at code 8 are equal, so the inductance never changed")

    figures = {name: worse(each[supply][name] for supply in SUPPLIES) for name, worse in WORSE.items()}
    for supply in SUPPLIES:
        figures.update({f"{name}_{supply}": value for name, value in each[supply].items()})
    return figures


def noise_figures(directory):
    table = read_table(os.path.join(directory, NOISE_FILE), NOISE_VECTORS,
                       complex_values=False)
    check_points(table, BAND)
    nf = noise_figure_db(table.vectors["inoise_spectrum"])
    return {"nf_max_db": band_max(table.frequency, nf, *BAND)}


BENCHES = {"sp": sp_figures, "package": package_figures, "noise": noise_figures}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print("usage: python3 -m perwa.rf {sp|package|noise} [DIR]", file=sys.stderr)
        return 2
    bench = arguments[0]
    directory = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR") or "."

    try:
        figures = BENCHES[bench](directory)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise RfError(f"{name} is not a finite number ({value})")
    except (ValueError, OSError) as error:
        print(f"perwa.rf {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
