import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from perwa import linearity, model, rf

KNOWN = {"gain": 0.13, "zero_frequency": 3.5e9, "pole_frequency": 5.5e9, "pole_quality": 0.8}
STAGE1 = {"gain": 2.2, "zero_frequency": 11e9, "pole_frequency": 6e9, "pole_quality": 0.6}
STAGE2 = {"gain": 0.06, "zero_frequency": 2.5e9, "pole_frequency": 9e9, "pole_quality": 0.4}
CARD = {"rin": 50.0, "lin": 0.6e-9, "cin": 1.1e-12, "rout": 110.0, "noise_density": 0.4e-9,
        "interstage_ip3": 0.45, **model.card_names(STAGE1, 1), **model.card_names(STAGE2, 2)}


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


def test_known_stages_come_back_from_the_gate_and_s21():
    frequency = fit_frequencies()
    zin = model.with_pad(model.input_impedance(CARD, frequency), frequency)
    gate = model.interstage_response(CARD, frequency)
    s21 = 2 * model.source_share(CARD, frequency) * model.transconductance(CARD, frequency) / model.output_load(
        CARD, frequency)
    stage1, stage2, stage1_rms, rms = model.fit_stages(frequency, gate, s21, zin, CARD["rout"])
    for known, fitted in ((STAGE1, stage1), (STAGE2, stage2)):
        for want, got in zip(sorted(model.poles(known), key=np.imag), sorted(model.poles(fitted), key=np.imag)):
            assert abs(got - want) <= 0.01 * abs(want)
        assert fitted["zero_frequency"] == pytest.approx(known["zero_frequency"], rel=0.01)
        assert fitted["gain"] == pytest.approx(known["gain"], rel=0.01)
    assert stage1_rms < 1e-3 and rms < 1e-3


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


def test_input_fit_takes_the_pad_off_first():
    frequency = fit_frequencies()
    measured = model.with_pad(model.input_impedance(CARD, frequency), frequency)
    fitted = model.fit_input(frequency, model.behind_pad(measured, frequency))
    for name in ("rin", "lin", "cin"):
        assert fitted[name] == pytest.approx(CARD[name], rel=1e-6)


def test_pad_lies_across_the_input():
    # 50 ohm beside 32 fF at 6.5 GHz, worked by hand
    assert model.with_pad(50.0, 6.5e9, 32e-15) == pytest.approx(49.79 - 3.254j, abs=0.01)
    assert model.behind_pad(49.79 - 3.254j, 6.5e9, 32e-15) == pytest.approx(50.0, abs=0.01)


def test_both_decks_place_the_pad_at_rfin():
    assert "Cpad in 0 {pad_capacitance}" in model.ports()
    assert "Cpad in 0 {pad_capacitance}" in model.ports(model.TONE_POWER_DBM)


def two_tone_time():
    return np.arange(round((model.SETTLE + model.WINDOW) / model.TIME_STEP) + 1) * model.TIME_STEP


@pytest.mark.parametrize("centre", model.TWO_TONE_CENTRES)
def test_two_tone_run_of_a_known_cubic_gives_its_ip3(centre):
    coefficient = 20.0
    amplitude = model.tone_amplitude(model.TONE_POWER_DBM)
    time = two_tone_time()
    tones = linearity.tone_pair(centre)
    drive = amplitude * sum(np.cos(2 * np.pi * tone * time) for tone in tones)
    output = drive - coefficient * drive ** 3
    intercept = math.sqrt(4 / (3 * coefficient))
    expected = 10 * math.log10(intercept ** 2 / (8 * rf.Z0) / 1e-3)
    assert model.two_tone_ip3(time, output, model.TONE_POWER_DBM, tones) == pytest.approx(expected, abs=0.1)


def test_two_tone_reads_the_products_of_its_own_tones():
    # Products of 6 GHz tones, ten times larger, beside the 9 GHz pair's own
    time = two_tone_time()
    tones = linearity.tone_pair(9e9)
    output = sum(np.cos(2 * np.pi * tone * time) for tone in tones)
    output += 1e-3 * sum(np.cos(2 * np.pi * product * time) for product in model.products(tones))
    output += 1e-2 * sum(np.cos(2 * np.pi * product * time) for product in model.products(linearity.TONES))
    assert model.two_tone_ip3(time, output, -30, tones) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(model.ModelError, match="no third-order products"):
        model.two_tone_ip3(time, output, -30, linearity.TONES)


def test_window_holds_whole_periods_of_every_tone_and_product():
    for centre in model.TWO_TONE_CENTRES:
        tones = linearity.tone_pair(centre)
        for frequency in (*tones, *model.products(tones)):
            assert frequency * model.WINDOW == pytest.approx(round(frequency * model.WINDOW), abs=1e-6)


def test_flat_stages_give_the_intercept_of_the_cubic_alone():
    flat = {"zero_frequency": 1e15, "pole_frequency": 1e15, "pole_quality": 0.5}
    card = dict(CARD, **model.card_names(dict(flat, gain=2.0), 1), **model.card_names(dict(flat, gain=0.05), 2))
    share = abs(model.source_share(card, 4e9))
    expected = linearity.available_dbm(card["interstage_ip3"] / (2.0 * share), 1)
    assert model.predicted_ip3(card, 4e9) == pytest.approx(expected, abs=0.05)


def test_predicted_intercept_rises_as_stage_1_falls():
    # Stage 1 of CARD falls by 6.3 dB from 4 to 9 GHz and the source share by 0.9 dB
    gain = [abs(model.interstage_response(CARD, centre)) for centre in (4e9, 9e9)]
    rise = model.predicted_ip3(CARD, 9e9) - model.predicted_ip3(CARD, 4e9)
    assert rise == pytest.approx(20 * math.log10(gain[0] / gain[1]), abs=0.1)
    assert rise > 4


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


# Model card

def test_card_reads_back(tmp_path):
    path = tmp_path / model.CARD
    model.write_card(str(path), CARD, "test")
    assert model.read_card(str(path)) == pytest.approx(CARD, rel=1e-6)


def test_card_with_a_missing_parameter_fails(tmp_path):
    path = tmp_path / model.CARD
    model.write_card(str(path), CARD, "test")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("+ stage2_pole_quality=")))
    with pytest.raises(model.ModelError, match="stage2_pole_quality"):
        model.read_card(str(path))


def test_card_writer_refuses_a_missing_parameter(tmp_path):
    parameters = dict(CARD)
    del parameters["rout"]
    with pytest.raises(model.ModelError, match="rout"):
        model.write_card(str(tmp_path / model.CARD), parameters, "test")


def test_card_with_a_zero_gain_fails(tmp_path):
    path = tmp_path / model.CARD
    model.write_card(str(path), dict(CARD, stage1_gain=0.0), "test")
    with pytest.raises(model.ModelError, match="stage1_gain"):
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
    intercepts = model.model_runs(str(tmp_path), "", str(card), str(compiled))
    frequency, s, noise = model.network(str(tmp_path), "model")

    # S21 and S11 between 50 ohm ports with the bond pad and the mixer's 100 fF
    zin = model.with_pad(model.input_impedance(CARD, frequency), frequency)
    s21 = 2 * zin / (zin + rf.Z0) * model.transconductance(CARD, frequency) / model.output_load(CARD, frequency)
    assert np.max(np.abs(rf.db(s[:, 1, 0]) - rf.db(s21))) < 0.01
    assert np.allclose(s[:, 0, 0], (zin - rf.Z0) / (zin + rf.Z0), atol=1e-4)

    # Input-referred noise at the source
    share = np.abs(model.source_share(CARD, noise.frequency))
    assert np.allclose(noise.vectors["inoise_spectrum"], CARD["noise_density"] / share, rtol=1e-3)

    # Two tones at -30 dBm about each centre, which CARD sets 5.5 dB apart from 4 to 9 GHz
    assert sorted(intercepts) == sorted(model.TWO_TONE_CENTRES)
    for centre, intercept in intercepts.items():
        assert intercept == pytest.approx(model.predicted_ip3(CARD, centre), abs=0.05)
    assert intercepts[9e9] - intercepts[4e9] > 4


def test_missing_or_garbled_model_two_tone_run_fails(tmp_path):
    time = two_tone_time()
    rows = np.column_stack([time, np.cos(2 * np.pi * 3.95e9 * time)])
    np.savetxt(tmp_path / "model_twotone_4ghz.txt", rows, header="time v(out)", comments="")
    with pytest.raises(model.SimulationError, match="file not found"):
        model.two_tone_result(str(tmp_path), "model", model.TONE_POWER_DBM, 9e9)
    text = (tmp_path / "model_twotone_4ghz.txt").read_text().splitlines()
    text[100] = text[100].split()[0] + " nan-ish"
    (tmp_path / "model_twotone_4ghz.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(model.SimulationError, match="not a number"):
        model.two_tone_result(str(tmp_path), "model", model.TONE_POWER_DBM, 4e9)


# Card tables

def signoff_runs(folder, corners):
    for corner in corners:
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        model.write_card(str(run / model.CARD), dict(CARD, stage2_gain=0.1 + corners.index(corner) / 100), "test")
        (run / "command.log").write_text("s21_error_db = 0.0300\niip3_dbm = -5.5000\niip3_9g_dbm = -3.2500\n")


def test_cards_table_lists_every_corner(tmp_path, capsys):
    corners = model.views.corners()
    signoff_runs(tmp_path, corners)
    model.cards(str(tmp_path))
    output = capsys.readouterr().out
    assert "| stage2_gain | 0.1 | 0.11 | 0.12 | 0.13 | 0.14 |" in output
    assert "| iip3_dbm | -5.5000 |" in output
    assert "| iip3_9g_dbm | -3.2500 |" in output


def test_cards_table_fails_without_a_corner(tmp_path):
    signoff_runs(tmp_path, model.views.corners()[:-1])
    with pytest.raises(model.ModelError, match="no model card"):
        model.cards(str(tmp_path))


# Decks on the flat macro

FLAT = """* perwa_lna, extracted
.subckt perwa_lna rfin rfout vdd vss trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk
X0 xcore_d2 xcore_g2 vss vss sg13_lv_nmos w=5u l=0.13u
X1 ib2 xcore_g2 vss rhigh w=0.5u l=7u
X2 d1 g1 vss vss sg13_lv_nmos w=5u l=0.13u
X3 ib1 g1 vss rhigh w=0.5u l=7u
X4 rfin xp cap_cmim w=36u l=36u
X5 xcore_d2 rfout cap_cmim w=45u l=45u
Cw0 xbias_pbias vdd 1e-15
.ends perwa_lna
"""


def test_stage_deck_forces_the_inner_bias_nets_of_the_placed_body(tmp_path):
    netlist = tmp_path / "perwa_lna.spice"
    netlist.write_text(FLAT)
    lines = model.stage_deck("* header", str(netlist), 0.6, 0.55, 0.9, 1.1).splitlines()
    assert "X4 in xp cap_cmim w=36u l=36u" in lines
    assert "X5 xcore_d2 out cap_cmim w=45u l=45u" in lines
    assert "X0 xcore_d2 xcore_g2 0 0 sg13_lv_nmos w=5u l=0.13u" in lines
    assert ["Vforce1 ib1 0 dc 0.600000", "Vforce2 ib2 0 dc 0.550000"] == [line for line in lines if line.startswith("Vforce")]
    assert ".nodeset v(xbias_pbias)=0.65 v(xbias_nbias)=0.55" in lines
    assert "wrdata stage2.txt v(xcore_g2) v(xcore_d2) i(vdd) i(vdrain2)" in lines
    assert not [line for line in lines if "perwa_lna" in line]


def test_transistor_deck_injects_at_the_inner_drain(tmp_path):
    netlist = tmp_path / "perwa_lna.spice"
    netlist.write_text(FLAT)
    lines = model.transistor_deck("* header", str(netlist)).splitlines()
    assert ["Iinject1 d1 0 dc 0 ac 0", "Iinject2 xcore_d2 0 dc 0 ac 0"] == [line for line in lines if line.startswith("Iinject")]


def test_deck_without_the_macro_fails(tmp_path):
    netlist = tmp_path / "perwa_lna.spice"
    netlist.write_text(FLAT.replace("perwa_lna", "lna"))
    with pytest.raises(model.SimulationError, match="no subcircuit perwa_lna"):
        model.transistor_deck("* header", str(netlist))
