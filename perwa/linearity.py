"""Low-frequency linearity of Perwa, from DC sweeps of each stage and the cascade's small-signal responses."""

import math
import os

import numpy as np

from perwa import rf
from perwa.spice import SimulationError
from perwa.waveform import read_columns

Z0 = rf.Z0

# Two tones 100 MHz apart about 6 GHz
TONE_SPACING = 100e6
TONE_CENTRE = 6e9


def tone_pair(centre):
    return (centre - TONE_SPACING / 2, centre + TONE_SPACING / 2)


TONES = tone_pair(TONE_CENTRE)

# Gate and drain sweep of each stage about its bias point
GATE_SPAN = 0.04
GATE_STEP = 0.002
DRAIN_SPAN = 0.1
DRAIN_STEP = 0.05
POLYNOMIAL_ORDER = 5
DRAIN_ORDER = 3

# Each stage's gate and drain, and the node forced to move its drain at DC. Stage 2's are inner nets
# of the flat macro, whose body the decks place at their top level.
STAGE_NODES = {1: ("g1", "d1"), 2: ("xcore_g2", "xcore_d2")}
DRAIN_FEEDS = {1: "d1", 2: "pk"}

# Small-signal runs of the cascade, on a 50 MHz grid that holds the tones, the products, their
# difference and their sums for tone pairs about any point of the model's fit, 3 to 10 GHz
CASCADE_SWEEP = (401, 0.1e9, 20.1e9)
CASCADE_NODES = {"gate1": "v(g1)", "drain1": "v(d1)", "gate2": "v(xcore_g2)", "drain2": "v(xcore_d2)", "out": "v(out)"}
CASCADE_VECTORS = ("v(p1)", *CASCADE_NODES.values())


class LinearityError(SimulationError):
    pass


# Stage polynomials and the cascade

def sweep_points(span, step):
    return round(2 * span / step) + 1


def stage_coefficients(gate, drain, current):
    """Drain current of one stage as a polynomial in gate and drain voltage about the middle of its sweep.

    Returns K with K[m, n] the coefficient of vg^m vd^n in A/V^(m+n), up to third order.
    """
    gate, drain, current = (np.asarray(values, dtype=float) for values in (gate, drain, current))
    orders = [(m, n) for m in range(POLYNOMIAL_ORDER + 1) for n in range(DRAIN_ORDER + 1) if m + n <= POLYNOMIAL_ORDER]
    if not gate.size == drain.size == current.size or gate.size < 2 * len(orders):
        raise LinearityError("too few points in the stage sweep")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain)) and np.all(np.isfinite(current))):
        raise LinearityError("stage sweep holds a value that is not finite")
    middle = gate.size // 2
    x = (gate - gate[middle]) / GATE_SPAN
    y = (drain - drain[middle]) / DRAIN_SPAN
    if np.ptp(x) < 1 or np.ptp(y) < 0.5:
        raise LinearityError(f"stage sweep spans {np.ptp(gate):.3g} V of gate and {np.ptp(drain):.3g} V of drain")
    columns = np.column_stack([x ** m * y ** n for m, n in orders])
    solution = np.linalg.lstsq(columns, current, rcond=None)[0]
    coefficients = np.zeros((4, 4))
    for (m, n), value in zip(orders, solution):
        if m + n <= 3:
            coefficients[m, n] = value / (GATE_SPAN ** m * DRAIN_SPAN ** n)
    if coefficients[1, 0] <= 0 or coefficients[3, 0] == 0:
        raise LinearityError(f"stage sweep gives gm {coefficients[1, 0]:.3g} S and cubic {coefficients[3, 0]:.3g} A/V^3")
    return coefficients


def gate_ip3(coefficients):
    """Peak gate voltage at the third-order intercept with the drain held."""
    return math.sqrt(4 / 3 * abs(coefficients[1, 0] / coefficients[3, 0]))


def multiply(first, second):
    """Product of two spectra, each a map from order (a, b), at a f1 + b f2, to a complex amplitude."""
    product = {}
    for p, left in first.items():
        for q, right in second.items():
            order = (p[0] + q[0], p[1] + q[1])
            product[order] = product.get(order, 0) + left * right
    return product


FIRST_ORDERS = ((1, 0), (-1, 0), (0, 1), (0, -1))
SECOND_ORDERS = ((2, 0), (1, -1), (-1, 1), (0, 2))
PRODUCT_ORDERS = ((2, -1), (-1, 2))


def cascade_ratio(coefficients, response):
    """Third-order products against the tones at the output, for two tones of unit amplitude.

    coefficients maps each stage to its K; response(source, node, order) is the small-signal
    response at node to a unit source at a f1 + b f2, the source being "input" or a stage whose
    current is drawn from its drain. The second-order voltages at each gate and drain are mixed
    again in the square-law terms, with the phases that the network gives them at f1 - f2 and 2 f1.
    """
    nodes = {stage: (f"gate{stage}", f"drain{stage}") for stage in coefficients}

    def spectrum(source, node, orders, amplitudes):
        return {order: response(source, node, order) * amplitudes[order] for order in orders}

    # First order, half the unit tone in each exponential
    half = dict.fromkeys(FIRST_ORDERS, 0.5)
    first = {node: spectrum("input", node, FIRST_ORDERS, half) for pair in nodes.values() for node in pair}
    first["out"] = spectrum("input", "out", FIRST_ORDERS, half)

    # Second-order currents and the voltages that they raise
    second_current = {}
    for stage, (gate, drain) in nodes.items():
        k = coefficients[stage]
        g, d = first[gate], first[drain]
        terms = [(k[2, 0], g, g), (k[1, 1], g, d), (k[0, 2], d, d)]
        second_current[stage] = {order: sum(c * multiply(a, b).get(order, 0) for c, a, b in terms)
                                  for order in SECOND_ORDERS}
    second = {node: {order: sum(response(stage, node, order) * second_current[stage][order] for stage in nodes)
                     for order in SECOND_ORDERS} for pair in nodes.values() for node in pair}

    # Third-order currents, cubic terms and second-order voltages mixed again
    products = dict.fromkeys(PRODUCT_ORDERS, 0)
    for stage, (gate, drain) in nodes.items():
        k = coefficients[stage]
        g, d, g2, d2 = first[gate], first[drain], second[gate], second[drain]
        cubic = [(k[3, 0], g, g, g), (k[2, 1], g, g, d), (k[1, 2], g, d, d), (k[0, 3], d, d, d)]
        mixed = [(2 * k[2, 0], g, g2), (k[1, 1], g, d2), (k[1, 1], d, g2), (2 * k[0, 2], d, d2)]
        for order in PRODUCT_ORDERS:
            current = sum(c * multiply(multiply(a, b), e).get(order, 0) for c, a, b, e in cubic)
            current += sum(c * multiply(a, b).get(order, 0) for c, a, b in mixed)
            products[order] += response(stage, "out", order) * current

    tones = np.mean([abs(first["out"][order]) for order in ((1, 0), (0, 1))])
    return np.mean([abs(value) for value in products.values()]) / tones


def cascade_ip3(coefficients, response):
    """Tone amplitude at the source's EMF at the third-order intercept."""
    ratio = cascade_ratio(coefficients, response)
    if not np.isfinite(ratio) or ratio <= 0:
        raise LinearityError(f"cascade gives a product ratio of {ratio:.3g}")
    return 1 / math.sqrt(ratio)


def available_dbm(peak, share):
    """Available power of a 50 ohm source whose EMF gives peak volts at rfin through share."""
    return 10 * math.log10((peak / share) ** 2 / (8 * Z0) / 1e-3)


# Run output

def stage_sweep(folder, stage):
    rows = read_columns(os.path.join(folder, f"stage{stage}.txt"),
                        sweep_points(GATE_SPAN, GATE_STEP) * sweep_points(DRAIN_SPAN, DRAIN_STEP))
    if rows.shape[1] != 5:
        raise LinearityError(f"{folder}: stage{stage}.txt has {rows.shape[1]} columns, expected 5")
    return stage_coefficients(rows[:, 1], rows[:, 2], -(rows[:, 3] + rows[:, 4]))


def cascade_frequencies():
    count, start, stop = CASCADE_SWEEP
    return np.linspace(start, stop, count)


def cascade_tables(folder, sources=("input", 1, 2)):
    """The small-signal runs of the cascade in folder, each on the whole grid, the input run at unit drive."""
    names = {"input": "input", 1: "stage1", 2: "stage2"}
    tables = {source: rf.read_table(os.path.join(folder, f"cascade_{names[source]}.txt"), CASCADE_VECTORS,
                                    complex_values=True) for source in sources}
    expected = cascade_frequencies()
    for table in tables.values():
        if table.frequency.size != expected.size or not np.allclose(table.frequency, expected, rtol=1e-9):
            raise LinearityError(f"{table.path}: frequencies differ from the cascade sweep of {CASCADE_SWEEP[0]} points")
    if "input" in tables and np.any(np.abs(tables["input"].vectors["v(p1)"] - 1) > 1e-6):
        raise LinearityError(f"{tables['input'].path}: port 1 is not driven with unit amplitude")
    return tables


def input_response(folder, node, frequency):
    """Response of node to the source's EMF at each of frequency, from the cascade's input run."""
    table = cascade_tables(folder, ("input",))["input"]
    try:
        points = [rf.point_index(table.frequency, value) for value in np.atleast_1d(frequency)]
    except rf.RfError as error:
        raise LinearityError(f"{table.path}: {error}") from None
    return table.vectors[CASCADE_NODES[node]][points]


def responses(tables, tones):
    """The response function of cascade_ratio for two tones, from the cascade's runs."""
    expected = cascade_frequencies()

    def response(source, node, order):
        frequency = order[0] * tones[0] + order[1] * tones[1]
        value = tables[source].vectors[CASCADE_NODES[node]][rf.point_index(expected, abs(frequency))]
        return value if frequency > 0 else np.conj(value)

    return response


def cascade_response(folder, tones=TONES):
    """The response function of cascade_ratio, from the three small-signal runs in folder."""
    return responses(cascade_tables(folder), tones)


def intercept(folder, centres=(TONE_CENTRE,)):
    """Tone amplitude at the source's EMF at the third-order intercept about each centre, and each stage's K,
    from the runs in folder."""
    coefficients = {stage: stage_sweep(folder, stage) for stage in STAGE_NODES}
    tables = cascade_tables(folder)
    try:
        emf = [cascade_ip3(coefficients, responses(tables, tone_pair(centre))) for centre in centres]
    except rf.RfError as error:
        raise LinearityError(f"{folder}: cascade runs: {error}") from None
    return np.array(emf), coefficients
