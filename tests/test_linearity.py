import math

import numpy as np
import pytest

from perwa import linearity, rf


# Stage sweeps

def stage_grid(polynomial, drain_load=0.0):
    """A stage sweep about 0.6 V of gate and 0.8 V of drain, the drain pulled down by its load."""
    gate_points = linearity.sweep_points(linearity.GATE_SPAN, linearity.GATE_STEP)
    drain_points = linearity.sweep_points(linearity.DRAIN_SPAN, linearity.DRAIN_STEP)
    forced = np.linspace(0.8 - linearity.DRAIN_SPAN, 0.8 + linearity.DRAIN_SPAN, drain_points)
    gate = np.tile(np.linspace(0.6 - linearity.GATE_SPAN, 0.6 + linearity.GATE_SPAN, gate_points), drain_points)
    drain = np.repeat(forced, gate_points) - drain_load * (gate - 0.6) * 0.03
    return gate, drain, polynomial(gate - 0.6, drain - 0.8)


def test_known_stage_polynomial_returns_its_coefficients():
    def polynomial(vg, vd):
        return 5e-3 + 0.03 * vg + 2e-3 * vd + 0.1 * vg ** 2 + 8e-3 * vg * vd - 0.05 * vg ** 3 - 0.02 * vg ** 2 * vd

    coefficients = linearity.stage_coefficients(*stage_grid(polynomial, drain_load=60.0))
    assert coefficients[1, 0] == pytest.approx(0.03, rel=1e-6)
    assert coefficients[0, 1] == pytest.approx(2e-3, rel=1e-6)
    assert coefficients[2, 0] == pytest.approx(0.1, rel=1e-6)
    assert coefficients[1, 1] == pytest.approx(8e-3, rel=1e-6)
    assert coefficients[3, 0] == pytest.approx(-0.05, rel=1e-6)
    assert coefficients[2, 1] == pytest.approx(-0.02, rel=1e-6)
    assert linearity.gate_ip3(coefficients) == pytest.approx(math.sqrt(4 / 3 * 0.03 / 0.05))


def test_short_stage_sweep_fails():
    with pytest.raises(linearity.LinearityError, match="too few"):
        linearity.stage_coefficients([0.6, 0.61, 0.62], [0.8, 0.8, 0.8], [1e-3, 2e-3, 3e-3])


def test_stage_sweep_without_a_drain_step_fails():
    gate, drain, current = stage_grid(lambda vg, vd: 0.03 * vg + 0.1 * vg ** 2 - 0.05 * vg ** 3)
    with pytest.raises(linearity.LinearityError, match="spans"):
        linearity.stage_coefficients(gate, np.full_like(drain, 0.8), current)


def coefficients_of(gate=(), drain=(), mixed=()):
    """K of one stage from maps order to value, for gate, drain and mixed terms."""
    k = np.zeros((4, 4))
    for order, value in gate:
        k[order, 0] = value
    for order, value in drain:
        k[0, order] = value
    for (m, n), value in mixed:
        k[m, n] = value
    return k


def network(table, frequency=lambda order: 0):
    """A response function from a map (source, node) to a value or to a function of frequency."""
    def response(source, node, order):
        value = table.get((source, node), 0)
        return value(frequency(order)) if callable(value) else value
    return response


def intercept_dbm(coefficients, response):
    return linearity.available_dbm(linearity.cascade_ip3(coefficients, response), 1)


def memoryless_dbm(c1, c3):
    return linearity.available_dbm(math.sqrt(4 / 3 * abs(c1 / c3)), 1)


A1, A2, A3 = 2.0, 0.5, -0.3
B1, B2, B3 = 3.0, 0.8, -0.4


def two_stage(interstage):
    """Stage 1 feeds stage 2's gate through interstage, a function of the frequency in tone spacings."""
    coefficients = {1: coefficients_of(gate=[(1, A1), (2, A2), (3, A3)]),
                    2: coefficients_of(gate=[(1, B1), (2, B2), (3, B3)])}
    table = {("input", "gate1"): 1.0, ("input", "gate2"): lambda f: A1 * interstage(f),
             ("input", "out"): lambda f: A1 * B1 * interstage(f), (1, "gate2"): interstage,
             (1, "out"): lambda f: B1 * interstage(f), (2, "out"): 1.0}
    return coefficients, network(table, lambda order: order[0] * 20 + order[1] * 21)


def test_memoryless_cascade_follows_its_coefficients():
    coefficients, response = two_stage(lambda f: 1.0)
    expected = memoryless_dbm(A1 * B1, B1 * A3 + 2 * A1 * A2 * B2 + B3 * A1 ** 3)
    assert intercept_dbm(coefficients, response) == pytest.approx(expected, abs=0.01)


def test_second_order_path_of_reversed_sign_at_the_difference():
    # Of the square-law products, the one at f1 - f2 weighs twice the one at 2 f1.
    coefficients, response = two_stage(lambda f: -1.0 if abs(f) == 1 else 1.0)
    expected = memoryless_dbm(A1 * B1, B1 * A3 - 2 / 3 * A1 * A2 * B2 + B3 * A1 ** 3)
    assert intercept_dbm(coefficients, response) == pytest.approx(expected, abs=0.01)
    assert abs(expected - memoryless_dbm(A1 * B1, B1 * A3 + 2 * A1 * A2 * B2 + B3 * A1 ** 3)) > 2.5


def test_cascade_with_a_filter_follows_a_periodic_simulation():
    def interstage(f):
        return 0.7 * np.exp(-0.4j * f) / (1 + 0.05j * f) if f else 0.2

    coefficients, response = two_stage(interstage)
    samples, amplitude = 256, 1e-3
    bins = np.fft.fftfreq(samples, 1 / samples)
    time = np.arange(samples) / samples
    drive = amplitude * (np.cos(2 * np.pi * 20 * time) + np.cos(2 * np.pi * 21 * time))
    first = A1 * drive + A2 * drive ** 2 + A3 * drive ** 3
    gate2 = np.fft.ifft(np.fft.fft(first) * np.array([interstage(f) for f in bins])).real
    spectrum = np.abs(np.fft.fft(B1 * gate2 + B2 * gate2 ** 2 + B3 * gate2 ** 3))
    ratio = (spectrum[19] + spectrum[22]) / (spectrum[20] + spectrum[21]) / amplitude ** 2
    expected = linearity.available_dbm(1 / math.sqrt(ratio), 1)
    assert intercept_dbm(coefficients, response) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("fed_back", ["drain1", "gate1"])
def test_mixed_terms_mix_again_through_gate_and_drain(fed_back):
    # Stage 1's current is K11 vg vd + K21 vg^2 vd with vg = x and vd = c x, and rho i added to the
    # fed-back one, so to third order a2 = K11 c and a3 = K21 c + K11^2 c rho, times c more when
    # the gate is fed back.
    k11, k21, c, rho, b3 = 0.2, -0.3, 1.5, -4.0, -0.01
    coefficients = {1: coefficients_of(mixed=[((1, 1), k11), ((2, 1), k21)]),
                    2: coefficients_of(gate=[(1, B1), (2, B2), (3, b3)])}
    table = {("input", "gate1"): 1.0, ("input", "drain1"): c, ("input", "gate2"): A1,
             ("input", "out"): A1 * B1, (1, fed_back): rho, (1, "gate2"): 1.0, (1, "out"): B1, (2, "out"): 1.0}
    a2 = k11 * c
    a3 = k21 * c + k11 ** 2 * c * rho * (c if fed_back == "gate1" else 1)
    expected = memoryless_dbm(A1 * B1, B1 * a3 + 2 * A1 * a2 * B2 + b3 * A1 ** 3)
    assert intercept_dbm(coefficients, network(table)) == pytest.approx(expected, abs=0.01)


def test_gate_and_drain_enter_alike():
    gate_driven = {1: coefficients_of(gate=[(2, 0.1), (3, -0.05)])}
    drain_driven = {1: coefficients_of(drain=[(2, 0.1), (3, -0.05)])}
    common = {("input", "out"): 0.03, (1, "out"): 1.0}
    by_gate = network({**common, ("input", "gate1"): 1.0, (1, "gate1"): 5.0})
    by_drain = network({**common, ("input", "drain1"): 1.0, (1, "drain1"): 5.0})
    assert intercept_dbm(drain_driven, by_drain) == pytest.approx(intercept_dbm(gate_driven, by_gate), abs=1e-9)
    with pytest.raises(linearity.LinearityError, match="product ratio"):
        intercept_dbm(drain_driven, by_gate)


def test_stage_sweep_with_a_missing_column_fails(tmp_path):
    gate, drain, current = stage_grid(lambda vg, vd: 0.03 * vg + 0.1 * vg ** 2 - 0.05 * vg ** 3)
    rows = np.column_stack([gate, gate, drain, -current])
    np.savetxt(tmp_path / "stage1.txt", rows, header="v-sweep v(g1) v(d1) i(vdd)", comments="")
    with pytest.raises(linearity.LinearityError, match="columns"):
        linearity.stage_sweep(str(tmp_path), 1)


def test_stage_sweep_reads_the_current_into_the_drain(tmp_path):
    gate, drain, current = stage_grid(lambda vg, vd: 0.03 * vg + 0.1 * vg ** 2 - 0.05 * vg ** 3)
    rows = np.column_stack([gate, gate, drain, -current - 2e-3, np.full_like(gate, 2e-3)])
    np.savetxt(tmp_path / "stage1.txt", rows, header="v-sweep v(g1) v(d1) i(vdd) i(vdrain1)", comments="")
    assert linearity.stage_sweep(str(tmp_path), 1)[3, 0] == pytest.approx(-0.05, rel=1e-6)


def write_cascade(folder, drive=1.0, skip=None):
    count, start, stop = linearity.CASCADE_SWEEP
    for number, name in enumerate(("input", "stage1", "stage2")):
        lines = ["frequency " + " ".join(f"{vector} {vector}" for vector in linearity.CASCADE_VECTORS)]
        for row, frequency in enumerate(np.linspace(start, stop, count)):
            if row != skip:
                values = [drive, 0.0] + [number + frequency / 1e9, 0.1 * (number + 1)] * len(linearity.CASCADE_NODES)
                lines.append(f"{frequency:.8e} " + " ".join(f"{value:.8e}" for value in values))
        (folder / f"cascade_{name}.txt").write_text("\n".join(lines) + "\n")


def test_cascade_runs_give_each_response_and_its_conjugate(tmp_path):
    write_cascade(tmp_path)
    response = linearity.cascade_response(str(tmp_path))
    assert response(2, "gate2", (2, 0)) == pytest.approx(2 + 11.9 + 0.3j)
    assert response(1, "out", (1, -1)) == pytest.approx(1 + 0.1 - 0.2j)
    assert response("input", "drain1", (-1, 2)) == pytest.approx(6.15 + 0.1j)


def test_cascade_run_without_a_product_point_fails(tmp_path):
    write_cascade(tmp_path, skip=115)
    with pytest.raises(linearity.LinearityError, match="frequencies differ"):
        linearity.cascade_response(str(tmp_path))


def test_cascade_run_without_a_unit_drive_fails(tmp_path):
    write_cascade(tmp_path, drive=0.5)
    with pytest.raises(linearity.LinearityError, match="unit amplitude"):
        linearity.cascade_response(str(tmp_path))


def test_missing_cascade_run_fails(tmp_path):
    write_cascade(tmp_path)
    (tmp_path / "cascade_stage2.txt").unlink()
    with pytest.raises(rf.RfError, match="not found"):
        linearity.cascade_response(str(tmp_path))


# Intercept across the band

def write_stage(folder, stage, polynomial):
    gate, drain, current = stage_grid(polynomial)
    rows = np.column_stack([gate, gate, drain, -current, np.zeros_like(gate)])
    np.savetxt(folder / f"stage{stage}.txt", rows, header=f"v-sweep v(g{stage}) v(d{stage}) i(vdd) i(vdrain{stage})",
               comments="")


def write_network(folder, interstage):
    """Stage 1 into stage 2's gate through interstage, a function of frequency; both drains held."""
    values = {"input": {"v(g1)": 1.0, "v(xcore_g2)": lambda f: A1 * interstage(f),
                        "v(out)": lambda f: A1 * B1 * interstage(f)},
              "stage1": {"v(xcore_g2)": interstage, "v(out)": lambda f: B1 * interstage(f)},
              "stage2": {"v(out)": 1.0}}
    for name, table in values.items():
        lines = ["frequency " + " ".join(f"{vector} {vector}" for vector in linearity.CASCADE_VECTORS)]
        for frequency in linearity.cascade_frequencies():
            row = [1.0 if name == "input" else 0.0, 0.0]
            for vector in linearity.CASCADE_NODES.values():
                value = table.get(vector, 0.0)
                value = value(frequency) if callable(value) else value
                row += [value, 0.0]
            lines.append(f"{frequency:.8e} " + " ".join(f"{value:.8e}" for value in row))
        (folder / f"cascade_{name}.txt").write_text("\n".join(lines) + "\n")


def test_intercept_follows_the_interstage_gain_at_each_centre(tmp_path):
    # Stage 2's cubic alone against stage 1's small one: the intercept falls as the gain to stage 2's gate rises.
    a3 = -1e-4
    write_stage(tmp_path, 1, lambda vg, vd: A1 * vg + a3 * vg ** 3)
    write_stage(tmp_path, 2, lambda vg, vd: B1 * vg + B3 * vg ** 3)
    write_network(tmp_path, lambda f: 2.0 if f < 6.5e9 else 0.5)
    emf, _ = linearity.intercept(str(tmp_path), [4e9, 9e9])
    for intercept, gain in zip(emf, (2.0, 0.5)):
        expected = memoryless_dbm(A1 * B1 * gain, B1 * gain * a3 + B3 * (A1 * gain) ** 3)
        assert linearity.available_dbm(intercept, 1) == pytest.approx(expected, abs=0.01)
    assert 20 * math.log10(emf[1] / emf[0]) == pytest.approx(12.0, abs=0.1)


def test_intercept_beyond_the_cascade_grid_fails(tmp_path):
    write_stage(tmp_path, 1, lambda vg, vd: A1 * vg + A3 * vg ** 3)
    write_stage(tmp_path, 2, lambda vg, vd: B1 * vg + B3 * vg ** 3)
    write_network(tmp_path, lambda f: 1.0)
    with pytest.raises(linearity.LinearityError, match="no frequency point"):
        linearity.intercept(str(tmp_path), [6e9, 11e9])


def test_input_response_reads_the_interstage_node(tmp_path):
    write_network(tmp_path, lambda f: 2.0 if f < 6.5e9 else 0.5)
    response = linearity.input_response(str(tmp_path), "gate2", [4e9, 9e9])
    assert response == pytest.approx([2 * A1, 0.5 * A1])
    with pytest.raises(linearity.LinearityError, match="no frequency point"):
        linearity.input_response(str(tmp_path), "gate2", 4.02e9)
