import math

import pytest

from perwa import coils

FEED = next(winding for winding in coils.WINDINGS if winding.driven == "d1")
GOOD = {"inductance_l3": 16e-9, "self_capacitance": 13.3e-15, "resistance": 100.0, "reactance": 1000.0,
        "resonance": 10.8e9, "sweep_start": 1e9, "sweep_stop": 200e9}


def test_good_figures_give_inductance_and_quality():
    result = coils.judge(FEED, GOOD)
    assert result["quality"] == pytest.approx(10)
    assert result["inductance"] == pytest.approx(1000 / (2 * math.pi * 6.5e9))


@pytest.mark.parametrize("name", sorted(GOOD))
def test_a_missing_figure_fails(name):
    figures = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(coils.CoilError, match="no figure"):
        coils.judge(FEED, figures)


@pytest.mark.parametrize("resonance", [1e9, 200e9])
def test_a_peak_at_a_sweep_end_fails(resonance):
    with pytest.raises(coils.CoilError, match="end of the sweep"):
        coils.judge(FEED, dict(GOOD, resonance=resonance))


def test_capacitance_off_fails():
    with pytest.raises(coils.CoilError, match="coil_capacitance=1 did not take"):
        coils.judge(FEED, dict(GOOD, self_capacitance=0.0))


def test_capacitive_winding_at_the_centre_fails():
    with pytest.raises(coils.CoilError, match="not a lossy inductance"):
        coils.judge(FEED, dict(GOOD, reactance=-1000.0))


def test_every_winding_resonates_inside_the_sweep(tmp_path):
    results = {winding.driven: coils.judge(winding, coils.simulate(coils.deck(winding), str(tmp_path / winding.driven)))
               for winding in coils.WINDINGS}
    for result in results.values():
        assert coils.SWEEP_START < result["resonance"] < coils.SWEEP_STOP
    assert results["xp"]["coupling"] == pytest.approx(0.51, rel=1e-5)
    assert results["pk"]["modelled"] == pytest.approx(1.4e-9)
