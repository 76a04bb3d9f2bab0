import pytest

from perwa import spice


def test_kit_header_without_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.kit_header("tt", "typ", 27)


def test_simulate_without_pdk_root_runs_nothing(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.simulate("* empty\n.end\n", str(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="holds no ihp-sg13g2"):
        spice.kit_header("tt", "typ", 27)


def test_kit_header_includes_the_given_netlists(tmp_path):
    core = tmp_path / "core.spice"
    bias = tmp_path / "bias.spice"
    core.write_text("* core\n")
    bias.write_text("* bias\n")
    header = spice.kit_header("ss", "wcs", -40, [str(core), str(bias)])
    includes = [line for line in header.splitlines() if line.startswith(".include")]
    assert includes == [f".include {core}", f".include {bias}"]
    assert ".temp -40" in header


def test_kit_header_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such netlist"):
        spice.kit_header("tt", "typ", 27, [str(tmp_path / "missing.spice")])
