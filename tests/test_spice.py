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
