import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from perwa import model, rf

KNOWN = {"gain": 0.13, "zero_frequency": 3.5e9, "pole_frequency": 5.5e9, "pole_quality": 0.8}
CARD = {"rin": 50.0, "lin": 0.6e-9, "cin": 1.1e-12, "rout": 110.0, "noise_density": 0.4e-9,
        "input_ip3": 0.17, **KNOWN}


def fit_frequencies():
    frequency = model.sweep_frequencies()
    keep = np.abs(frequency - model.COMPARE_FREQUENCY) > 1e6
    return frequency[keep]


# Gain fit

@pytest.mark.parametrize("pole_frequency, pole_quality", [(5.5e9, 0.8), (6e9, 0.4)])
def test_known_two_pole_response_returns_its_poles(pole_frequency, pole_quality):
    known = dict(KNOWN, pole_frequency=pole_frequency, pole_quality=pole_quality)
    frequency = fit_frequencies()
    fitted, rms = model.fit_gain(frequency, model.transfer(known, frequency))
    expected = sorted(model.poles(known), key=lambda pole: (pole.real, pole.imag))
    found = sorted(model.poles(fitted), key=lambda pole: (pole.real, pole.imag))
    for want, got in zip(expected, found):
        assert abs(got - want) <= 0.01 * abs(want)
    assert fitted["zero_frequency"] == pytest.approx(known["zero_frequency"], rel=0.01)
    assert rms < 1e-3


def test_fit_refuses_a_response_with_a_bad_point():
    frequency = fit_frequencies()
    response = model.transfer(KNOWN, frequency)
    response[10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_gain(frequency, response)


def test_input_fit_follows_a_series_rlc():
    frequency = fit_frequencies()
    fitted = model.fit_input(frequency, model.input_impedance(CARD, frequency))
    for name in ("rin", "lin", "cin"):
        assert fitted[name] == pytest.approx(CARD[name], rel=1e-6)


# Cubic term

def stage_grid(polynomial, drain_load=0.0):
    """A stage sweep about 0.6 V of gate and 0.8 V of drain, the drain pulled down by its load."""
    gate_points = model.sweep_points(model.GATE_SPAN, model.GATE_STEP)
    drain_points = model.sweep_points(model.DRAIN_SPAN, model.DRAIN_STEP)
    forced = np.linspace(0.8 - model.DRAIN_SPAN, 0.8 + model.DRAIN_SPAN, drain_points)
    gate = np.tile(np.linspace(0.6 - model.GATE_SPAN, 0.6 + model.GATE_SPAN, gate_points), drain_points)
    drain = np.repeat(forced, gate_points) - drain_load * (gate - 0.6) * 0.03
    return gate, drain, polynomial(gate - 0.6, drain - 0.8)


def test_known_stage_polynomial_returns_its_coefficients():
    def polynomial(vg, vd):
        return 5e-3 + 0.03 * vg + 2e-3 * vd + 0.1 * vg ** 2 + 8e-3 * vg * vd - 0.05 * vg ** 3 - 0.02 * vg ** 2 * vd

    coefficients = model.stage_coefficients(*stage_grid(polynomial, drain_load=60.0))
    assert coefficients[1, 0] == pytest.approx(0.03, rel=1e-6)
    assert coefficients[0, 1] == pytest.approx(2e-3, rel=1e-6)
    assert coefficients[2, 0] == pytest.approx(0.1, rel=1e-6)
    assert coefficients[1, 1] == pytest.approx(8e-3, rel=1e-6)
    assert coefficients[3, 0] == pytest.approx(-0.05, rel=1e-6)
    assert coefficients[2, 1] == pytest.approx(-0.02, rel=1e-6)
    assert model.gate_ip3(coefficients) == pytest.approx(math.sqrt(4 / 3 * 0.03 / 0.05))


def test_short_stage_sweep_fails():
    with pytest.raises(model.ModelError, match="too few"):
        model.stage_coefficients([0.6, 0.61, 0.62], [0.8, 0.8, 0.8], [1e-3, 2e-3, 3e-3])


def test_stage_sweep_without_a_drain_step_fails():
    gate, drain, current = stage_grid(lambda vg, vd: 0.03 * vg + 0.1 * vg ** 2 - 0.05 * vg ** 3)
    with pytest.raises(model.ModelError, match="spans"):
        model.stage_coefficients(gate, np.full_like(drain, 0.8), current)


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
    return model.available_dbm(model.cascade_ip3(coefficients, response), 1)


def memoryless_dbm(c1, c3):
    return model.available_dbm(math.sqrt(4 / 3 * abs(c1 / c3)), 1)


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
    expected = model.available_dbm(1 / math.sqrt(ratio), 1)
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
    with pytest.raises(model.ModelError, match="product ratio"):
        intercept_dbm(drain_driven, by_gate)


def test_stage_sweep_with_a_missing_column_fails(tmp_path):
    gate, drain, current = stage_grid(lambda vg, vd: 0.03 * vg + 0.1 * vg ** 2 - 0.05 * vg ** 3)
    rows = np.column_stack([gate, gate, drain, -current])
    np.savetxt(tmp_path / "stage1.txt", rows, header="v-sweep v(g1) v(d1) i(vdd)", comments="")
    with pytest.raises(model.ModelError, match="columns"):
        model.stage_sweep(str(tmp_path), 1)


def test_stage_sweep_reads_the_current_into_the_drain(tmp_path):
    gate, drain, current = stage_grid(lambda vg, vd: 0.03 * vg + 0.1 * vg ** 2 - 0.05 * vg ** 3)
    rows = np.column_stack([gate, gate, drain, -current - 2e-3, np.full_like(gate, 2e-3)])
    np.savetxt(tmp_path / "stage1.txt", rows, header="v-sweep v(g1) v(d1) i(vdd) i(vdrain1)", comments="")
    assert model.stage_sweep(str(tmp_path), 1)[3, 0] == pytest.approx(-0.05, rel=1e-6)


def write_cascade(folder, drive=1.0, skip=None):
    count, start, stop = model.CASCADE_SWEEP
    for number, name in enumerate(("input", "stage1", "stage2")):
        lines = ["frequency " + " ".join(f"{vector} {vector}" for vector in model.CASCADE_VECTORS)]
        for row, frequency in enumerate(np.linspace(start, stop, count)):
            if row != skip:
                values = [drive, 0.0] + [number + frequency / 1e9, 0.1 * (number + 1)] * len(model.CASCADE_NODES)
                lines.append(f"{frequency:.8e} " + " ".join(f"{value:.8e}" for value in values))
        (folder / f"cascade_{name}.txt").write_text("\n".join(lines) + "\n")


def test_cascade_runs_give_each_response_and_its_conjugate(tmp_path):
    write_cascade(tmp_path)
    response = model.cascade_response(str(tmp_path))
    assert response(2, "gate2", (2, 0)) == pytest.approx(2 + 11.9 + 0.3j)
    assert response(1, "out", (1, -1)) == pytest.approx(1 + 0.1 - 0.2j)
    assert response("input", "drain1", (-1, 2)) == pytest.approx(6.15 + 0.1j)


def test_cascade_run_without_a_product_point_fails(tmp_path):
    write_cascade(tmp_path, skip=115)
    with pytest.raises(model.ModelError, match="frequencies differ"):
        model.cascade_response(str(tmp_path))


def test_cascade_run_without_a_unit_drive_fails(tmp_path):
    write_cascade(tmp_path, drive=0.5)
    with pytest.raises(model.ModelError, match="unit amplitude"):
        model.cascade_response(str(tmp_path))


def test_missing_cascade_run_fails(tmp_path):
    write_cascade(tmp_path)
    (tmp_path / "cascade_stage2.txt").unlink()
    with pytest.raises(rf.RfError, match="not found"):
        model.cascade_response(str(tmp_path))


def test_two_tone_run_of_a_known_cubic_gives_its_ip3():
    coefficient = 20.0
    amplitude = model.tone_amplitude(model.TONE_POWER_DBM)
    time = np.arange(round((model.SETTLE + model.WINDOW) / model.TIME_STEP) + 1) * model.TIME_STEP
    drive = amplitude * sum(np.cos(2 * np.pi * tone * time) for tone in model.TONES)
    output = drive - coefficient * drive ** 3
    intercept = math.sqrt(4 / (3 * coefficient))
    expected = 10 * math.log10(intercept ** 2 / (8 * rf.Z0) / 1e-3)
    assert model.two_tone_ip3(time, output, model.TONE_POWER_DBM) == pytest.approx(expected, abs=0.1)


# Run output

def write_sweep(path, frequency, rows=None):
    names = rf.SP_VECTORS
    with open(path, "w") as file:
        file.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for value in frequency:
            file.write(f"{value:.6e} " + (rows or "1 0 0 0 0.5 0 0.1 0") + "\n")


def write_noise(path):
    with open(path, "w") as file:
        file.write("frequency onoise_spectrum inoise_spectrum\n")
        for value in np.linspace(3.5e9, 9.5e9, model.NOISE_POINTS[0]):
            file.write(f"{value:.6e} 1e-9 1e-9\n")


def test_run_with_a_missing_point_fails(tmp_path):
    frequency = model.sweep_frequencies()
    write_sweep(tmp_path / "transistors_port1.txt", np.delete(frequency, 20))
    write_sweep(tmp_path / "transistors_port2.txt", np.delete(frequency, 20), "0 0 1 0 0 0 0.5 0")
    write_noise(tmp_path / "transistors_noise.txt")
    with pytest.raises(model.ModelError, match="frequencies differ"):
        model.network(str(tmp_path), "transistors")


def test_garbled_run_fails(tmp_path):
    frequency = model.sweep_frequencies()
    write_sweep(tmp_path / "transistors_port1.txt", frequency, "1 0 0 0 0.5 zero 0.1 0")
    write_sweep(tmp_path / "transistors_port2.txt", frequency, "0 0 1 0 0 0 0.5 0")
    write_noise(tmp_path / "transistors_noise.txt")
    with pytest.raises(rf.RfError, match="not a number"):
        model.network(str(tmp_path), "transistors")


def test_short_gate_sweep_file_fails(tmp_path):
    path = tmp_path / "stage1.txt"
    path.write_text("v-sweep i(vdd)\n0.5 -1e-3\n0.502 -1.1e-3\n")
    with pytest.raises(model.ModelError, match="expected 41 rows"):
        model.read_columns(str(path), 41)


# Model card

def test_card_reads_back(tmp_path):
    path = tmp_path / model.CARD
    model.write_card(str(path), CARD, "test")
    assert model.read_card(str(path)) == pytest.approx(CARD, rel=1e-6)


def test_card_with_a_missing_parameter_fails(tmp_path):
    path = tmp_path / model.CARD
    model.write_card(str(path), CARD, "test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("+ pole_quality=")))
    with pytest.raises(model.ModelError, match="pole_quality"):
        model.read_card(str(path))


def test_card_writer_refuses_a_missing_parameter(tmp_path):
    parameters = dict(CARD)
    del parameters["rout"]
    with pytest.raises(model.ModelError, match="rout"):
        model.write_card(str(tmp_path / model.CARD), parameters, "test")


def test_card_with_a_zero_gain_fails(tmp_path):
    path = tmp_path / model.CARD
    model.write_card(str(path), dict(CARD, gain=0.0), "test")
    with pytest.raises(model.ModelError, match="gain"):
        model.read_card(str(path))


def test_every_card_parameter_is_in_the_source():
    assert sorted(model.parameter_names()) == sorted(CARD)


# The compiled model against its equations

def test_compiled_model_follows_its_equations(tmp_path):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on the PATH"
    compiled = tmp_path / "perwa_lna.osdi"
    result = subprocess.run([openvaf, model.SOURCE, "-o", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    card = tmp_path / model.CARD
    model.write_card(str(card), CARD, "test")
    model.simulate(model.model_deck("", str(card)), str(tmp_path), "model", models=[str(compiled)])
    frequency, s, noise = model.network(str(tmp_path), "model")

    # S21 and S11 between 50 ohm ports with the mixer's 100 fF
    zin = model.input_impedance(CARD, frequency)
    load = 1 / CARD["rout"] + 1 / rf.Z0 + 2j * np.pi * frequency * model.MIXER_CAPACITANCE
    s21 = 2 * zin / (zin + rf.Z0) * model.transfer(CARD, frequency) / load
    assert np.max(np.abs(rf.db(s[:, 1, 0]) - rf.db(s21))) < 0.01
    assert np.allclose(s[:, 0, 0], (zin - rf.Z0) / (zin + rf.Z0), atol=1e-4)

    # Input-referred noise at the source
    share = np.abs(model.input_impedance(CARD, noise.frequency) / (model.input_impedance(CARD, noise.frequency) + rf.Z0))
    assert np.allclose(noise.vectors["inoise_spectrum"], CARD["noise_density"] / share, rtol=1e-3)

    # Two tones at -30 dBm
    share_at_tones = abs(model.input_impedance(CARD, 6e9) / (model.input_impedance(CARD, 6e9) + rf.Z0))
    expected = model.available_dbm(CARD["input_ip3"], share_at_tones)
    assert model.two_tone_result(str(tmp_path), "model", model.TONE_POWER_DBM) == pytest.approx(expected, abs=0.1)


# Card tables

def signoff_runs(folder, corners):
    for corner in corners:
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        model.write_card(str(run / model.CARD), dict(CARD, gain=0.1 + corners.index(corner) / 100), "test")
        (run / "command.log").write_text("s21_error_db = 0.0300\niip3_dbm = -5.5000\n")


def test_cards_table_lists_every_corner(tmp_path, capsys):
    corners = model.views.corners()
    signoff_runs(tmp_path, corners)
    model.cards(str(tmp_path))
    output = capsys.readouterr().out
    assert "| gain | 0.1 | 0.11 | 0.12 | 0.13 | 0.14 |" in output
    assert "| iip3_dbm | -5.5000 |" in output


def test_cards_table_fails_without_a_corner(tmp_path):
    signoff_runs(tmp_path, model.views.corners()[:-1])
    with pytest.raises(model.ModelError, match="no model card"):
        model.cards(str(tmp_path))
